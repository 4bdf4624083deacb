from pathlib import Path

import pytest

from leamatch.capacitance import route_capacitance
from leamatch.measure import route_caps
from leamatch.measure.array_caps import NetlistError
from leamatch.primitives import shielded_route

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted" / "shielded_route.spice"
PLAN = shielded_route.PLAN


def region(shapes, layers):
    import klayout.db as kdb

    found = kdb.Region()
    for shape in shapes:
        if shape.layer in layers:
            found.insert(kdb.Box(*(round(v * 1000) for v in (shape.x0, shape.y0, shape.x1, shape.y1))))
    return found.merged()


# geometry of the plan

def test_plan_is_150_um_with_two_bends():
    assert shielded_route.length(PLAN["path"]) == pytest.approx(150.0)
    assert len(PLAN["path"]) == 4


def test_pair_alike_and_over_its_plane():
    cell = shielded_route.draw()
    offsets = shielded_route.bands(PLAN["width"], PLAN["space"], PLAN["shield_width"])
    sa = shielded_route.band_boxes(PLAN["path"], *offsets["sa"])
    sb = shielded_route.band_boxes(PLAN["path"], *offsets["sb"])
    import klayout.db as kdb
    areas = [kdb.Region([kdb.Box(*(round(v * 1000) for v in box)) for box in boxes]).merged().area()
             for boxes in (sa, sb)]
    assert areas[0] == areas[1] == round(150 * PLAN["width"] * 1e6)

    metal = region(cell.shapes, ["m4"])
    plane = region(cell.shapes, ["m3"])
    assert (metal - plane).is_empty()
    assert metal.area() == round(150 * (2 * PLAN["width"] + 2 * PLAN["shield_width"]) * 1e6)


def test_vias_lie_in_the_shields():
    cell = shielded_route.draw()
    offsets = shielded_route.bands(PLAN["width"], PLAN["space"], PLAN["shield_width"])
    shields = [s for side in ("shield_left", "shield_right")
               for s in shielded_route.band_boxes(PLAN["path"], *offsets[side])]
    vias = [s for s in cell.shapes if s.layer == "via3"]
    assert len(vias) == 6
    for via in vias:
        assert any(box[0] <= via.x0 and box[1] <= via.y0 and via.x1 <= box[2] and via.y1 <= box[3]
                   for box in shields), via


def test_ports_at_the_start_and_names_at_the_end():
    cell = shielded_route.draw()
    assert [port.name for port in cell.ports] == list(shielded_route.PORTS)
    assert [label.name for label in cell.labels] == ["sa", "sb"]
    start = {port.name: port for port in cell.ports}
    assert start["sa"].y0 > start["sb"].y1
    assert start["sa"].x0 == start["sb"].x0 == 0.0
    assert all(label.x1 == 120.0 for label in cell.labels)


# capacitance by hand

def test_hand_value():
    pair, ground = route_capacitance(100.0, 0.3, 1.0)
    side = 49.526 / 1.004 * 100
    assert pair == pytest.approx(side * 1e-18)
    assert ground == pytest.approx((67.225 * 0.3 * 100 + 49.537 * 100 + side) * 1e-18)
    with pytest.raises(ValueError, match="positive"):
        route_capacitance(100.0, 0.0, 1.0)


def test_known_netlist():
    figures = route_caps.extracted_figures(CASES / "route_known.spice")
    assert figures["c_pair_ff"] == pytest.approx(7.0)
    assert figures["c_sa_vss_ff"] == pytest.approx(15.5)
    assert figures["c_sb_vss_ff"] == pytest.approx(16.25)
    assert figures["vss_imbalance_pct"] == pytest.approx((16.25 / 15.5 - 1) * 100)


def test_imbalance_either_order(tmp_path):
    swapped = tmp_path / "swapped.spice"
    text = (CASES / "route_known.spice").read_text()
    swapped.write_text(text.replace(" sa ", " wire ").replace(" sb ", " sa ").replace(" wire ", " sb "))
    figures = route_caps.extracted_figures(swapped)
    assert figures["c_sa_vss_ff"] == pytest.approx(16.25)
    assert figures["c_sb_vss_ff"] == pytest.approx(15.5)
    assert figures["vss_imbalance_pct"] == pytest.approx((16.25 / 15.5 - 1) * 100)


@pytest.mark.parametrize("scale, fails", [(1.29, False), (1.31, True), (0.71, False), (0.69, True)])
@pytest.mark.parametrize("figure", ["c_pair_ff", "c_sa_vss_ff", "c_sb_vss_ff"])
def test_compare_at_the_tolerance(figure, scale, fails):
    hand = {"c_pair_ff": 10.0, "c_vss_ff": 20.0}
    extracted = {"c_pair_ff": 10.0, "c_sa_vss_ff": 20.0, "c_sb_vss_ff": 20.0}
    extracted[figure] *= scale
    if fails:
        with pytest.raises(route_caps.RouteFigureError, match="beyond 30%"):
            route_caps.compare(extracted, hand)
    else:
        route_caps.compare(extracted, hand)


@pytest.mark.parametrize("name, error", [
    ("route_garbled.spice", NetlistError),
    ("route_missing.spice", NetlistError),
    ("array_caps_pair.spice", route_caps.RouteFigureError),
])
def test_bad_netlists_fail(name, error, capsys):
    with pytest.raises(error):
        route_caps.extracted_figures(CASES / name)
    assert route_caps.main([str(CASES / name)]) == 1
    assert "route_caps:" in capsys.readouterr().err


# the extracted plan against the hand value

def test_extracted_route_against_hand():
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing, run make extracted first"
    figures = route_caps.extracted_figures(EXTRACTED)
    errors = route_caps.compare(figures, route_caps.hand_figures())
    assert all(abs(error) < route_caps.TOLERANCE for error in errors.values())
    assert figures["vss_imbalance_pct"] < 1.0
