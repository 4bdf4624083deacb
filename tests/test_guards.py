import tomllib
from pathlib import Path

import pytest

from leamatch.checks import guards
from leamatch.checks.guards import GuardListError, cell_failures, load
from leamatch.checks.readback import LAYERS, TEXTS

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
GDS = ROOT / "build" / "gds"
SHAPES = tomllib.loads((CASES / "guards_shapes.toml").read_text())
RINGS = load(CASES / "guards_ring.toml")
ROUTES = load(CASES / "guards_route.toml")
BUILT = ["input_pair", "cascode_mirror", "cascode_mirror_p", "transmission_gate", "ring_substrate",
         "ring_nwell", "shielded_route"]


def dbu(value):
    return round(value * 1000)


def region(*boxes):
    import klayout.db as kdb

    found = kdb.Region()
    for box in boxes:
        found.insert(kdb.Box(*(dbu(value) for value in box)))
    return found


def write(folder, cell, shapes, labels):
    """The shapes (layer name -> region) and labels (metal, text, x, y in um) as folder/gds/CELL.gds."""
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, shapes_on_layer in shapes.items():
        top.shapes(layout.layer(*LAYERS[layer])).insert(shapes_on_layer)
    for metal, text, x, y in labels:
        top.shapes(layout.layer(*TEXTS[metal])).insert(kdb.Text(text, dbu(x), dbu(y)))
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / "gds" / f"{cell}.gds"))


def failures(folder, cell, shapes, labels, listed=RINGS):
    write(folder, cell, shapes, labels)
    return cell_failures(folder, cell, listed[cell])


# rings

def band(inner, outer):
    x0, y0, x1, y1 = SHAPES["ring"]["box"]
    return (region([x0 - outer, y0 - outer, x1 + outer, y1 + outer])
            - region([x0 - inner, y0 - inner, x1 + inner, y1 + inner]))


def contacts(pitch):
    """Cuts along the ring's centre line from each corner at the pitch, and one on every corner."""
    ring = SHAPES["ring"]
    x0, y0, x1, y1 = ring["box"]
    middle, half = ring["width"] / 2, ring["contact"] / 2
    corners = [(x0 - middle, y0 - middle), (x1 + middle, y0 - middle), (x1 + middle, y1 + middle),
               (x0 - middle, y1 + middle)]
    centres = []
    for (ax, ay), (bx, by) in zip(corners, corners[1:] + corners[:1]):
        length = abs(bx - ax) + abs(by - ay)
        steps = [k * pitch for k in range(int(length / pitch) + 1) if k * pitch < length - 1e-9] + [length]
        centres += [(ax + (bx - ax) * step / length, ay + (by - ay) * step / length) for step in steps]
    return region(*([x - half, y - half, x + half, y + half] for x, y in centres))


def ring_shapes(kind="substrate", pitch=None):
    """A closed ring of the kind around one device of the other type, with its label."""
    ring, device = SHAPES["ring"], SHAPES["device"]
    width, implant = ring["width"], ring["implant"]
    shapes = {"activ": band(0, width) + region(device["activ"]), "gatpoly": region(device["gatpoly"]),
              "cont": contacts(pitch or ring["pitch"]), "metal1": band(0, width)}
    x0, y0, x1, y1 = ring["box"]
    if kind == "substrate":
        shapes["psd"] = band(-implant, width + implant)
        net = "vss"
    else:
        outer = width + ring["nwell"]
        shapes["nwell"] = region([x0 - outer, y0 - outer, x1 + outer, y1 + outer])
        shapes["psd"] = region(device["activ"]).sized(dbu(implant))
        net = "vdd"
    return shapes, [("metal1", net, (x0 + x1) / 2, y0 - width / 2)]


CELLS = {"substrate": "nmos_ring", "nwell": "pmos_ring"}


@pytest.mark.parametrize("cell, kind", [("nmos_ring", "substrate"), ("pmos_ring", "nwell"),
                                        ("box_ring", "substrate")])
def test_closed_ring_passes(cell, kind, tmp_path):
    assert failures(tmp_path, cell, *ring_shapes(kind)) == []


@pytest.mark.parametrize("kind", ["substrate", "nwell"])
def test_ring_gap_of_one_grid_step_fails(kind, tmp_path):
    shapes, labels = ring_shapes(kind)
    shapes["activ"] -= region([6.0, -1.0, 6.005, 0.5])
    assert failures(tmp_path, CELLS[kind], shapes, labels) == [
        f"open {kind} ring: gap at (6.000, -0.600) to (6.005, 0.000) um"]


def test_ring_without_psd_is_of_the_wrong_kind(tmp_path):
    shapes, labels = ring_shapes("substrate")
    del shapes["psd"]
    assert failures(tmp_path, "nmos_ring", shapes, labels) == [
        "wrong kind: the closed ring around the NMOS Activ is n+ Activ outside NWell, the listed "
        "substrate ring must be p+ Activ outside NWell"]


def test_nwell_ring_with_psd_is_of_the_wrong_kind(tmp_path):
    shapes, labels = ring_shapes("nwell")
    shapes["psd"] += band(-0.1, 0.7)
    assert failures(tmp_path, "pmos_ring", shapes, labels) == [
        "wrong kind: the closed ring around the PMOS Activ is p+ Activ inside NWell, the listed "
        "nwell ring must be n+ Activ inside NWell"]


def test_stretch_without_psd_is_of_the_wrong_kind(tmp_path):
    shapes, labels = ring_shapes("substrate")
    shapes["psd"] -= region([6.0, -1.0, 7.0, 0.05])
    assert failures(tmp_path, "nmos_ring", shapes, labels) == [
        "wrong kind: the substrate ring is n+ Activ outside NWell at (6.000, -0.600) to (7.000, 0.000) um, "
        "not p+ Activ outside NWell"]


def test_ring_without_contacts_is_not_tied(tmp_path):
    shapes, labels = ring_shapes("substrate")
    del shapes["cont"]
    found = failures(tmp_path, "nmos_ring", shapes, labels)
    assert found[-1] == "substrate ring not tied to vss: its taps reach no label"
    assert found[0] == ("substrate ring has no contact within 0.5 um of its centre line from "
                        "(-0.300, -0.300) to (11.300, -0.300) um")
    assert len(found) == 5


def test_contacts_at_the_widest_pitch(tmp_path):
    """Every cut reaches 0.5 um past its edges, so 1.16 um between centres leaves no bare point
    and one grid step more leaves 5 nm after every cut."""
    assert failures(tmp_path / "widest", "nmos_ring", *ring_shapes(pitch=1.16)) == []
    found = failures(tmp_path / "past", "nmos_ring", *ring_shapes(pitch=1.165))
    assert found[0] == ("substrate ring has no contact within 0.5 um of its centre line from "
                        "(0.280, -0.300) to (0.285, -0.300) um")
    assert all("no contact within 0.5 um" in line for line in found)


def test_ring_on_another_net_is_not_tied(tmp_path):
    shapes, labels = ring_shapes("substrate")
    labels = [(metal, "vdd", x, y) for metal, _, x, y in labels]
    assert failures(tmp_path, "nmos_ring", shapes, labels) == [
        "substrate ring not tied to vss: its taps are on vdd"]


def test_ring_without_metal1_along_a_stretch_fails(tmp_path):
    shapes, labels = ring_shapes("substrate")
    shapes["metal1"] -= region([0.9, -1.0, 1.1, 0.5])
    assert failures(tmp_path, "nmos_ring", shapes, labels) == [
        "substrate ring lacks Metal1 from (0.900, -0.600) to (1.100, 0.000) um"]


@pytest.mark.parametrize("kind", ["substrate", "nwell"])
def test_missing_ring_fails(kind, tmp_path):
    shapes, labels = ring_shapes(kind)
    shapes["activ"] = region(SHAPES["device"]["activ"])
    del shapes["cont"]
    device = "NMOS" if kind == "substrate" else "PMOS"
    assert failures(tmp_path, CELLS[kind], shapes, labels) == [
        f"missing {kind} ring around the {device} Activ, (3.000, 4.000) to (8.000, 9.000) um"]


def test_ring_removed_with_its_metal_fails(tmp_path):
    shapes, labels = ring_shapes("substrate")
    shapes = {"activ": region(SHAPES["device"]["activ"]), "gatpoly": shapes["gatpoly"]}
    assert failures(tmp_path, "nmos_ring", shapes, labels) == [
        "label vss at (5.500, -0.300) um lies on no Metal1",
        "missing substrate ring around the NMOS Activ, (3.000, 4.000) to (8.000, 9.000) um"]


def test_device_outside_the_ring_fails(tmp_path):
    shapes, labels = ring_shapes("substrate")
    device = SHAPES["device"]
    shapes["activ"] += region(device["outside"])
    shapes["gatpoly"] += region(device["outside_gatpoly"])
    assert failures(tmp_path, "nmos_ring", shapes, labels) == [
        "substrate ring does not enclose the NMOS Activ: (14.000, 4.000) to (19.000, 9.000) um lies "
        "outside its hole"]


def test_device_across_the_ring_fails(tmp_path):
    shapes, labels = ring_shapes("substrate")
    shapes["activ"] += region([3.0, -1.0, 8.0, 4.0])
    shapes["psd"] -= region([3.0, -1.0, 8.0, 0.5])
    shapes["cont"] -= region([3.0, -1.0, 8.0, 0.5])
    found = failures(tmp_path, "nmos_ring", shapes, labels)
    assert found == ["substrate ring does not enclose the NMOS Activ: transistor Activ crosses it at "
                     "(3.000, -0.600) to (8.000, 0.000) um"]


def test_box_larger_than_the_hole_fails(tmp_path):
    listed = {"box_ring": guards.Guards([guards.Ring("substrate", "vss", (0.0, 0.0, 11.0, 13.5))], [])}
    assert failures(tmp_path, "box_ring", *ring_shapes(), listed=listed) == [
        "substrate ring does not enclose the box (0.000, 0.000) to (11.000, 13.500) um: (0.000, 13.320) "
        "to (11.000, 13.500) um lies outside its hole"]


# routes

def route_shapes(gap=None, vias=True):
    """Wires sa (left of the path) and sb (right), shields, plane and Via3 strips, with labels."""
    import klayout.db as kdb

    route = SHAPES["route"]
    points = [kdb.Point(dbu(x), dbu(y)) for x, y in route["path"]]

    def stripe(inner, outer):
        whole = kdb.Region(kdb.Path(points, 2 * dbu(outer)))
        return whole - kdb.Region(kdb.Path(points, 2 * dbu(inner))) if inner else whole

    half, wire, shield = route["space"] / 2, route["wire"], route["shield"]
    gap = route["gap"] if gap is None else gap
    shields = stripe(half + wire + gap, half + wire + gap + shield)
    shapes = {"metal4": stripe(half, half + wire) + shields,
              "metal3": stripe(0, half + wire + gap + shield)}
    if vias:
        shapes["via3"] = shields.sized(-dbu(route["via_inset"]))
    (x0, y0), (x1, y1) = route["path"][0], route["path"][-1]
    middle = half + wire / 2
    labels = [("metal4", "sa", x0 + 0.1, y0 + middle), ("metal4", "sb", x0 + 0.1, y0 - middle),
              ("metal4", "sa", x1 - 0.1, y1 + middle), ("metal4", "sb", x1 - 0.1, y1 - middle),
              ("metal3", "vss", x0 + 0.1, y0)]
    return shapes, labels


def route_failures(folder, shapes, labels):
    return failures(folder, "route", shapes, labels, ROUTES)


def test_route_with_shields_at_distance_passes(tmp_path):
    assert route_failures(tmp_path, *route_shapes()) == []


def test_shields_one_grid_step_past_distance_fail(tmp_path):
    found = route_failures(tmp_path, *route_shapes(gap=0.605))
    assert found[0].startswith("shield missing beside sa from ")
    assert {line.split(" from ")[0] for line in found} == {"shield missing beside sa",
                                                           "shield missing beside sb"}


def test_shield_gap_of_one_grid_step_fails(tmp_path):
    shapes, labels = route_shapes()
    cut = region([10.0, 1.0, 10.005, 2.0])
    shapes["metal4"] -= cut
    shapes["via3"] -= cut
    assert route_failures(tmp_path, shapes, labels) == [
        "shield missing beside sa from (10.000, 0.600) to (10.005, 0.600) um, 0.005 um"]


def test_shield_corner_cut_fails(tmp_path):
    """The inner shield's corner at the first bend removed: each side of sa's concave corner
    passes for the 0.6 um of the channel round the corner and fails beyond it."""
    shapes, labels = route_shapes()
    cut = region([18.4, 1.2, 18.8, 1.6])
    shapes["metal4"] -= cut
    shapes["via3"] -= cut
    assert route_failures(tmp_path, shapes, labels) == [
        "shield missing beside sa from (18.400, 0.600) to (18.800, 0.600) um, 0.400 um",
        "shield missing beside sa from (19.400, 1.200) to (19.400, 1.600) um, 0.400 um"]


def test_floating_shield_fails(tmp_path):
    found = route_failures(tmp_path, *route_shapes(vias=False))
    assert found[0].startswith("shield missing beside sa from ")
    assert found[0].endswith("(Metal4 of an unnamed net lies there, not vss)")


def test_shield_on_another_net_fails(tmp_path):
    shapes, labels = route_shapes(vias=False)
    labels.append(("metal4", "vdd", 0.1, SHAPES["route"]["space"] / 2 + 0.3 + 0.6 + 0.2))
    found = route_failures(tmp_path, shapes, labels)
    assert any(line.endswith("(Metal4 of net vdd lies there, not vss)") for line in found)
    assert any(line.endswith("(Metal4 of an unnamed net lies there, not vss)") for line in found)


def test_plane_missing_under_one_um_fails(tmp_path):
    shapes, labels = route_shapes()
    shapes["metal3"] -= region([10.0, -5.0, 11.0, 5.0])
    assert route_failures(tmp_path, shapes, labels) == [
        "plane missing under sa over 1.000 um, (10.000, 0.300) to (11.000, 0.600) um, no Metal3 on vss",
        "plane missing under sb over 1.000 um, (10.000, -0.600) to (11.000, -0.300) um, no Metal3 on vss"]


def test_route_without_its_plane_fails(tmp_path):
    shapes, labels = route_shapes()
    del shapes["metal3"], shapes["via3"]
    found = route_failures(tmp_path, shapes, labels)
    assert found[:2] == ["label vss at (0.100, 0.000) um lies on no Metal3", "no net is labelled vss"]
    assert [line for line in found if line.startswith("plane missing")] == [
        "plane missing under sa over 35.000 um, (0.000, 0.300) to (35.000, 15.600) um, no Metal3 on vss",
        "plane missing under sb over 35.000 um, (0.000, -0.600) to (35.000, 14.700) um, no Metal3 on vss"]


def test_plane_flush_with_the_wires_passes(tmp_path):
    """Slots in the plane between the wires and beside them, their edges on the wires' edges,
    and one slot a grid step into sa."""
    shapes, labels = route_shapes()
    slots = region([2.0, -0.3, 18.0, 0.3], [2.0, 0.6, 18.0, 1.2], [2.0, -1.2, 18.0, -0.6])
    shapes["metal3"] -= slots
    assert route_failures(tmp_path / "flush", shapes, labels) == []
    shapes["metal3"] -= region([2.0, 0.3, 18.0, 0.305])
    assert route_failures(tmp_path / "into", shapes, labels) == [
        "plane missing under sa over 16.000 um, (2.000, 0.300) to (18.000, 0.305) um, no Metal3 on vss"]


def test_broken_route_net_fails(tmp_path):
    shapes, labels = route_shapes()
    shapes["metal4"] -= region([10.0, 0.3, 10.5, 0.6])
    found = route_failures(tmp_path, shapes, labels)
    assert found[0] == "sa open: its labels lie on 2 pieces, at (0.100, 0.450), (34.900, 15.450) um"


def test_shorted_route_nets_fail(tmp_path):
    shapes, labels = route_shapes()
    shapes["metal4"] += region([30.0, 14.7, 30.3, 15.3])
    found = route_failures(tmp_path, shapes, labels)
    assert len(found) == 1
    assert "short: labels sa and sb name one net" in found[0]


def test_route_without_its_label_fails(tmp_path):
    shapes, labels = route_shapes()
    labels = [label for label in labels if label[1] != "sb"]
    found = route_failures(tmp_path, shapes, labels)
    assert found[0] == "no net is labelled sb"
    assert all(line.startswith("shield missing beside sa from ") for line in found[1:])


@pytest.mark.parametrize("turned", [False, True], ids=["narrow_first", "wide_first"])
def test_narrowest_end_sets_the_width(turned):
    """An L of a 0.3 um arm and a 0.4 um arm, either way round: the 0.3 um end is exempt, and
    the 0.4 um end is judged as a side."""
    import klayout.db as kdb

    points = [(0, 0), (10000, 0), (10000, 5000), (9600, 5000), (9600, 300), (0, 300)]
    polygon = kdb.Polygon([kdb.Point(y, x) if turned else kdb.Point(x, y) for x, y in points])
    lengths = sorted(edge.length() for edge, _, _ in guards.sides(polygon))
    assert lengths == [400, 4700, 5000, 9600, 10000]


# the list

@pytest.mark.parametrize("case, words", [
    ("guards_garbled", "cannot be parsed"),
    ("guards_unknown_key", r"\[input_pair\] rings 1: unknown key 'width'"),
    ("guards_unknown_kind", "unknown kind 'pwell', not substrate or nwell"),
    ("guards_bad_box", r"encloses \[0.0, 0.0, 70.0\] is not \[x0, y0, x1, y1\] in um"),
    ("guards_no_net", r"\[shielded_route\] shields 1: no net"),
    ("guards_metal1_shield", "metal 'metal1' is not one of metal2, "),
    ("guards_empty_cell", r"\[input_pair\] lists no ring and no shield"),
    ("guards_absent", "no guard list"),
])
def test_garbled_list_fails(case, words, capsys):
    path = CASES / f"{case}.toml"
    with pytest.raises(GuardListError, match=words):
        load(path)
    assert guards.main(["--build", str(GDS.parent), "--list", str(path)]) == 1
    assert capsys.readouterr().out.startswith(f"{path}: FAIL ")


def test_project_list():
    from leamatch.build import MOS_CELLS

    listed = load(ROOT / "layout" / "guards.toml")
    assert set(BUILT) == set(listed)
    unlisted = set(MOS_CELLS) - set(listed)
    assert not unlisted, f"{sorted(unlisted)} must be listed in layout/guards.toml"
    assert listed["shielded_route"].shields[0].nets == ("sa", "sb")


# the command line

def test_missing_gds_fails(tmp_path, capsys):
    status = guards.main(["--build", str(tmp_path), "--list", str(CASES / "guards_ring.toml"), "nmos_ring"])
    assert status == 1
    assert capsys.readouterr().out == (f"nmos_ring: FAIL not built ({tmp_path}/gds/nmos_ring.gds is "
                                       f"missing); make layout builds it\n")


def test_cell_missing_from_gds_fails(tmp_path, capsys):
    write(tmp_path, "other", *ring_shapes())
    (tmp_path / "gds" / "other.gds").rename(tmp_path / "gds" / "nmos_ring.gds")
    status = guards.main(["--build", str(tmp_path), "--list", str(CASES / "guards_ring.toml"), "nmos_ring"])
    assert status == 1
    assert capsys.readouterr().out.endswith("nmos_ring.gds: no cell nmos_ring\n")


def test_garbled_gds_fails(tmp_path, capsys):
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "nmos_ring.gds").write_bytes(b"not a stream file")
    status = guards.main(["--build", str(tmp_path), "--list", str(CASES / "guards_ring.toml"), "nmos_ring"])
    assert status == 1
    assert "nmos_ring.gds: cannot be read" in capsys.readouterr().out


def test_unlisted_cell_fails(tmp_path, capsys):
    write(tmp_path, "nmos_ring", *ring_shapes())
    status = guards.main(["--build", str(tmp_path), "--list", str(CASES / "guards_ring.toml"),
                          "nmos_ring", "other_ring"])
    assert status == 1
    assert capsys.readouterr().out.splitlines() == [
        "nmos_ring: ok", f"other_ring: FAIL not listed in {CASES / 'guards_ring.toml'}"]


def built(cell):
    path = GDS / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing; make layout builds it")
    return path


@pytest.mark.parametrize("cell", BUILT)
def test_built_cell_passes(cell):
    built(cell)
    assert cell_failures(GDS.parent, cell, load(ROOT / "layout" / "guards.toml")[cell]) == []
