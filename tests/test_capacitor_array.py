import dataclasses

import pytest

from leamatch.checks.capacitor_array import (ArrayCheckError, Unit, check_gds, check_units,
                                             read_units, units_from_geometry)
from leamatch.kit import KitError
from leamatch.primitives import capacitor_array as ca

ARRAYS = ca.RESONATOR_ARRAYS


@pytest.fixture(scope="module")
def drawn():
    result = {}
    for cell, counts in ARRAYS.items():
        placement = ca.place(counts, matched=ca.PATH_MATCHED)
        result[cell] = (placement, ca.draw(placement))
    return result


# generator's placement

@pytest.mark.parametrize("cell", ARRAYS)
def test_placement_common_centroid(cell, drawn):
    placement, geometry = drawn[cell]
    for name, count in ARRAYS[cell].items():
        assert len(placement.cells(name)) == count
        assert placement.centroid(name) == placement.centre()
    assert check_units(units_from_geometry(geometry), ARRAYS[cell]) == []


def test_placement_shapes(drawn):
    assert (drawn["cap_array_r5"][0].rows, drawn["cap_array_r5"][0].cols) == (6, 8)
    assert (drawn["cap_array_r4"][0].rows, drawn["cap_array_r4"][0].cols) == (4, 10)
    assert len(drawn["cap_array_r5"][1].units) == 80
    assert len(drawn["cap_array_r4"][1].units) == 72


@pytest.mark.parametrize("cell", ARRAYS)
def test_columns_within_tracks(cell, drawn):
    placement, _ = drawn[cell]
    for column in range(placement.cols):
        assert len(placement.column_nets(column)) <= placement.tracks


def test_moved_unit_fails(drawn):
    _, geometry = drawn["cap_array_r5"]
    units = units_from_geometry(geometry)
    index = next(i for i, u in enumerate(units) if u.top == "cs_ap_top")
    free = next(u for u in units if u.top == "ch_bn_top")
    moved = list(units)
    moved[index] = dataclasses.replace(units[index], x=free.x, y=free.y)
    moved[units.index(free)] = dataclasses.replace(free, x=units[index].x, y=units[index].y)
    errors = check_units(moved, ARRAYS["cap_array_r5"])
    assert any("cs_ap: centroid" in e for e in errors)
    assert any("ch_bn: centroid" in e for e in errors)


def test_missing_unit_and_open_ring_fail(drawn):
    _, geometry = drawn["cap_array_r4"]
    units = units_from_geometry(geometry)
    without = [u for u in units if u is not next(v for v in units if v.top == "ch_ap_top")]
    assert any("ch_ap: 7 units" in e for e in check_units(without, ARRAYS["cap_array_r4"]))
    corner = min(units, key=lambda u: (u.x, u.y))
    opened = [dataclasses.replace(u, top="ch_ap_top", bottom="ch_ap_bot") if u is corner else u
              for u in units]
    errors = check_units(opened, ARRAYS["cap_array_r4"])
    assert any("outer ring" in e for e in errors)


# built GDS

@pytest.mark.parametrize("cell, counts, dummies", [
    ("cap_array_r5", ARRAYS["cap_array_r5"], 32),
    ("cap_array_r4", ARRAYS["cap_array_r4"], 32),
    ("cap_array_min_unit", ca.LIMIT_ARRAYS["cap_array_min_unit"]["counts"], 16),
    ("cap_array_max_unit", ca.LIMIT_ARRAYS["cap_array_max_unit"]["counts"], 20),
])
def test_built_gds(cell, counts, dummies):
    units = read_units(f"build/gds/{cell}.gds", cell)
    assert check_units(units, counts) == []
    assert sum(1 for u in units if u.top == "vss") == dummies


def test_built_gds_moved_unit_fails():
    units = read_units("build/gds/cap_array_r5.gds", "cap_array_r5")
    first = next(i for i, u in enumerate(units) if u.top == "ch_ap_top")
    units[first] = dataclasses.replace(units[first], x=units[first].x + 16.0)
    assert any("ch_ap: centroid" in e for e in check_units(units, ARRAYS["cap_array_r5"]))


def test_gds_missing_or_garbled(tmp_path):
    with pytest.raises(ArrayCheckError, match="no GDS"):
        read_units(tmp_path / "absent.gds", "cap_array_r5")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x05not a stream file")
    with pytest.raises(ArrayCheckError):
        read_units(garbled, "cap_array_r5")
    with pytest.raises(ArrayCheckError, match="no cell"):
        check_gds("build/gds/cap_array_r4.gds", "cap_array_r5", ARRAYS["cap_array_r5"])


# bad requests: each raises, names the parameter and writes nothing

@pytest.mark.parametrize("counts, words", [
    ({"a": 0, "b": 2}, "counts[a]"),
    ({"a": -2, "b": 2}, "counts[a]"),
    ({"a": 2.0, "b": 2}, "counts[a]"),
    ({"a": True, "b": 2}, "counts[a]"),
    ({}, "counts"),
    ({"A": 2}, "counts"),
    ({"dummy": 2}, "counts"),
    ({"a": 3, "b": 3}, "centroid"),
    ({"a": 1, "b": 2, "c": 2, "d": 3}, "centroid"),
    ({"a": 1, "b": 1, "c": 1}, "centre unit"),
])
def test_bad_counts(counts, words, tmp_path):
    with pytest.raises(ca.ArrayError, match=words.replace("[", r"\[").replace("]", r"\]")):
        ca.build("bad", counts, tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_odd_total_with_one_odd_count_places():
    placement = ca.place({"a": 1, "b": 2, "c": 2, "d": 4})
    assert placement.rows * placement.cols == 9
    for name in "abcd":
        assert placement.centroid(name) == placement.centre()


@pytest.mark.parametrize("unit_w, unit_l, words", [
    (1.14, 1.14, "MIM.f"),
    (1.99, 12.86, "unit_w: 1.99 um is below the 2.0 um"),
    (12.86, 1.99, "unit_l: 1.99 um is below the 2.0 um"),
    (30.01, 12.86, "unit_w: 30.01 um is above the 30.0 um"),
    (12.86, 30.01, "unit_l: 30.01 um is above the 30.0 um"),
    (12.86, 2.29, "TopVia2"),
    (75.0, 75.01, "MIM.g"),
    (12.861, 12.86, "grid"),
    (12.865, 12.86, "unit_w: 12.865 um is off the 0.01 um grid"),
    (12.86, 12.865, "unit_l: 12.865 um is off the 0.01 um grid"),
    (float("nan"), 12.86, "unit_w"),
    ("12.86", 12.86, "unit_w"),
])
def test_bad_unit(unit_w, unit_l, words, tmp_path):
    with pytest.raises(ca.ArrayError, match=words):
        ca.build("bad", {"a": 2}, tmp_path, unit_w=unit_w, unit_l=unit_l)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("unit_w, unit_l", [(2.0, 2.3), (2.0, 30.0), (30.0, 2.3), (30.0, 30.0)])
def test_unit_just_inside_limits(unit_w, unit_l):
    placement = ca.place({"a": 2}, unit_w, unit_l)
    assert placement.cells("a")
    assert ca.draw(placement, unit_w, unit_l).units


@pytest.mark.parametrize("unit_w, unit_l", [(12.87, 12.86), (12.86, 12.87)])
def test_unit_on_generator_grid(unit_w, unit_l):
    placement = ca.place({"a": 2}, unit_w, unit_l)
    assert ca.draw(placement, unit_w, unit_l).units


@pytest.mark.parametrize("area_min, refused", [(4.0, False), (4.005, True)])
def test_corner_dummy_area(area_min, refused, tmp_path):
    # the corner dummies are 2 um square, so a kit with a larger MIM.f must refuse them
    kit = dataclasses.replace(ca.get_kit("ihp-sg13g2"), mim_area_min=area_min)
    if refused:
        with pytest.raises(ca.ArrayError, match="dummy area"):
            ca.build("bad", {"a": 2}, tmp_path, kit=kit)
        assert list(tmp_path.iterdir()) == []
    else:
        assert ca.place({"a": 2}, kit=kit).cells("a")


@pytest.mark.parametrize("cell", ["bad name", "1cell", "cap/array", "", "cap-array", None])
def test_bad_cell_name(cell, tmp_path):
    with pytest.raises(ca.ArrayError, match="cell"):
        ca.build(cell, {"a": 2}, tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_topvia2_cuts_fit_the_plate():
    kit = ca.get_kit("ihp-sg13g2")
    assert ca.topvia2_offsets(5.3, kit) == (-ca.VIA6_OFFSET, ca.VIA6_OFFSET)
    assert ca.topvia2_offsets(5.29, kit) == (0.0,)
    for unit_l in (2.3, 3.6, 5.29, 5.3, 12.86):
        placement = ca.place({"a": 2, "b": 2}, 12.86, unit_l)
        geometry = ca.draw(placement, 12.86, unit_l)
        plates = [s for s in geometry.shapes if s.layer == "m6"]
        for cut in (s for s in geometry.shapes if s.layer == "via6"):
            assert any(p.x0 <= cut.x0 and cut.x1 <= p.x1 and p.y0 <= cut.y0 and cut.y1 <= p.y1
                       for p in plates), (unit_l, cut)


def test_unknown_kit(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        ca.build("bad", ARRAYS["cap_array_r4"], tmp_path, kit="nokit")
    assert list(tmp_path.iterdir()) == []


def test_too_many_capacitors_for_the_tracks(tmp_path):
    counts = {f"c{i}": 2 for i in range(12)}
    with pytest.raises(ca.ArrayError, match="tracks"):
        ca.build("bad", counts, tmp_path, unit_w=5.0, unit_l=5.0)
    assert list(tmp_path.iterdir()) == []


def test_tracks_per_column():
    assert ca.tracks_per_column(12.86, ca.get_kit("ihp-sg13g2")) == 4
    assert ca.tracks_per_column(1.14, ca.get_kit("ihp-sg13g2")) == 1


def test_wiring_choices_hold_kit_rules(drawn):
    kit = ca.get_kit("ihp-sg13g2")
    assert ca.VIA4_PITCH - kit.via4_size >= kit.via4_space - 1e-9
    assert ca.VIA4_INSET - kit.via4_size / 2 >= kit.via4_end_enclosure - 1e-9
    assert ca.VIA4_INSET + ca.VIA4_PITCH + kit.via4_size / 2 <= ca.plate(kit.magic_cap_side_min, kit) / 2 + 1e-9
    assert ca.TRACK_WIDTH_M4 >= max(kit.magic_via4_area, kit.metal_width_min) - 1e-9
    assert ca.TRACK_PITCH_M4 - ca.TRACK_WIDTH_M4 >= kit.metal_space_min - 1e-9
    assert ca.TRUNK_WIDTH_M5 >= kit.magic_via4_area - 1e-9
    assert ca.TRUNK_WIDTH_TM1 >= max(kit.magic_via6_area, kit.topmetal1_width_min) - 1e-9
    assert 2 * ca.VIA6_OFFSET - kit.topvia2_size >= kit.topvia2_space - 1e-9
    assert ca.BRIDGE_WIDTH >= kit.topvia1_size + 2 * kit.topvia1_topmetal1_enclosure - 1e-9
    assert ca.topmetal1_side(kit.magic_cap_side_min, kit) >= kit.topvia1_size + 2 * kit.topvia1_topmetal1_enclosure

    _, geometry = drawn["cap_array_r5"]
    plates = {(u["row"], u["col"]): u for u in geometry.units}
    rows = max(u["row"] for u in geometry.units)
    cols = max(u["col"] for u in geometry.units)
    gaps_x = {round(plates[(1, c + 1)]["x"] - plates[(1, c)]["x"] - ca.plate(plates[(1, c)]["w"], kit), 4)
              for c in range(cols)}
    gaps_y = {round(plates[(r + 1, 1)]["y"] - plates[(r, 1)]["y"] - ca.plate(plates[(r, 1)]["l"], kit), 4)
              for r in range(rows)}
    # dummies at the same space as the units, TopMetal1 full width across and inset along
    assert len(gaps_x) == 1 and len(gaps_y) == 1
    assert gaps_x.pop() >= kit.topmetal1_space_min - 1e-9
    gap_y = gaps_y.pop()
    assert gap_y >= kit.metal_space_wide - 1e-9
    assert gap_y + 2 * (kit.mim_metal5_enclosure + kit.magic_cap_topmetal1_inset) >= kit.topmetal1_space_min

    tracks = sorted({s.x0 for s in geometry.shapes if s.layer == "m7"})
    widths = {round(s.x1 - s.x0, 4) for s in geometry.shapes if s.layer == "m7"}
    assert widths == {kit.topmetal2_width_min}
    gaps = [b - a - kit.topmetal2_width_min for a, b in zip(tracks, tracks[1:])]
    assert min(gaps) >= kit.topmetal2_space_min - 1e-9

    trunks = sorted((s.x0, s.x1) for s in geometry.shapes
                    if s.layer == "m5" and round(s.x1 - s.x0, 4) == ca.TRUNK_WIDTH_M5)
    assert len(trunks) == 8
    width = max(p["x"] + ca.plate(p["w"], kit) for p in geometry.units)
    edges = [0.0, width] + [x for trunk in trunks for x in trunk]
    spaces = [b - a for a, b in zip(sorted(edges), sorted(edges)[1:]) if b - a > 1e-9
              and (a, b) not in trunks]
    assert min(spaces) == pytest.approx(kit.metal_space_mid)


def second_moments(placement, name):
    centre_row, centre_col = placement.centre()
    cells = placement.cells(name)
    return tuple(sum(f(r - centre_row, c - centre_col) for r, c in cells) / len(cells)
                 for f in (lambda y, x: x * x, lambda y, x: y * y, lambda y, x: x * y))


@pytest.mark.parametrize("cell", ARRAYS)
def test_matched_paths_see_equal_gradients(cell, drawn):
    placement, _ = drawn[cell]
    for a, b in ca.PATH_MATCHED:
        xa, ya, xya = second_moments(placement, a)
        xb, yb, xyb = second_moments(placement, b)
        assert (xa, ya) == (xb, yb)
        assert xya == -xyb


def paths(sampling, holding):
    return {name: sampling if name.startswith("cs") else holding for name in ARRAYS["cap_array_r5"]}


@pytest.mark.parametrize("counts", [paths(2, 10), paths(2, 8), paths(2, 12), paths(2, 6), paths(2, 16),
                                    paths(4, 16)])
def test_sampling_capacitors_nearest_the_centre(counts):
    # one quad at (0.5, 0.5) and the other at |dx dy| = 0.75, the least two quads can have
    placement = ca.place(counts, matched=ca.PATH_MATCHED)
    assert placement.centred is True
    quads = sorted(abs(second_moments(placement, name)[2]) for name in ("cs_ap", "cs_an"))
    if counts["cs_ap"] == 2:
        assert quads == [0.25, 0.75]
    else:
        assert quads[-1] <= 0.5


def test_sampling_capacitors_not_centred_are_told():
    # with Cs of 6 units and Ch of 24 the pinned quads leave no column plan, and the annealer alone places them
    assert ca.place(paths(6, 24), matched=ca.PATH_MATCHED).centred is False
    assert ca.place(paths(2, 2), matched=ca.PATH_MATCHED).centred is None
    assert ca.place({"a": 4, "b": 4}).centred is None


@pytest.mark.parametrize("matched, words", [
    ([("cs_ap", "nokit_cap")], "matched"),
    ([("cs_ap", "ch_ap")], "same even unit count"),
    ([("cs_ap", "cs_bp"), ("cs_bp", "cs_an")], "one group only"),
    ([("cs_ap", "cs_bp", "cs_an")], "two capacitors"),
    (("cs_ap", "cs_bp"), r"\('cs_ap', 'cs_bp'\) is not a list of pairs"),
    ("cs_ap", "not a list of pairs"),
    ([["cs_ap", "cs_bp"], "ch_ap"], "not a list of pairs"),
    ({"cs_ap": "cs_bp"}, "not a list of pairs"),
])
def test_bad_matched(matched, words, tmp_path):
    with pytest.raises(ca.ArrayError, match=words):
        ca.build("bad", ARRAYS["cap_array_r4"], tmp_path, matched=matched)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("counts, matched, words", [
    ({"a": 2, "b": 6}, [("a", "a")], r"^matched: \('a', 'a'\) pairs 'a' with itself"),
    ({"a": 4, "b": 4}, [("a", "a")], r"^matched: \('a', 'a'\) pairs 'a' with itself"),
    ({"a": 4, "b": 4, "c": 4, "d": 4}, [("a", "b"), ("c", "c")], r"^matched: \('c', 'c'\) pairs 'c'"),
    ({"a": 4, "b": 4, "c": 4}, [("a", "b"), ("b", "c")],
     r"^matched: 'b' is in \('a', 'b'\) and in \('b', 'c'\), a capacitor can be in one group only"),
    ({"a": 4, "b": 4}, [("a", "b"), ("b", "a")], r"^matched: 'b' is in \('a', 'b'\) and in \('b', 'a'\)"),
    ({"a": 4, "b": 4}, [("a", "c")], r"^matched: 'c' in \('a', 'c'\) is not a capacitor of counts \(a, b\)"),
    ({"a": 4, "b": 4}, [("c", "c")], r"^matched: 'c' in \('c', 'c'\) is not a capacitor of counts"),
    ({"a": 4, "b": 4}, [(None, "b")], r"^matched: None in \(None, 'b'\) is not a capacitor"),
    ({"a": 4, "b": 4}, [(["a"], "b")], r"^matched: \['a'\] in .* is not a capacitor"),
])
def test_matched_pair_refused(counts, matched, words, tmp_path):
    with pytest.raises(ca.ArrayError, match=words):
        ca.build("bad", counts, tmp_path, matched=matched)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("counts, matched", [
    ({"a": 4, "b": 4}, [("a", "b")]),
    ({"a": 4, "b": 4, "c": 4, "d": 4}, [("a", "b"), ("c", "d")]),
    ({"a": 2, "b": 2, "c": 4}, [("a", "b")]),
])
def test_matched_pair_accepted(counts, matched):
    placement = ca.place(counts, matched=matched)
    for name, count in counts.items():
        assert len(placement.cells(name)) == count
    assert placement.centroid(matched[0][0]) == placement.centroid(matched[0][1]) == placement.centre()


def test_matched_needs_quads(tmp_path):
    with pytest.raises(ca.ArrayError, match="quads"):
        ca.build("bad", {"a": 2, "b": 2, "c": 1}, tmp_path, matched=[("a", "b")])
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("shift, off", [(0.02, False), (0.03, True)])
def test_centroid_tolerance_edges(drawn, shift, off):
    # one unit of ch_ap out of ten moved by `shift` puts its centroid shift / 10 off the centre,
    # against a tolerance of half the 0.005 um grid
    _, geometry = drawn["cap_array_r5"]
    units = units_from_geometry(geometry)
    index = next(i for i, u in enumerate(units) if u.top == "ch_ap_top")
    units[index] = dataclasses.replace(units[index], x=round(units[index].x + shift, 4))
    errors = [e for e in check_units(units, ARRAYS["cap_array_r5"]) if e.startswith("ch_ap: centroid")]
    assert bool(errors) == off


# the narrow ring read back from a changed copy of the built GDS

def edited_copy(tmp_path, cell, edit):
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.read(f"build/gds/{cell}.gds")
    edit(layout, layout.cell(cell))
    path = tmp_path / f"{cell}.gds"
    layout.write(str(path))
    return path


def ring_dummy(units):
    xs = sorted({u.x for u in units})
    ys = sorted({u.y for u in units})
    return next(u for u in units if u.y == ys[-1] and xs[0] < u.x < xs[-1])


def test_built_ring_gap_fails(tmp_path):
    cell = "cap_array_r5"
    dummy = ring_dummy(read_units(f"build/gds/{cell}.gds", cell))

    def remove(layout, top):
        import klayout.db as kdb

        here = kdb.DPoint(dummy.x, dummy.y)
        instance = next(i for i in top.each_inst() if i.dbbox().contains(here))
        instance.delete()

    units = read_units(edited_copy(tmp_path, cell, remove), cell)
    errors = check_units(units, ARRAYS[cell])
    assert any("outer ring holds 31 units" in e for e in errors)


def test_built_dummy_off_vss_fails(tmp_path):
    cell = "cap_array_r5"
    units = read_units(f"build/gds/{cell}.gds", cell)
    dummy = ring_dummy(units)

    def isolate(layout, top):
        import klayout.db as kdb

        # cut the bridges on both sides of the dummy on every layer that ties it
        half = dummy.w / 2 + 0.6
        gap = kdb.DBox(dummy.x - half - 1.0, dummy.y - 3.0, dummy.x - half, dummy.y + 3.0)
        cuts = kdb.Region(gap.to_itype(layout.dbu)) + kdb.Region(
            gap.moved(2 * half + 1.0, 0).to_itype(layout.dbu))
        for layer, datatype in ((67, 0), (125, 0), (126, 0)):
            index = layout.find_layer(layer, datatype)
            kept = kdb.Region(top.shapes(index)) - cuts
            top.shapes(index).clear()
            top.shapes(index).insert(kept)

    errors = check_units(read_units(edited_copy(tmp_path, cell, isolate), cell), ARRAYS[cell])
    assert any("1 units of the outer ring are not dummies tied to vss" in e for e in errors)


def test_built_ring_is_narrow():
    for cell in ARRAYS:
        units = read_units(f"build/gds/{cell}.gds", cell)
        xs = sorted({u.x for u in units})
        ys = sorted({u.y for u in units})
        corners = [u for u in units if u.x in (xs[0], xs[-1]) and u.y in (ys[0], ys[-1])]
        assert {(u.w, u.h) for u in corners} == {(2.0, 2.0)}
        assert {(u.w, u.h) for u in units if u.x not in (xs[0], xs[-1]) and u.y not in (ys[0], ys[-1])} \
            == {(ca.UNIT_UM, ca.UNIT_UM)}


def test_wide_dummy_fails(drawn):
    _, geometry = drawn["cap_array_r4"]
    units = units_from_geometry(geometry)
    xs = sorted({u.x for u in units})
    index = next(i for i, u in enumerate(units) if u.x == xs[0] and u.h == ca.UNIT_UM)
    units[index] = dataclasses.replace(units[index], w=2.005)
    errors = check_units(units, ARRAYS["cap_array_r4"])
    assert any("not 2.0 um across the ring" in e for e in errors)
    units[index] = dataclasses.replace(units[index], w=2.0)
    assert check_units(units, ARRAYS["cap_array_r4"]) == []


def test_unequal_inner_unit_fails(drawn):
    _, geometry = drawn["cap_array_r5"]
    units = units_from_geometry(geometry)
    index = next(i for i, u in enumerate(units) if u.top == "ch_bn_top")
    units[index] = dataclasses.replace(units[index], w=ca.UNIT_UM + 0.005)
    assert any("inside the ring have 2 sizes" in e for e in check_units(units, ARRAYS["cap_array_r5"]))
