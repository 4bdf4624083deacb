from pathlib import Path

import pytest

from leamatch.measure import pair_caps
from leamatch.measure.array_caps import NetlistError
from leamatch.primitives import input_pair

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted" / "input_pair.spice"

BALANCED = {"c_ga_ff": 19.70, "c_gb_ff": 19.70, "c_da_gb_ff": 0.68, "c_db_ga_ff": 0.68}


# read-out

def test_known_netlist():
    # summed by hand from the case, without the ga-to-ga element
    values = pair_caps.figures(CASES / "pair_caps_known.spice")
    assert values["c_ga_ff"] == pytest.approx(4.5 + 0.7 + 0.75 + 9.0 + 0.05 + 4.5)
    assert values["c_gb_ff"] == pytest.approx(0.6 + 4.4 + 0.75 + 8.5 + 4.4)
    assert values["c_da_gb_ff"] == pytest.approx(0.6)
    assert values["c_db_ga_ff"] == pytest.approx(0.7)
    with pytest.raises(pair_caps.PairCapsError, match="C\\(ga\\) 19.500 fF and C\\(gb\\) 18.650 fF"):
        pair_caps.check_balance(values)


@pytest.mark.parametrize("figure, other, step, fails", [
    ("c_ga_ff", "c_gb_ff", 0.09, False), ("c_ga_ff", "c_gb_ff", 0.11, True),
    ("c_gb_ff", "c_ga_ff", 0.09, False), ("c_gb_ff", "c_ga_ff", 0.11, True),
    ("c_da_gb_ff", "c_db_ga_ff", 0.04, False), ("c_da_gb_ff", "c_db_ga_ff", 0.06, True),
    ("c_db_ga_ff", "c_da_gb_ff", 0.04, False), ("c_db_ga_ff", "c_da_gb_ff", 0.06, True),
])
def test_limits_in_either_order(figure, other, step, fails):
    values = dict(BALANCED)
    values[figure] += step
    if fails:
        with pytest.raises(pair_caps.PairCapsError, match="beyond"):
            pair_caps.check_balance(values)
    else:
        differences = pair_caps.check_balance(values)
        assert abs(sum(differences.values())) == pytest.approx(step)


def test_gate_without_capacitance_fails():
    with pytest.raises(pair_caps.PairCapsError, match="no capacitance"):
        pair_caps.check_balance({**BALANCED, "c_ga_ff": 0.0, "c_gb_ff": 0.0})


@pytest.mark.parametrize("name, error", [
    ("pair_caps_missing.spice", NetlistError),
    ("pair_caps_garbled.spice", NetlistError),
    ("pair_caps_foreign.spice", NetlistError),
    ("route_known.spice", NetlistError),
    ("mirror_known.spice", NetlistError),
])
def test_bad_netlists_fail(name, error, capsys):
    with pytest.raises((error, pair_caps.PairCapsError)):
        pair_caps.figures(CASES / name)
    assert pair_caps.main([str(CASES / name)]) == 1
    assert "pair_caps:" in capsys.readouterr().err


def test_netlist_without_a_gate_port_fails(tmp_path):
    netlist = tmp_path / "no_gb.spice"
    netlist.write_text((CASES / "pair_caps_known.spice").read_text()
                       .replace("ga gb da db s vss", "ga g2 da db s vss").replace(" gb ", " g2 "))
    with pytest.raises(pair_caps.PairCapsError, match="no port gb"):
        pair_caps.figures(netlist)


# the layout

@pytest.mark.parametrize("w, l, fingers", [(10.0, 0.6, 12), (2.0, 0.45, 4), (5.0, 1.0, 8), (10.0, 2.0, 20)])
def test_gate_rails_alike(w, l, fingers):
    cell = input_pair.draw(w, l, fingers)
    rails = {}
    for port in cell.ports:
        if port.name in ("ga", "gb"):
            rails[port.name] = port
    assert (rails["ga"].x0, rails["ga"].x1) == (rails["gb"].x0, rails["gb"].x1)
    middle = (rails["ga"].y0 + rails["gb"].y1) / 2
    assert rails["ga"].y1 - middle == pytest.approx(middle - rails["gb"].y0)


def test_dummy_gates_one_on_each_side():
    # the left dummy is tied down to the ring and the right one up, so each rail has one dummy beside it
    cell = input_pair.draw()
    left, right = sorted((device for device in cell.devices if device.dummy), key=lambda device: device.x)

    def ties(device):
        narrow = [shape for shape in cell.shapes if shape.layer == "m1" and shape.x1 - shape.x0 < 1.0
                  and shape.x0 <= device.x <= shape.x1]
        return ([shape for shape in narrow if shape.y1 <= device.y - device.w / 2],
                [shape for shape in narrow if shape.y0 >= device.y + device.w / 2])

    assert [len(side) > 0 for side in ties(left)] == [True, False]
    assert [len(side) > 0 for side in ties(right)] == [False, True]


# the extracted plan pair

def test_extracted_pair_balanced():
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing, run make extracted first"
    differences = pair_caps.check_balance(pair_caps.figures(EXTRACTED))
    assert abs(differences["gate_difference_ff"]) <= pair_caps.GATE_LIMIT_FF


def test_extracted_pair_with_gb_heavier_fails(tmp_path):
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing, run make extracted first"
    edited = tmp_path / "input_pair.spice"
    lines = EXTRACTED.read_text().splitlines()
    end = next(k for k, line in enumerate(lines) if line.startswith(".ends"))
    lines.insert(end, "Cedit gb vss 0.2f")
    edited.write_text("\n".join(lines) + "\n")
    with pytest.raises(pair_caps.PairCapsError, match="C\\(ga\\).*C\\(gb\\).*beyond 0.1 fF"):
        pair_caps.check_balance(pair_caps.figures(edited))
    assert pair_caps.main([str(edited)]) == 1


@pytest.mark.parametrize("device, words", [
    ("X0 s ga da sg13_hv_nmos w=10u l=0.6u", "cannot parse device"),
    ("X0 s ga da vss sg13_hv_nmos extra w=10u l=0.6u", "cannot parse device"),
    ("X0 s ga dx vss sg13_hv_nmos w=10u l=0.6u", "unknown net dx"),
    ("X0 s ga da vss sg13_hv_pmos w=10u l=0.6u", "cannot parse device"),
])
def test_bad_device_lines_fail(tmp_path, device, words):
    netlist = tmp_path / "pair.spice"
    lines = (CASES / "pair_caps_known.spice").read_text().splitlines()
    netlist.write_text("\n".join(device if line.startswith("X0 ") else line for line in lines) + "\n")
    with pytest.raises(NetlistError, match=words):
        pair_caps.figures(netlist)
