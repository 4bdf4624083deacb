from pathlib import Path

import pytest

from leamatch import magic
from leamatch.checks import mos_layout
from leamatch.checks.guards import Ring, check_ring
from leamatch.checks.readback import LayoutCheckError, Transistor
from leamatch.kit import get_kit
from leamatch.layout import Rect
from leamatch.fingers import Finger
from leamatch.primitives import cascode_mirror, guard_ring, input_pair, transmission_gate

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds"
KIT = get_kit("ihp-sg13g2")
PAIR_LETTERS = mos_layout.PAIR_LETTERS


def built(cell):
    path = GDS / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing; make layout builds it")
    return mos_layout.read(path, cell)


# the cells as built

def test_pair_pattern_and_centroid():
    readback = built("input_pair")
    count = input_pair.PLAN["fingers"]
    found = mos_layout.check_pattern(readback, PAIR_LETTERS, mos_layout.pair_pattern(count))
    assert found == "DAABBBBAAAABBBBAAAABBBBAAD"
    a = mos_layout.members(readback, "ga", ("s", "da"))
    b = mos_layout.members(readback, "gb", ("s", "db"))
    assert len(a) == len(b) == count
    assert all(t.w == input_pair.PLAN["w"] and t.l == input_pair.PLAN["l"] for t in a + b)
    assert len(mos_layout.members(readback, "vss", ("s", "s"))) == 2
    mos_layout.check_common_centroid({"A": a, "B": b})


@pytest.mark.parametrize("cell, kind, rail", [("cascode_mirror", "NMOS", "vss"),
                                               ("cascode_mirror_p", "PMOS", "vdd")])
def test_mirror_common_centroid(cell, kind, rail):
    readback = built(cell)
    groups = mos_layout.mirror_groups(readback, kind, rail)
    reference, output = cascode_mirror.PLAN["ratio"]
    assert [len(g) for g in groups.values()] == [2 * reference, 2 * output, 2 * reference, 2 * output]
    mos_layout.check_common_centroid(groups)


@pytest.mark.parametrize("cell, kind, net, devices", [("input_pair", "substrate", "vss", "nmos"),
                                                       ("cascode_mirror", "substrate", "vss", "nmos"),
                                                       ("cascode_mirror_p", "nwell", "vdd", "pmos")])
def test_devices_inside_closed_ring(cell, kind, net, devices):
    check_ring(built(cell), Ring(kind, net, devices))


@pytest.mark.parametrize("cell, kind, net", [("ring_substrate", "substrate", "vss"),
                                              ("ring_nwell", "nwell", "vdd")])
def test_ring_cells_closed_around_ota_box(cell, kind, net):
    readback = built(cell)
    check_ring(readback, Ring(kind, net, (0.0, 0.0, *guard_ring.OTA_BOX)))
    other = "nwell" if kind == "substrate" else "substrate"
    with pytest.raises(LayoutCheckError, match="wrong kind"):
        check_ring(readback, Ring(other, net, (0.0, 0.0, *guard_ring.OTA_BOX)))


@pytest.mark.parametrize("cell, ring", [("input_pair", "substrate"), ("cascode_mirror", "substrate"),
                                        ("cascode_mirror_p", "nwell"), ("transmission_gate", "substrate"),
                                        ("transmission_gate", "nwell")])
def test_every_device_near_a_tie(cell, ring):
    readback = built(cell)
    mos_layout.check_tie_distance(readback, KIT.substrate_tie_distance_max, ring)


@pytest.mark.parametrize("variant, ring", [("nmos", "substrate"), ("pmos", "nwell")])
def test_mirror_tie_distance_as_drawn(variant, ring):
    """The drawing's own figure of the farthest device from the taps, read back from the GDS
    within a grid step either side."""
    from leamatch import fingers

    cell = "cascode_mirror" if variant == "nmos" else "cascode_mirror_p"
    geometry = cascode_mirror.draw(variant=variant)
    box = geometry.ring_box
    device = "sg13_hv_nmos" if variant == "nmos" else "sg13_hv_pmos"
    inset = 0.0 if variant == "nmos" else KIT.nwell_tie_enclosure
    farthest = fingers.farthest_from_ring(geometry, box, KIT, device, inset)
    readback = built(cell)
    mos_layout.check_tie_distance(readback, farthest + 0.01, ring)
    with pytest.raises(LayoutCheckError, match="more than"):
        mos_layout.check_tie_distance(readback, farthest - 0.01, ring)


# the checks against planted faults, each built into a folder of its own

def test_swapped_finger_fails(tmp_path, monkeypatch):
    original = input_pair.row_of

    def swapped(w, l, fingers):
        row = original(w, l, fingers)
        fingers = row.islands[0].fingers
        fingers[2], fingers[3] = fingers[3], fingers[2]     # the second A finger with the first B
        return row

    monkeypatch.setattr(input_pair, "row_of", swapped)
    input_pair.build("pair_swapped", build_dir=tmp_path)
    readback = mos_layout.read(tmp_path / "gds" / "pair_swapped.gds", "pair_swapped")
    with pytest.raises(LayoutCheckError, match="finger pattern: DABABBBAAAAB"):
        mos_layout.check_pattern(readback, PAIR_LETTERS, mos_layout.pair_pattern(input_pair.PLAN["fingers"]))


def test_moved_reference_unit_fails(tmp_path, monkeypatch):
    original = cascode_mirror.mirror_row

    def moved(units, device, w, l, side, rail, name):
        if name == "mirror_top":
            place = units.index("R")
            units = units[:place - 1] + "RO" + units[place + 1:]
        return original(units, device, w, l, side, rail, name)

    monkeypatch.setattr(cascode_mirror, "mirror_row", moved)
    cascode_mirror.build("mirror_moved", build_dir=tmp_path)
    readback = mos_layout.read(tmp_path / "gds" / "mirror_moved.gds", "mirror_moved")
    groups = mos_layout.mirror_groups(readback)
    with pytest.raises(LayoutCheckError, match="common centroid: mirror output lies"):
        mos_layout.check_common_centroid({k: groups[k] for k in ("mirror reference", "mirror output")})
    mos_layout.check_common_centroid({k: groups[k] for k in ("cascode reference", "cascode output")})


def broken_ring(tmp_path, cell, damage):
    """A substrate ring around a 20 um box whose bottom side is damaged as told."""
    geometry = guard_ring.ring("substrate", (0.0, 0.0, 20.0, 20.0), KIT)
    bottom = [s for s in geometry.shapes if s.y1 <= 0.0]
    for shape in bottom:
        if shape.layer in damage:
            geometry.shapes.remove(shape)
            geometry.shapes += [Rect(shape.layer, shape.x0, shape.y0, 9.5, shape.y1),
                                Rect(shape.layer, 10.5, shape.y0, shape.x1, shape.y1)]
    gds = magic.write_cell(cell, geometry, "tests/test_mos_layout.py", tmp_path)
    return mos_layout.read(gds, cell)


RING_20 = Ring("substrate", "vss", (0.0, 0.0, 20.0, 20.0))


def test_ring_with_gap_fails(tmp_path):
    readback = broken_ring(tmp_path, "ring_gap", {"psd", "psc", "m1"})
    with pytest.raises(LayoutCheckError, match="open substrate ring: gap at \\(9.500, -0.600\\) to \\(10.500, 0.000\\)"):
        check_ring(readback, RING_20)


def test_ring_without_contacts_along_a_stretch_fails(tmp_path):
    readback = broken_ring(tmp_path, "ring_uncontacted", {"psc"})
    with pytest.raises(LayoutCheckError, match="no contact within 0.5 um of its centre line from \\(9.9"):
        check_ring(readback, RING_20)


def test_ring_without_metal1_along_a_stretch_fails(tmp_path):
    readback = broken_ring(tmp_path, "ring_bare", {"m1", "psc"})
    with pytest.raises(LayoutCheckError, match="lacks Metal1 from \\(9.500"):
        check_ring(readback, RING_20)


def test_ring_on_the_wrong_net_fails():
    readback = built("ring_substrate")
    with pytest.raises(LayoutCheckError, match="not tied to vdd: its taps are on vss"):
        check_ring(readback, Ring("substrate", "vdd", (0.0, 0.0, *guard_ring.OTA_BOX)))


def test_tie_distance_just_past_the_limit():
    """The farthest Activ point by hand: the middle of the 10 um fingers, below which come half
    a finger, the gate contact offset, half a gate rail and the ring's clearance."""
    from leamatch import fingers

    readback = built("input_pair")
    farthest = (input_pair.PLAN["w"] / 2 + fingers.GATE_CONTACT_OFFSET + fingers.GATE_RAIL_WIDTH / 2
                + input_pair.RING_CLEARANCE)
    assert farthest == pytest.approx(6.52)
    mos_layout.check_tie_distance(readback, farthest + 0.01)
    with pytest.raises(LayoutCheckError, match="more than 6.51 um"):
        mos_layout.check_tie_distance(readback, farthest - 0.01)


def test_missing_or_unlabelled_gds_fails(tmp_path):
    with pytest.raises(LayoutCheckError, match="no GDS"):
        mos_layout.read(tmp_path / "none.gds", "none")
    (tmp_path / "garbled.gds").write_bytes(b"not a stream file")
    with pytest.raises(LayoutCheckError, match="cannot be read"):
        mos_layout.read(tmp_path / "garbled.gds", "garbled")


def test_common_centroid_picks_either_order():
    a = [Transistor("NMOS", x, 0.0, 1.0, 1.0, "a", ("s", "d")) for x in (0.0, 3.0)]
    b = [Transistor("NMOS", x, 0.0, 1.0, 1.0, "b", ("s", "d")) for x in (1.0, 2.0)]
    c = [Transistor("NMOS", x, 0.0, 1.0, 1.0, "c", ("s", "d")) for x in (1.0, 3.0)]
    mos_layout.check_common_centroid({"a": a, "b": b})
    with pytest.raises(LayoutCheckError, match="c lies \\(\\+0.5000"):
        mos_layout.check_common_centroid({"a": a, "c": c})
    with pytest.raises(LayoutCheckError, match="a lies \\(-0.5000"):
        mos_layout.check_common_centroid({"c": c, "a": a})
    with pytest.raises(LayoutCheckError, match="no transistor found for b"):
        mos_layout.check_common_centroid({"a": a, "b": []})


def test_check_layout_command(tmp_path, capsys):
    assert mos_layout.main(["--build", str(GDS.parent)]) == 0
    assert capsys.readouterr().out.count(": ok") == 6
    assert mos_layout.main(["--build", str(tmp_path)]) == 1
    assert capsys.readouterr().out.count("no GDS") == 6


@pytest.mark.parametrize("variant, l", [("nmos", 0.45), ("pmos", 0.40)])
def test_smallest_mirror_connects(variant, l, tmp_path):
    """(2, 2) units at the shortest length: the straps fall back to one a net, and every net
    must still reach every row."""
    cell = f"mirror_small_{variant}"
    cascode_mirror.build(cell, ratio=(2, 2), w=2.56, l=l, variant=variant, build_dir=tmp_path)
    readback = mos_layout.read(tmp_path / "gds" / f"{cell}.gds", cell)
    spec = mos_layout.MIRRORS["cascode_mirror" if variant == "nmos" else "cascode_mirror_p"]
    mos_layout.check_mirror(readback, *spec)
    assert {t.gate for t in readback.transistors} == {"iin", "gc"}


# transmission gate

def test_switch_dummies_on_b_at_half_width():
    readback = built("transmission_gate")
    mos_layout.check_switch(readback)
    plan = transmission_gate.PLAN
    for kind, w, l, phase, other in (("NMOS", plan["w_n"], plan["l_n"], "clk", "clkb"),
                                     ("PMOS", plan["w_p"], plan["l_p"], "clkb", "clk")):
        main = mos_layout.members(readback, phase, ("a", "b"), kind)
        dummies = mos_layout.members(readback, other, ("b", "b"), kind)
        assert len(main) == plan["fingers"] and len(dummies) == plan["fingers"] // 2
        assert sum(t.w for t in dummies) == pytest.approx(sum(t.w for t in main) / 2)
        assert {t.w for t in main + dummies} == {w} and {t.l for t in main + dummies} == {l}
    assert len(readback.transistors) == 3 * plan["fingers"]


def built_switch(tmp_path, cell, **change):
    transmission_gate.build(cell, build_dir=tmp_path, **change)
    return mos_layout.read(tmp_path / "gds" / f"{cell}.gds", cell)


def test_switch_without_dummies(tmp_path):
    readback = built_switch(tmp_path, "switch_bare", fingers=2, dummies=False)
    mos_layout.check_switch(readback, dummies=False)
    with pytest.raises(LayoutCheckError, match="no NMOS dummy on b with its gate on clkb"):
        mos_layout.check_switch(readback)


def patch_rows(monkeypatch, change):
    """The switch's rows as drawn, each island then changed as told."""
    original = transmission_gate.row_of

    def patched(half, w, l, fingers, dummies):
        row = original(half, w, l, fingers, dummies)
        change(row.islands[0], fingers)
        return row

    monkeypatch.setattr(transmission_gate, "row_of", patched)


def test_switch_full_size_dummies_fail(tmp_path, monkeypatch):
    def doubled(island, fingers):
        extra = fingers // 2
        island.fingers += [Finger(island.fingers[0].gate, island.fingers[0].side, dummy=True)] * extra
        island.columns += ["b"] * extra

    patch_rows(monkeypatch, doubled)
    readback = built_switch(tmp_path, "switch_full_dummies")
    with pytest.raises(LayoutCheckError, match="NMOS dummies have 16 um of width, half of the main 16 um is 8 um"):
        mos_layout.check_switch(readback)


def test_switch_dummies_on_the_main_phase_fail(tmp_path, monkeypatch):
    halves = dict(transmission_gate.HALVES, nmos=("sg13_hv_nmos", "clk", "top", "clk", "bottom"))
    monkeypatch.setattr(transmission_gate, "HALVES", halves)
    readback = built_switch(tmp_path, "switch_same_phase")
    with pytest.raises(LayoutCheckError, match="dummies: 2 NMOS transistors are neither"):
        mos_layout.check_switch(readback)


def test_switch_dummies_on_a_fail(tmp_path, monkeypatch):
    def swapped(island, fingers):
        island.columns = ["a" if net == "b" else "b" for net in island.columns]

    patch_rows(monkeypatch, swapped)
    readback = built_switch(tmp_path, "switch_dummies_on_a")
    with pytest.raises(LayoutCheckError, match="neither main devices nor dummies on b, .*diffusions a and a"):
        mos_layout.check_switch(readback)
