import math
import os
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from leamatch.corners import read_corners
from leamatch.measure import ota_ac
from leamatch.ngspice import run_deck
from leamatch.sizing import SizingError, ota, schematic
from leamatch.sizing.settling import closed_loop_poles, error, linear_time, settle

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")


def built(path, target):
    path = ROOT / path
    if not path.is_file():
        pytest.fail(f"{path} is missing, `make {target}` builds it")
    return path


@pytest.fixture(scope="module")
def corners():
    return read_corners()


@pytest.fixture(scope="module")
def tables():
    return ota.Tables()


@pytest.fixture(scope="module")
def switch(corners):
    built("build/netlist/transmission_gate.spice", "netlist")
    folder = ROOT / "build" / "runs" / "test_sizing_ota_switches"
    shutil.rmtree(folder, ignore_errors=True)
    return ota.measure_switches(corners, folder)


@pytest.fixture(scope="module")
def chosen(tables, corners, switch):
    return ota.choose_tail(tables, corners, switch)


# settling equation

def test_settling_against_an_exponential():
    tau = 1.3e-9
    result = settle(1.2, 0.0, 1e12, [-1 / tau], 1e-3)
    assert result.slewing == 0 and result.recovery == 0
    assert result.total == pytest.approx(tau * math.log(1e3), rel=1e-12)


def test_settling_with_slewing_by_hand():
    # 0.6 of 1.2 V left after charge sharing, slewing at 150 V/us down to 150 V/us times 1 ns
    tau = 1e-9
    result = settle(1.2, 0.5, 150e6, [-1 / tau], 1e-3, recovery=0.5e-9)
    assert result.shared == pytest.approx(0.6)
    assert result.knee == pytest.approx(0.15)
    assert result.slewing == pytest.approx(0.45 / 150e6)
    assert result.linear == pytest.approx(tau * math.log(0.15 / 1.2e-3))
    assert result.total == pytest.approx(3e-9 + 0.5e-9 + tau * math.log(125))


def test_two_pole_error_by_hand():
    # a double pole at -p: the error of a step is (1 - p t) exp(-p t) ... with p negative
    pole = -2e9
    for t in (0.0, 0.3e-9, 1e-9, 3e-9):
        assert error([complex(pole), complex(pole)], t) == pytest.approx((1 - pole * t) * math.exp(pole * t),
                                                                         abs=1e-9)


def test_two_pole_loop_by_hand():
    # With x the crossover over the second pole, the closed loop has a double pole where
    # 16 x^2 (1 + x^2) = 1, a margin of 76.3 degrees, and the pole sits at the second pole's half.
    x = math.sqrt((math.sqrt(320) - 16) / 32)
    poles = closed_loop_poles(100e6, 90 - math.degrees(math.atan(x)))
    assert poles[0] == pytest.approx(poles[1], abs=1e-3 * abs(poles[0]))
    assert poles[0].real == pytest.approx(-2 * math.pi * 100e6 / (2 * x), rel=1e-9)
    # and a low margin rings: the error leaves the band again after it has first entered it
    ringing = closed_loop_poles(100e6, 45)
    first = next(t * 1e-12 for t in range(1, 100000) if abs(error(ringing, t * 1e-12)) < 1e-3)
    assert linear_time(ringing, 1e-3) > first


@pytest.mark.parametrize("arguments, words", [
    ((1.2, 1.0, 1e8, [-1e9], 1e-3), "charge-sharing fraction"),
    ((1.2, -0.01, 1e8, [-1e9], 1e-3), "charge-sharing fraction"),
    ((-1.2, 0.5, 1e8, [-1e9], 1e-3), "positive step"),
    ((1.2, 0.5, 0.0, [-1e9], 1e-3), "positive slew rate"),
    ((1.2, 0.5, 1e8, [1e9], 1e-3), "not stable"),
    ((1.2, 0.5, 1e8, [-1e9], float("nan")), "positive accuracy"),
])
def test_settling_refuses_bad_inputs(arguments, words):
    with pytest.raises(SizingError, match=words):
        settle(*arguments)


def test_settling_just_inside_its_limits():
    assert settle(1.2, 0.0, 1e8, [-1e9], 1e-3).total > 0
    assert settle(1.2, 0.999, 1e8, [-1e9], 1e-3).total > 0


@pytest.mark.parametrize("margin", [0, 90, -5, 95])
def test_two_pole_margin_outside_its_range(margin):
    with pytest.raises(SizingError, match="phase margin"):
        closed_loop_poles(100e6, margin)


# inputs of the sizing

@pytest.mark.parametrize("tail", [0.0, -1e-6, float("nan"), True])
def test_bad_tail_current(tables, corners, tail):
    with pytest.raises(SizingError, match="tail current"):
        ota.design(tail, tables, corners)


def test_small_tail_current_is_taken(tables, corners):
    assert ota.design(0.3e-3, tables, corners).tail == 0.3e-3


@pytest.mark.parametrize("model, length, passes", [
    (ota.NMOS, 0.449, False), (ota.NMOS, 0.45, True), (ota.PMOS, 0.399, False), (ota.PMOS, 0.40, True),
])
def test_length_limits(model, length, passes):
    if passes:
        assert ota.check_length(model, length) == length
    else:
        with pytest.raises(SizingError, match="below its minimum"):
            ota.check_length(model, length)


def test_unknown_device():
    with pytest.raises(SizingError, match="unknown device"):
        ota.check_length("nokit_nmos", 1.0)


def test_unknown_corner(tables, corners, switch, chosen):
    design = chosen[0]
    nowhere = replace(corners["tt"], name="nowhere")
    with pytest.raises(SizingError, match="no corner 'nowhere'"):
        ota.predict(design, tables, nowhere, switch["tt"])


def test_unknown_kit(tables, corners, switch):
    with pytest.raises(SizingError, match="unknown kit 'nokit'"):
        ota.evaluate(0.6e-3, tables, corners, switch, kit="nokit")


def test_fingers_on_the_generator_grid():
    for width in (0.15, 7.777, 10.0, 10.01, 114.48, 249.75):
        total, count = ota.fingers(width)
        finger = total / count
        assert finger <= ota.FINGER_MAX + 1e-9
        assert abs(finger / ota.GRID - round(finger / ota.GRID)) < 1e-6
        assert abs(total - width) <= count * ota.GRID


# the chosen design

def test_tail_is_the_smallest_that_settles(tables, corners, switch, chosen):
    design, _, settling = chosen
    assert settling["slow"].total <= ota.SETTLE_TARGET
    _, _, below = ota.evaluate(design.tail - ota.TAIL_RANGE[2], tables, corners, switch)
    assert below["slow"].total > ota.SETTLE_TARGET


def test_design_meets_the_plan_by_hand(chosen):
    design, figures, _ = chosen
    assert ota.broken_rules(figures) == []
    assert design.devices["top_a"].current == pytest.approx(ota.TOP_RATIO * design.tail)


@pytest.mark.parametrize("field, value, words", [
    ("phase_margin", 59.9, "phase margin 59.9"),
    ("booster_margin_p", 59.9, "PMOS booster margin"),
    ("booster_margin_n", 59.9, "NMOS booster margin"),
    ("gain", 10 ** (65.9 / 20), "dc gain 65.9"),
    ("swing", 2.39, "swing 2.39"),
    ("current", 2.501e-3, "current 2.501"),
    ("booster_gain_p", 10 ** (29.9 / 20), "less than 30 dB"),
])
def test_rules_just_past_their_limits(chosen, field, value, words):
    figures = dict(chosen[1])
    figures["slow"] = replace(figures["slow"], **{field: value})
    broken = ota.broken_rules(figures)
    assert len(broken) == 1 and broken[0].startswith("slow: ") and words in broken[0]


def test_booster_below_the_crossover_is_a_broken_rule(chosen):
    figures = dict(chosen[1])
    figures["fast"] = replace(figures["fast"], booster_ugf_n=figures["fast"].crossover * 0.99)
    assert ota.broken_rules(figures) == ["fast: a booster's unity-gain frequency is not above the loop's crossover"]


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "backward"])
def test_worst_corner_either_order(order):
    values = {"tt": 76.9, "slow": 74.8, "fast": 78.4}
    items = dict(list(values.items())[::order])
    assert ota.least(items) == ("slow", 74.8)
    assert ota.greatest(items) == ("fast", 78.4)


def test_worst_corner_of_nothing():
    with pytest.raises(SizingError, match="no corner"):
        ota.least({})


def test_fault_predictions(tables, corners, switch, chosen):
    faults = ota.fault_predictions(chosen[0], tables, corners, switch)
    assert faults["input_pair_w_halved_settling_ns"] > ota.SETTLE_TARGET * 1e9
    assert faults["ch_unit_dropped_mirror_dbc"] == pytest.approx(20 * math.log10(1 / 9 / 2))
    assert faults["input_pair_w_halved_residue"] < 1e-4


# schematic against the sizing

def test_schematic_agrees_with_the_sizing(chosen):
    assert schematic.differences(schematic.SCHEMATIC.read_text(), chosen[0]) == []


def test_schematic_write_is_idempotent(chosen):
    text = schematic.SCHEMATIC.read_text()
    assert schematic.write(text, chosen[0]) == text


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("name=in_a\nmodel=sg13_hv_nmos\nw=", "name=in_a\nmodel=sg13_hv_nmos\nw=1"), "in_a: w"),
    (lambda text: re.sub(r"(name=nc_b\n(?:.*\n)*?)ng=\d+", r"\1ng=1", text, count=1), "nc_b: ng"),
    (lambda text: text.replace("name=r_n1\n", "name=r_n9\n"), "r_n1: in the sizing"),
    (lambda text: re.sub(r"(name=tailc\n(?:.*\n)*?)l=0.60u", r"\1l=1.00u", text, count=1), "tailc: l"),
])
def test_schematic_disagreement_is_found(chosen, edit, words):
    changed = edit(schematic.SCHEMATIC.read_text())
    assert changed != schematic.SCHEMATIC.read_text()
    assert any(words in line for line in schematic.differences(changed, chosen[0]))


def test_schematic_with_a_device_drawn_twice(chosen):
    text = schematic.SCHEMATIC.read_text()
    block = re.search(r"^C \{sg13g2_pr/sg13_hv_nmos.sym\}[^\n]*\{name=in_a\n[^}]*\}\n", text, re.M)[0]
    with pytest.raises(SizingError, match="in_a is drawn twice"):
        schematic.differences(text + block, chosen[0])


def test_schematic_write_refuses_a_missing_device(chosen):
    text = schematic.SCHEMATIC.read_text().replace("name=r_n1\n", "name=r_n9\n")
    with pytest.raises(SizingError, match="r_n1 not drawn"):
        schematic.write(text, chosen[0])


# hand equations against the schematic in the ota_ac bench, at tt

BENCH_HEADER = [".lib {models}/cornerMOShv.lib mos_tt", ".lib {models}/cornerCAP.lib cap_typ",
                ".lib {models}/cornerRES.lib res_typ", ".option seed=1", ".temp 27", ".param vdd=3.3"]


def bench_run(folder, extra_control=""):
    """The ota_ac deck with the OTA's and the switch's schematic netlists, run as signoff runs it."""
    deck = built("build/bench/ota_ac.spice", "netlist").read_text()
    cells = (built("build/netlist/ota.spice", "netlist").read_text()
             + built("build/netlist/transmission_gate.spice", "netlist").read_text())
    body, inside = [], False
    for line in deck.splitlines()[1:]:
        words = line.lower().split()
        if words[:1] == [".subckt"]:
            inside = True
        elif not inside and words and not line.startswith("*") and words != [".end"]:
            body.append(line)
        if words[:1] == [".ends"]:
            inside = False
    if extra_control:
        body = [line if line.strip().lower() != ".endc" else extra_control + "\n.endc" for line in body]
    header = [line.format(models=MODELS) for line in BENCH_HEADER]
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("\n".join(["* run at tt", *header, ".include cells.spice", *body,
                                              ".end"]) + "\n")
    (folder / "cells.spice").write_text(cells)
    (folder / ".spiceinit").write_text((MODELS.parent / ".spiceinit").read_text() + "\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


def test_hand_equations_against_the_bench(run_dir, tables, corners, switch, chosen):
    design = chosen[0]
    log = bench_run(run_dir, "print @n.xota.xin_a.nsg13_hv_nmos[gm] @n.xota.xin_a.nsg13_hv_nmos[ids]")
    printed = {match[1]: float(match[2]) for match in re.finditer(r"^(\S+) = (\S+)$", log, re.M)}
    figures = ota_ac.bench_figures(run_dir)
    hand = ota.predict(design, tables, corners["tt"], switch["tt"])

    # the pair's gm at its own current, then the gain, the GBW and the supply current
    gm = printed["@n.xota.xin_a.nsg13_hv_nmos[gm]"]
    assert printed["@n.xota.xin_a.nsg13_hv_nmos[ids]"] == pytest.approx(design.tail / 2, rel=0.02)
    assert hand.gm_in == pytest.approx(gm, rel=0.05)
    assert abs(hand.gain_db - figures["dc_gain_db"]) <= 3
    assert hand.gbw / 1e6 == pytest.approx(figures["gbw_mhz"], rel=0.20)
    assert hand.current * 1e3 == pytest.approx(printed["idd_ma"], rel=0.05)


def test_input_pair_fingers_come_in_fours(chosen):
    assert chosen[0].devices["in_a"].ng % 4 == 0
    assert ota.fingers(30.01, multiple=4) == (pytest.approx(30.0, abs=0.05), 4)


CHARGE_DECK = """\
closed switch charged through a ramp, a second look at its capacitance
.lib {models}/cornerMOShv.lib mos_tt
.include {netlist}
.temp 27
.options reltol=1e-6 abstol=1e-15 chgtol=1e-20
vsupply vdd 0 dc 3.3
von on 0 dc 3.3
voff off 0 dc 0
xclosed a b on off vdd 0 transmission_gate
va a 0 pwl(0 1.45 1n 1.45 11n 1.55 20n 1.55)
.control
tran 10p 20n
let charge = integ(-i(va))
meas tran moved find charge at=20n
meas tran start find charge at=1n
let c_tran = (moved - start) / 0.1
print c_tran
.endc
.end
"""


def test_switch_capacitance_against_a_charge_run(run_dir, corners, switch):
    # the closed gate's capacitance at a, from the charge a ramp of 0.1 V puts on it
    netlist = built("build/netlist/transmission_gate.spice", "netlist")
    values = run_deck(CHARGE_DECK.format(models=MODELS, netlist=netlist), run_dir, ("c_tran",))
    assert values["c_tran"] == pytest.approx(switch["tt"].c_on, rel=0.05)


def test_switch_figures_need_the_netlist(tmp_path, corners):
    from leamatch.sizing import switches
    with pytest.raises(SizingError, match="no netlist of the switch"):
        switches.measure(tmp_path / "absent.spice", tmp_path / "runs", corners["tt"], 1.5)


def test_no_tail_current_settles(tables, corners, switch):
    with pytest.raises(SizingError, match="no tail current from 0.3 to 0.3 mA"):
        ota.choose_tail(tables, corners, switch, start=0.3e-3, stop=0.3e-3)


@pytest.mark.parametrize("ratio, expected", [(1.0, 0.0), (1.5, 0.0)])
def test_linear_time_inside_the_band_at_once(ratio, expected):
    assert linear_time([complex(-1e9)], ratio) == expected


@pytest.mark.parametrize("ratio", [0.0, -1e-3])
def test_linear_time_needs_a_band(ratio):
    with pytest.raises(SizingError, match="band must be positive"):
        linear_time([complex(-1e9)], ratio)


def test_threshold_shift_against_the_gate_voltage_at_one_current(run_dir, tables, corners):
    # second look: with the source 0.3 V above the body, the gate must rise by about the threshold's
    # shift to keep the same current in moderate inversion
    slow = corners["slow"]
    shift = tables.threshold_shift(ota.NMOS, slow, 0.6, 0.3)
    deck = f"""\
NMOS gate voltage at 20 uA with its source on and 0.3 V above its body
.lib {MODELS}/cornerMOShv.lib mos_ss
.temp 125
xm drain gate source 0 sg13_hv_nmos w=10u l=0.6u ng=1
vsource source 0 dc 0
vdrain drain source dc 0.8
vgate gate source dc 0
.control
dc vgate 0.5 1.2 0.0005
meas dc vgs_zero when i(vdrain)=-20e-6
alter vsource dc = 0.3
dc vgate 0.5 1.2 0.0005
meas dc vgs_raised when i(vdrain)=-20e-6
.endc
.end
"""
    values = run_deck(deck, run_dir, ("vgs_zero", "vgs_raised"))
    assert 0.05 < shift < 0.12
    assert values["vgs_raised"] - values["vgs_zero"] == pytest.approx(shift, rel=0.25)
