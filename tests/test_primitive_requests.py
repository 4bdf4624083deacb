import pytest

from leamatch import fingers
from leamatch.kit import KitError, get_kit
from leamatch.primitives import cascode_mirror, guard_ring, input_pair, shielded_route, transmission_gate

KIT = get_kit("ihp-sg13g2")
RING_BOX = (0.0, 0.0, 10.0, 10.0)

PRIMITIVES = {"pair": input_pair, "mirror": cascode_mirror, "ring": guard_ring, "switch": transmission_gate,
              "route": shielded_route}
ERRORS = {"pair": input_pair.RequestError, "mirror": cascode_mirror.RequestError, "ring": guard_ring.RingError,
          "switch": transmission_gate.RequestError, "route": shielded_route.RouteError}
# the narrowest route that the rules allow: 1.61 um from shield edge to shield edge
NARROW = {"width": 0.2, "space": 0.21, "shield_width": 0.29}
BENT = ((0.0, 0.0), (10.0, 0.0), (10.0, 10.0))
BUILD_DEFAULTS = {"ring": {"kind": "substrate"}}


def draw(primitive, **change):
    if primitive == "ring":
        return guard_ring.ring(**{"kind": "substrate", "box": RING_BOX, "kit": KIT, **change})
    return PRIMITIVES[primitive].draw(**change)


# requests at the limits

@pytest.mark.parametrize("primitive, change", [
    ("pair", {"l": 0.45}),
    ("mirror", {"l": 0.45, "variant": "nmos"}),
    ("mirror", {"l": 0.40, "variant": "pmos"}),
    ("pair", {"w": 1.87}),
    ("pair", {"fingers": 4}),
    ("pair", {"fingers": 8}),
    ("mirror", {"ratio": (2, 28)}),
    ("ring", {"width": 0.30}),
    ("ring", {"box": (0.0, 0.0, 0.22, 40.0)}),
    ("ring", {"box": (0.0, 0.0, 40.0, 0.22)}),
    ("ring", {"box": (0.0, 0.0, 0.21, 40.0), "width": 0.30}),
    ("ring", {"box": (0.0, 0.0, 40.0, 0.21), "width": 0.30}),
    ("ring", {"box": (0.0, 0.0, 0.21, 1.0)}),
    ("ring", {"box": (0.0, 0.0, 1.0, 0.21)}),
    ("ring", {"box": (0.0, 0.0, 0.21, 0.715)}),
    ("ring", {"box": (0.0, 0.0, 0.715, 0.21)}),
    ("ring", {"box": (0.0, 0.0, 0.3, 0.5)}),
    ("ring", {"box": (0.0, 0.0, 0.39, 0.39)}),
    ("ring", {"box": (0.0, 0.0, 0.4, 0.4)}),
    ("ring", {"kind": "nwell", "box": (0.0, 0.0, 10.0, 0.62)}),
    ("ring", {"kind": "nwell", "box": (0.0, 0.0, 0.62, 10.0)}),
    ("ring", {"kind": "nwell", "box": (0.0, 0.0, 10.0, 0.615), "filled": True}),
    ("ring", {"kind": "nwell", "box": (0.0, 0.0, 0.615, 10.0), "filled": True}),
    ("ring", {"kind": "nwell", "box": (0.0, 0.0, 0.005, 0.005), "filled": True}),
    ("pair", {"w": 36.96, "fingers": 40}),
    ("mirror", {"ratio": (2, 6), "w": 10.0, "l": 1.98, "variant": "pmos"}),
    ("mirror", {"ratio": (2, 2), "w": 2.56, "l": 0.45}),
    ("mirror", {"ratio": (2, 2), "w": 2.56, "l": 0.40, "variant": "pmos"}),
    ("switch", {"l_n": 0.45, "l_p": 0.40}),
    ("switch", {"w_n": 1.18, "w_p": 1.18}),
    ("switch", {"fingers": 2}),
    ("switch", {"fingers": 2, "dummies": False}),
    ("switch", {"w_n": 36.96, "fingers": 40}),
    ("switch", {"w_p": 35.16, "fingers": 40}),
    ("route", NARROW),
    ("route", {**NARROW, "path": ((0.0, 0.0), (1.61, 0.0), (1.61, 1.61), (3.22, 1.61))}),
    ("route", {**NARROW, "path": ((0.0, 0.0), (5.0, 0.0), (5.0, 1.85), (0.0, 1.85))}),
    ("route", {**NARROW, "path": ((0.0, 0.0), (5.0, 0.0), (5.0, 5.0), (-1.045, 5.0), (-1.045, -5.0))}),
    ("route", {"width": 0.2, "space": 0.24, "shield_width": 0.395}),
    ("route", {"width": 0.395, "space": 0.24, "shield_width": 0.29}),
    ("route", {"path": BENT, "metal": "metal2"}),
    ("route", {"path": BENT, "metal": "metal5"}),
    ("pair", {"l": 0.46}),
    ("pair", {"w": 5.01}),
    ("mirror", {"l": 1.01, "variant": "nmos"}),
    ("mirror", {"l": 0.41, "variant": "pmos"}),
    ("switch", {"w_n": 4.01, "w_p": 12.01}),
    ("switch", {"l_n": 0.46, "l_p": 0.41}),
])
def test_accepted(primitive, change):
    assert draw(primitive, **change).shapes


@pytest.mark.parametrize("device", fingers.DEVICES)
def test_device_width(device):
    fingers.check_device(device, 0.15, 1.0, KIT)
    with pytest.raises(ValueError, match=r"^w: 0\.14 um .*0\.15 um \(Act\.a\)"):
        fingers.check_device(device, 0.14, 1.0, KIT)


@pytest.mark.parametrize("device", fingers.DEVICES)
def test_device_generator_grid(device):
    fingers.check_device(device, 1.01, 1.01, KIT)
    with pytest.raises(ValueError, match=r"^w: 1\.005 um is off the 0\.01 um grid"):
        fingers.check_device(device, 1.005, 1.01, KIT)
    with pytest.raises(ValueError, match=r"^l: 1\.005 um is off the 0\.01 um grid"):
        fingers.check_device(device, 1.01, 1.005, KIT)


def test_pair_width_limit_is_three_rails():
    # one via per rail, rail spaces between and the margins to the Activ edges
    least = 3 * KIT.magic_via_area + 2 * fingers.RAIL_SPACE + 2 * fingers.RAIL_MARGIN
    assert least == pytest.approx(1.87)


# bad requests: each is refused by build() before anything is written

@pytest.mark.parametrize("primitive, change, parameter, words", [
    ("pair", {"l": 0.44}, "l", ("0.45 um", "Gat.a3")),
    ("pair", {"l": 0.452}, "l", ("0.005 um grid",)),
    ("pair", {"l": 0.455}, "l", ("0.01 um grid", "Magic generator")),
    ("pair", {"w": 5.005}, "w", ("0.01 um grid", "Magic generator")),
    ("pair", {"l": "0.46"}, "l", ("not a length",)),
    ("mirror", {"l": 0.44, "variant": "nmos"}, "l", ("0.45 um", "Gat.a3")),
    ("mirror", {"l": 0.39, "variant": "pmos"}, "l", ("0.4 um", "Gat.a4")),
    ("mirror", {"l": 0.452, "variant": "pmos"}, "l", ("0.005 um grid",)),
    ("mirror", {"l": 1.005, "variant": "nmos"}, "l", ("0.01 um grid", "Magic generator")),
    ("mirror", {"l": 0.405, "variant": "pmos"}, "l", ("0.01 um grid", "Magic generator")),
    ("pair", {"w": 1.86}, "w", ("1.87 um",)),
    ("mirror", {"ratio": (2, 2), "w": 2.55, "l": 0.45}, "w", ("2.56 um",)),
    ("pair", {"w": 36.97, "fingers": 40}, "w, l and fingers", ("20.005 um", "20.0 um of LU.b")),
    ("mirror", {"ratio": (2, 6), "w": 10.0, "l": 1.99, "variant": "pmos"}, "ratio, w and l",
     ("20.060 um", "20.0 um of LU.a")),
    ("pair", {"fingers": 0}, "fingers", ("at least 4",)),
    ("pair", {"fingers": 5}, "fingers", ("must be even",)),
    ("pair", {"fingers": 6}, "fingers", ("multiple of 4",)),
    ("pair", {"fingers": 4.0}, "fingers", ("whole number",)),
    ("pair", {"fingers": True}, "fingers", ("whole number",)),
    ("mirror", {"ratio": (0, 28)}, "ratio", ("reference", "at least 2")),
    ("mirror", {"ratio": (2, 0)}, "ratio", ("output", "at least 2")),
    ("mirror", {"ratio": (3, 28)}, "ratio", ("reference", "must be even")),
    ("mirror", {"ratio": (2, 27)}, "ratio", ("output", "must be even")),
    ("mirror", {"ratio": (2.0, 28)}, "ratio", ("whole number",)),
    ("mirror", {"ratio": (2, True)}, "ratio", ("whole number",)),
    ("pair", {"kit": "nokit"}, "kit", ("'nokit'", "ihp-sg13g2")),
    ("mirror", {"kit": "nokit"}, "kit", ("'nokit'", "ihp-sg13g2")),
    ("ring", {"kit": "nokit"}, "kit", ("'nokit'", "ihp-sg13g2")),
    ("ring", {"kind": "square"}, "kind", ("substrate, nwell",)),
    ("ring", {"size": (0.0, 5.0)}, "box", ("x1 must exceed x0",)),
    ("ring", {"size": (10.002, 10.0)}, "box", ("0.005 um grid",)),
    ("ring", {"width": 0.295}, "width", ("0.30 um", "Cnt.a", "Cnt.c")),
    ("ring", {"size": (0.205, 40.0)}, "box",
     ("width of 0.205 um", "0.205 um hole in the Activ", "0.21 um of Act.b")),
    ("ring", {"size": (40.0, 0.205)}, "box",
     ("height of 0.205 um", "0.205 um hole in the Activ", "0.21 um of Act.b")),
    ("ring", {"size": (0.175, 40.0), "width": 0.30}, "box",
     ("width", "Act.b", "0.175 um hole in the Metal1", "0.18 um of M1.b")),
    ("ring", {"size": (40.0, 0.175), "width": 0.30}, "box",
     ("height", "Act.b", "0.175 um hole in the Metal1", "0.18 um of M1.b")),
    ("ring", {"size": (0.215, 40.0)}, "box", ("width of 0.215 um", "0.215 um hole in the Metal1", "0.22 um of M1.e")),
    ("ring", {"size": (40.0, 0.215)}, "box", ("height of 0.215 um", "0.215 um hole in the Metal1", "0.22 um of M1.e")),
    ("ring", {"size": (0.21, 1.01)}, "box", ("0.21 um hole in the Metal1", "0.22 um of M1.e")),
    ("ring", {"size": (1.01, 0.21)}, "box", ("0.21 um hole in the Metal1", "0.22 um of M1.e")),
    ("ring", {"size": (0.2, 0.2)}, "box", ("Act.b",)),
    ("ring", {"size": (0.21, 0.71)}, "box", ("0.1491 um2", "0.15 um2 of Act.e")),
    ("ring", {"size": (0.71, 0.21)}, "box", ("0.1491 um2", "0.15 um2 of Act.e")),
    ("ring", {"size": (0.3, 0.495)}, "box", ("0.1485 um2", "0.15 um2 of Act.e")),
    ("ring", {"size": (0.385, 0.385)}, "box", ("0.148225 um2", "0.15 um2 of Act.e")),
    ("ring", {"kind": "nwell", "size": (10.0, 0.615)}, "box",
     ("height of 0.615 um", "0.615 um hole in the NWell", "0.62 um of NW.b")),
    ("ring", {"kind": "nwell", "size": (0.615, 10.0)}, "box",
     ("width of 0.615 um", "0.615 um hole in the NWell", "0.62 um of NW.b")),
    ("ring", {"kind": "nwell", "size": (10.0, 0.6)}, "box", ("NW.b",)),
    ("ring", {"size": (10.0,)}, "size", ("not (width, height)",)),
    ("ring", {"size": (10.0, "tall")}, "box", ("not a length",)),
    ("pair", {"cell": "2pair"}, "cell", ("starting with a letter",)),
    ("pair", {"cell": "a-b"}, "cell", ("letters, digits and underscores",)),
    ("mirror", {"cell": "2pair"}, "cell", ("starting with a letter",)),
    ("mirror", {"cell": "a-b"}, "cell", ("letters, digits and underscores",)),
    ("ring", {"cell": "2pair"}, "cell", ("starting with a letter",)),
    ("ring", {"cell": "a-b"}, "cell", ("letters, digits and underscores",)),
    ("switch", {"l_n": 0.44}, "l_n", ("0.45 um", "Gat.a3")),
    ("switch", {"l_p": 0.39}, "l_p", ("0.4 um", "Gat.a4")),
    ("switch", {"l_p": 0.452}, "l_p", ("0.005 um grid",)),
    ("switch", {"l_n": 0.455}, "l_n", ("0.01 um grid", "Magic generator")),
    ("switch", {"l_p": 0.405}, "l_p", ("0.01 um grid", "Magic generator")),
    ("switch", {"w_n": 4.005}, "w_n", ("0.01 um grid", "Magic generator")),
    ("switch", {"w_p": 12.005}, "w_p", ("0.01 um grid", "Magic generator")),
    ("switch", {"w_n": float("nan")}, "w_n", ("not a length",)),
    ("switch", {"w_n": 0.14}, "w_n", ("0.15 um", "Act.a")),
    ("switch", {"w_p": 0.14}, "w_p", ("0.15 um", "Act.a")),
    ("switch", {"w_n": 1.17}, "w_n", ("1.18 um", "Metal3 rails")),
    ("switch", {"w_p": 1.17}, "w_p", ("1.18 um", "Metal3 rails")),
    ("switch", {"fingers": 0}, "fingers", ("at least 2",)),
    ("switch", {"fingers": 1}, "fingers", ("at least 2",)),
    ("switch", {"fingers": 3}, "fingers", ("must be even",)),
    ("switch", {"fingers": 2.0}, "fingers", ("whole number",)),
    ("switch", {"fingers": True}, "fingers", ("whole number",)),
    ("switch", {"dummies": 1}, "dummies", ("True or False",)),
    ("switch", {"w_n": 36.97, "fingers": 40}, "w_n, l_n and fingers", ("20.005 um", "20.0 um of LU.b")),
    ("switch", {"w_p": 35.17, "fingers": 40}, "w_p, l_p and fingers", ("20.005 um", "20.0 um of LU.a")),
    ("switch", {"kit": "nokit"}, "kit", ("'nokit'", "ihp-sg13g2")),
    ("switch", {"cell": "2switch"}, "cell", ("starting with a letter",)),
    ("switch", {"cell": "a-b"}, "cell", ("letters, digits and underscores",)),
    ("route", {"path": ((0.0, 0.0), (10.0, 5.0))}, "path", ("segment 1", "diagonal")),
    ("route", {"path": ((0.0, 0.0), (10.0, 0.0), (20.0, 5.0))}, "path", ("segment 2", "diagonal")),
    ("route", {"path": ((0.0, 0.0),)}, "path", ("at least two points",)),
    ("route", {"path": ()}, "path", ("at least two points",)),
    ("route", {"path": ((0.0, 0.0), (10.0, 0.0), (5.0, 0.0))}, "path", ("back on itself",)),
    ("route", {"path": ((0.0, 0.0), (10.0, 0.0), (10.0, 10.0), (10.0, 0.0))}, "path", ("back on itself",)),
    ("route", {**NARROW, "path": ((0.0, 0.0), (1.605, 0.0), (1.605, 5.0))}, "path",
     ("segment 1", "1.605 um", "1.61 um")),
    ("route", {"path": ((0.0, 0.0), (10.002, 0.0))}, "path", ("0.005 um grid",)),
    ("route", {**NARROW, "path": ((0.0, 0.0), (5.0, 0.0), (5.0, 1.845), (0.0, 1.845))}, "path",
     ("segment 3", "0.235 um of segment 1", "0.24 um", "Mn.e")),
    ("route", {**NARROW, "path": ((0.0, 0.0), (5.0, 0.0), (5.0, 5.0), (-1.04, 5.0), (-1.04, -5.0))}, "path",
     ("segment 4", "0.235 um of segment 1", "Mn.e")),
    ("route", {"path": ((0.0, 0.0), (10.0,))}, "path", ("not a point",)),
    ("route", {"width": 0.195}, "width", ("0.20 um", "Mn.a")),
    ("route", {"width": 0.302}, "width", ("0.005 um grid",)),
    ("route", {**NARROW, "space": 0.205}, "space", ("0.21 um", "Mn.b")),
    ("route", {"width": 0.2, "space": 0.23, "shield_width": 0.4}, "space", ("0.24 um", "Mn.e")),
    ("route", {"width": 0.4, "space": 0.23, "shield_width": 0.29}, "space", ("0.24 um", "Mn.e")),
    ("route", {"space": 0.605}, "space", ("0.01 um steps",)),
    ("route", {"shield_width": 0.285}, "shield_width", ("0.29 um", "via strip")),
    ("route", {"metal": "metal1"}, "metal", ("metal2, metal3, metal4, metal5",)),
    ("route", {"width": "wide"}, "width", ("not a length",)),
    ("route", {"kit": "nokit"}, "kit", ("'nokit'", "ihp-sg13g2")),
    ("route", {"cell": "2route"}, "cell", ("starting with a letter",)),
])
def test_refused(primitive, change, parameter, words, tmp_path):
    arguments = {"cell": "bad", **BUILD_DEFAULTS.get(primitive, {}), **change}
    with pytest.raises((ERRORS[primitive], KitError)) as caught:
        PRIMITIVES[primitive].build(build_dir=tmp_path, **arguments)
    message = str(caught.value)
    assert list(tmp_path.iterdir()) == []
    assert message.startswith(f"{parameter}:"), message
    for word in words:
        assert word in message, message


@pytest.mark.parametrize("side, run, width, rules", [
    (0.175, 40.0, 0.30, ["Act.b", "M1.b"]), (0.18, 40.0, 0.30, ["Act.b"]),
    (0.175, 40.0, 0.60, ["Act.b", "M1.e"]), (0.18, 40.0, 0.60, ["Act.b", "M1.e"]),
    (0.175, 1.0, 0.60, ["Act.b", "M1.b"]), (0.18, 1.0, 0.60, ["Act.b"]),
])
def test_ring_hole_names_each_rule(side, run, width, rules):
    for box in ((0.0, 0.0, side, run), (0.0, 0.0, run, side)):
        with pytest.raises(guard_ring.RingError) as caught:
            draw("ring", box=box, width=width)
        assert [rule for rule in ("Act.b", "M1.b", "M1.e") if rule in str(caught.value)] == rules


@pytest.mark.parametrize("box", [(0.0, 0.0, 40.0, 0.21), (0.0, 0.0, 0.21, 40.0), (0.0, 0.0, 0.4, 0.4)])
def test_narrow_ring_draws_no_inverted_contact(box):
    # at the 0.30 um ring width the side contact rows vanish below a 0.38 um box
    shapes = draw("ring", box=box, width=0.30).shapes
    assert all(shape.x1 > shape.x0 and shape.y1 > shape.y0 for shape in shapes)
    contacts = [shape for shape in shapes if shape.layer == "psc"]
    assert len(contacts) >= 2


def test_filled_ring_has_no_nwell_hole():
    with pytest.raises(guard_ring.RingError, match="NW.b"):
        draw("ring", kind="nwell", box=(0.0, 0.0, 10.0, 0.615))
    nwell = [shape for shape in draw("ring", kind="nwell", box=(0.0, 0.0, 10.0, 0.615), filled=True).shapes
             if shape.layer == "nwell"]
    assert len(nwell) == 1


@pytest.mark.parametrize("primitive", PRIMITIVES)
def test_unknown_kit_drawn(primitive):
    with pytest.raises(KitError, match=r"^kit: unknown kit 'nokit'"):
        draw(primitive, kit="nokit")
