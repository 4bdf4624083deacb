import math
import tomllib
from pathlib import Path

import pytest

from leamatch.measure import switch
from leamatch.measure.switch import (LIMITS, LOAD, LOW, SwitchError, check_ron, logical_lines, is_dummy,
                                     measure_charge, measure_ron, read_corners, read_sweep, without_dummies,
                                     worst)
from leamatch.ngspice import NgspiceError, run_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build"

EPSILON_0 = 8.8541878128e-12
EPSILON_SI = 11.7 * EPSILON_0
CHARGE = 1.602176634e-19
BOLTZMANN = 1.380649e-23
INTRINSIC = 1.45e16


def built(folder, target):
    path = BUILD / folder / "transmission_gate.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing, `make {target}` builds it")
    return path


@pytest.fixture(scope="module")
def typical():
    return read_corners()["tt"]


def test_corners_from_limits():
    written = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    for name, corner in read_corners().items():
        assert (corner.process, corner.vdd, corner.temp) == (written[name]["process"], written[name]["vdd"],
                                                             written[name]["temp"])
        assert corner.library == f"mos_{written[name]['process']}"


@pytest.mark.parametrize("case, words", [
    ("switch_limits_absent.toml", "no such limits file"),
    ("switch_limits_no_slow.toml", r"no \[\[corner\]\] named slow"),
    ("switch_limits_garbled.toml", "switch_limits_garbled.toml"),
])
def test_bad_limits_fail(case, words):
    with pytest.raises(SwitchError, match=words):
        read_corners(CASES / case)


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_worst_either_order(order):
    voltages = [0.3, 1.2, 2.2, 2.7]
    resistances = [96.0, 141.0, 166.0, 129.0]
    assert worst(voltages[::order], resistances[::order]) == (166.0, 2.2)


def test_worst_of_no_points_fails():
    with pytest.raises(SwitchError, match="one or more points"):
        worst([], [])


def test_limit_passes_just_below():
    assert check_ron(199.9) == 199.9


@pytest.mark.parametrize("resistance, words", [(200.1, "200.1 ohm is above 200 ohm"),
                                               (math.nan, "not a finite figure")])
def test_limit_fails_above(resistance, words):
    with pytest.raises(SwitchError, match=words):
        check_ron(resistance)


@pytest.mark.parametrize("case, error, words", [
    ("switch_absent.spice", SwitchError, "no such netlist"),
    ("array_caps_pair.spice", SwitchError, "no .subckt transmission_gate"),
    ("switch_garbled.spice", NgspiceError, "sg13_hv_pm@s"),
])
def test_bad_netlist_fails(case, error, words, run_dir, typical):
    with pytest.raises(error, match=words):
        measure_ron(CASES / case, run_dir, typical)
    with pytest.raises(error, match=words):
        measure_charge(CASES / case, run_dir / "charge", typical)


@pytest.mark.parametrize("case, words", [("switch_sweep_absent.txt", "wrote no sweep"),
                                         ("switch_sweep_garbled.txt", ":3: not 2 numbers")])
def test_bad_sweep_fails(case, words):
    with pytest.raises(SwitchError, match=words):
        read_sweep(CASES / case)


def test_command_says_why(run_dir, capsys):
    assert switch.main([str(CASES / "switch_absent.spice"), str(run_dir)]) == 1
    assert "no such netlist" in capsys.readouterr().err


# 150 ohm from a to b, so a factor of 2 in the current or the step shows
def test_known_ron(run_dir, typical):
    voltages, resistances = measure_ron(CASES / "switch_resistor.spice", run_dir, typical)
    assert voltages[0] == pytest.approx(0.3) and voltages[-1] == pytest.approx(2.7)
    assert resistances == pytest.approx([150.0] * len(resistances), rel=0.01)


# the switch opens as clk falls through 3.29 V, and from there on 10 fF pulls b down with clk
def test_known_charge(run_dir, typical):
    coupling = 10e-15
    expected = -LOAD * coupling * 3.29 / (LOAD + coupling)
    for charge in measure_charge(CASES / "switch_coupling.spice", run_dir, typical).values():
        assert charge == pytest.approx(expected, rel=0.01)


def test_without_dummies(run_dir):
    run_dir.mkdir(parents=True)
    copy = run_dir / "extracted_without_dummies.spice"
    assert without_dummies(CASES / "switch_extracted.spice", copy) == 4
    devices = [tokens for _, tokens in logical_lines(copy.read_text()) if tokens[:1] and tokens[0][0] == "x"]
    dummies = [tokens for tokens in devices if is_dummy(tokens)]
    assert len(devices) == 12 and len(dummies) == 4
    assert all(tokens[2] == tokens[4] for tokens in dummies)
    assert not any(tokens[2] == tokens[4] for tokens in devices if not is_dummy(tokens))
    with pytest.raises(SwitchError, match="no MOS with drain and source on b"):
        without_dummies(CASES / "switch_resistor.spice", run_dir / "resistor_without_dummies.spice")


def test_schematic_without_dummies(run_dir):
    run_dir.mkdir(parents=True)
    copy = run_dir / "schematic_without_dummies.spice"
    assert without_dummies(built("netlist", "netlist"), copy) == 2
    text = copy.read_text()
    assert "Xdummy_n b vss b vss" in text and "Xdummy_p b vdd b vdd" in text and "Xmain_n a clk b vss" in text


# the extracted form has the schematic's devices one finger each, so its DC figures are the schematic's
@pytest.mark.parametrize("limit, status", [(200.0, 0), (150.0, 1)])
def test_extracted_form(run_dir, typical, capsys, monkeypatch, limit, status):
    schematic = worst(*measure_ron(built("netlist", "netlist"), run_dir / "schematic", typical))[0]
    monkeypatch.setattr(switch, "RON_LIMIT", limit)
    assert switch.main([str(CASES / "switch_extracted.spice"), str(run_dir / "extracted")]) == status
    output = capsys.readouterr()
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    assert float(figures["ron_worst_tt_ohm"]) == pytest.approx(schematic, rel=0.01)
    assert len(figures) == 13
    assert ("above 150 ohm" in output.err) == bool(status)


# Operating point with a and b on the signal level and the clock at vdd, and the overlap charge that
# the dummies' gates couple onto b across the whole clock swing: clkb is swept from 0 to vdd with clk
# following it down, and cgsol plus cgdol of each dummy is integrated over its own gate swing.
OPERATING_POINT = """\
transmission gate operating point, written by tests/test_switch.py
.lib cornerMOShv.lib {library}
.include {netlist}
.temp {temp!r}
xgate signal signal clk clkb vdd 0 transmission_gate
vsupply vdd 0 dc {vdd!r}
vsignal signal 0 dc {level!r}
vclkb clkb 0 dc 0
eclk clk 0 vdd clkb 1
.control
save {dummy_n}[cgsol] {dummy_n}[cgdol] {dummy_p}[cgsol] {dummy_p}[cgdol]
dc vclkb 0 {vdd!r} 0.01
let charge_n = integ({dummy_n}[cgsol] + {dummy_n}[cgdol])
let charge_p = integ({dummy_p}[cgsol] + {dummy_p}[cgdol])
let overlap_n = charge_n[length(charge_n) - 1]
let overlap_p = charge_p[length(charge_p) - 1]
set numdgt=12
print overlap_n overlap_p
alter vclkb dc = 0
op
{parameters}
.endc
.end
"""

NMOS = ("vth", "weff", "leff", "mult", "lp_tox", "lp_epsrox", "lp_betn", "lp_mue", "lp_themu", "lp_feta",
        "lp_rs", "lp_rsg", "lp_neff")


def operating_point(netlist, run_dir, corner, level):
    main_n = "@n.xgate.xmain_n.nsg13_hv_nmos"
    parameters = [f"let {name} = {main_n}[{name}]\nprint {name}" for name in NMOS]
    parameters.append("let p_vth = @n.xgate.xmain_p.nsg13_hv_pmos[vth]\nprint p_vth")
    deck = OPERATING_POINT.format(library=corner.library, netlist=netlist, temp=corner.temp, vdd=corner.vdd,
                                  level=level, dummy_n="@n.xgate.xdummy_n.nsg13_hv_nmos",
                                  dummy_p="@n.xgate.xdummy_p.nsg13_hv_pmos", parameters="\n".join(parameters))
    return run_deck(deck, run_dir, NMOS + ("p_vth", "overlap_n", "overlap_p"))


def channel_charge(point, corner, level):
    """Inversion charge of the main NMOS with its gate at vdd and its channel at level, Weff Leff Cox (Vgs - Vt)."""
    cox = EPSILON_0 * point["lp_epsrox"] / point["lp_tox"]
    return point["mult"] * point["weff"] * point["leff"] * cox * (corner.vdd - level - point["vth"])


# At 0.3 V the PMOS has 0.3 V of gate drive and is off, so the NMOS alone sets Ron. Its channel
# is BETN Cox Vgt with BETN (mobility times Weff/Leff) reduced by the model's vertical-field term
# (MUE Eeff)^THEMU, Eeff in MV/cm from the bulk charge and FETA/2 of the inversion charge, and in
# series the model's RS on both ends, lowered by RSG with gate drive. The kit's TR is 27 C, so at tt
# no parameter needs temperature scaling.
def test_ron_against_hand_calculation(run_dir, typical):
    netlist = built("netlist", "netlist")
    voltages, resistances = measure_ron(netlist, run_dir / "sweep", typical)
    point = operating_point(netlist, run_dir / "point", typical, LOW)
    assert voltages[0] == pytest.approx(LOW) and point["p_vth"] > LOW

    cox = EPSILON_0 * point["lp_epsrox"] / point["lp_tox"]
    overdrive = typical.vdd - LOW - point["vth"]
    body = math.sqrt(2 * CHARGE * EPSILON_SI * point["lp_neff"]) / cox
    surface = 2 * BOLTZMANN * (typical.temp + 273.15) / CHARGE * math.log(point["lp_neff"] / INTRINSIC)
    field = 1e-8 * cox / EPSILON_SI * (body * math.sqrt(surface + LOW) + point["lp_feta"] / 2 * overdrive)
    channel = (1 + (point["lp_mue"] * field) ** point["lp_themu"]) / (point["lp_betn"] * cox * overdrive)
    series = 2 * point["lp_rs"] / (1 + point["lp_rsg"] * overdrive)
    hand = (channel + series) / point["mult"]
    assert resistances[0] == pytest.approx(hand, rel=0.30)


# The dummies' share of the charge on b is the run with them less the run without. Their gates also
# couple onto b through both overlaps, the NMOS dummy's rising and the PMOS dummy's falling, and the
# operating-point sweep gives that part, which is taken off. At 0.3 V the PMOS dummy stays off, so
# what is left is the NMOS dummy's channel, which must be half of the main NMOS's.
def test_dummy_channel_charge(run_dir, typical):
    netlist = built("netlist", "netlist")
    run_dir.mkdir(parents=True)
    bare = run_dir / "without_dummies.spice"
    without_dummies(netlist, bare)
    with_dummies = measure_charge(netlist, run_dir / "with", typical, levels=(LOW,))[LOW]
    no_dummies = measure_charge(bare, run_dir / "without", typical, levels=(LOW,))[LOW]
    point = operating_point(netlist, run_dir / "point", typical, LOW)

    channel = with_dummies - no_dummies - (point["overlap_n"] - point["overlap_p"])
    assert channel == pytest.approx(channel_charge(point, typical, LOW) / 2, rel=0.25)


@pytest.mark.parametrize("folder, target", [("netlist", "netlist"), ("extracted", "extracted")])
def test_typical_ron(run_dir, typical, folder, target):
    resistance, _ = worst(*measure_ron(built(folder, target), run_dir, typical))
    check_ron(resistance)
