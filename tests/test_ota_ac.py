import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from leamatch.measure import ota_ac
from leamatch.measure.ota_ac import (BOOSTERS, CM_VOLTAGE, DM_CURRENT, DM_VOLTAGE, OPERATING_VALUES, OtaAcError,
                                     bench_figures, booster_figures, break_nets, compare_operating_points,
                                     loop_gain, phase_margin, read_sweep, read_values)
from leamatch.ngspice import run_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build"
MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "ngspice", "models")

# the bench's ac dec 40 1 10g
FREQUENCY = 10 ** (np.arange(401) / 40)


def s_of(frequency):
    return 2j * math.pi * frequency


def one_pole(gain, pole, frequency=FREQUENCY):
    return gain / (1 + 1j * frequency / pole)


def two_pole(gain, first, second, frequency=FREQUENCY):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def write_sweep(path, frequency, vectors):
    header = "frequency " + " ".join(f"{name} {name}" for name in vectors)
    rows = [header]
    for index, value in enumerate(frequency):
        numbers = [f"{value:.15e}"]
        for data in vectors.values():
            numbers += [f"{data[index].real:.15e}", f"{data[index].imag:.15e}"]
        rows.append(" ".join(numbers))
    Path(path).write_text("\n".join(rows) + "\n")


def write_bench(folder, gain, loop, acd=0.0, frequency=FREQUENCY, loading=1e-10):
    """The three sweep files of a bench whose OTA has differential gain `gain` and common-to-differential
    gain `acd`, in a loop of gain `loop` whose return side has Zs / Zl = s * loading."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ones = np.ones_like(frequency, dtype=complex)

    # hand model: forward gain A' with input impedance Zl, source impedance Zs, T = A' Zl / (Zl + Zs)
    ratio = s_of(frequency) * loading
    forward = loop * (1 + ratio)
    tv = forward + ratio
    ti = (1 + forward) / ratio

    vc1 = 0.2 * np.exp(0.5j) * ones if np.any(acd) else 0 * ones
    vo1 = gain * ones + acd * vc1
    write_sweep(folder / DM_VOLTAGE, frequency, {"vf": ones, "vr": -tv, "vo": vo1, "vc": vc1})
    injected = 0.5 * ones
    write_sweep(folder / DM_CURRENT, frequency, {"iz": injected, "iff": injected / (1 + ti)})
    vf3 = 0.3 * np.exp(0.3j) * ones
    write_sweep(folder / CM_VOLTAGE, frequency, {"vf": vf3, "vc": ones, "vo": gain * vf3 + acd * ones})
    return folder


def crossing(gain, first, second):
    """Unity-gain frequency of gain / ((1 + s/first)(1 + s/second)) in Hz, from its quadratic in f^2."""
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    return math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))


def analytic_margin(gain, first, second):
    frequency = crossing(gain, first, second)
    return 180 - math.degrees(math.atan(frequency / first) + math.atan(frequency / second)), frequency


def second_pole_for(margin, gain, first):
    return brentq(lambda second: analytic_margin(gain, first, second)[0] - margin, first * 10, first * gain * 100)


# gain and bandwidth

def test_one_pole_gain_and_bandwidth(tmp_path):
    gain = one_pole(1e5, 2e3)
    figures = bench_figures(write_bench(tmp_path, gain, gain * 0.7))
    assert figures["dc_gain_db"] == pytest.approx(100, rel=0.005)
    assert figures["gbw_mhz"] * 1e6 == pytest.approx(2e3 * math.sqrt(1e10 - 1), rel=0.005)


@pytest.mark.parametrize("factor", [1.001, 0.999], ids=["above", "below"])
def test_bandwidth_either_side_of_a_sweep_point(tmp_path, factor):
    point = FREQUENCY[np.argmin(abs(FREQUENCY - 2e8))]
    bandwidth = point * factor
    gain = one_pole(1e5, bandwidth / math.sqrt(1e10 - 1))
    figures = bench_figures(write_bench(tmp_path, gain, gain * 0.7))
    assert figures["gbw_mhz"] * 1e6 == pytest.approx(bandwidth, rel=0.005)


def pole_for_flatness(drop_db):
    """The pole that lowers |A| by drop_db between 1 Hz and 10 Hz."""
    ratio = 10 ** (drop_db / 10)
    return 1 / math.sqrt((ratio - 1) / (100 - ratio))


def test_flat_start_passes(tmp_path):
    gain = one_pole(1e5, pole_for_flatness(0.099))
    figures = bench_figures(write_bench(tmp_path, gain, gain))
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(abs(gain[0])), abs=1e-9)


def test_start_above_the_pole_fails(tmp_path):
    gain = one_pole(1e5, pole_for_flatness(0.101))
    with pytest.raises(OtaAcError, match=r"changes by 0\.101 dB over the first decade"):
        bench_figures(write_bench(tmp_path, gain, gain))


def test_bandwidth_takes_the_first_fall():
    gain = one_pole(1e5, 2e3) * (1 + 30 * np.exp(-(np.log(FREQUENCY / 3e9) / 0.2) ** 2))
    assert np.abs(gain[FREQUENCY > 1e9]).max() > 1
    first = ota_ac.unity_gain_frequency(FREQUENCY, gain)
    assert first == pytest.approx(2e8, rel=0.005)


def test_inverted_gain_fails():
    with pytest.raises(OtaAcError, match="does not follow"):
        ota_ac.dc_gain_db(FREQUENCY, -one_pole(1e5, 2e3))


# loop gain and margin

@pytest.mark.parametrize("amplifier, input_impedance, source_impedance", [
    (1e4, 1e9, 1e3),
    (50 * np.exp(-1.2j), 2e3 - 5e3j, 700 + 40j),
    (3 + 0.5j, 1e3, 1e3),
])
def test_double_injection_formula(amplifier, input_impedance, source_impedance):
    # Voltage injection: the current vf / Zl leaves the return side through Zs, so
    # vr = -A vf - Zs vf / Zl and Tv = A + Zs / Zl. Current injection at the joined node v: iff = v / Zl
    # and the return side takes (v + A v) / Zs, so Ti = (1 + A) Zl / Zs.
    tv = amplifier + source_impedance / input_impedance
    ti = (1 + amplifier) * input_impedance / source_impedance
    assert (tv * ti - 1) / (tv + ti + 2) == pytest.approx(amplifier * input_impedance
                                                          / (input_impedance + source_impedance))
    loop = loop_gain(1.0, -tv, 1 + ti, 1.0)
    assert loop == pytest.approx(amplifier * input_impedance / (input_impedance + source_impedance))


def test_forward_side_without_current_gives_tv():
    assert loop_gain(1.0, -25.0 + 3j, 0.5, 0.0) == pytest.approx(25.0 - 3j)


@pytest.mark.parametrize("margin", [45, 70])
def test_two_pole_margin(tmp_path, margin):
    first = 1e4
    second = second_pole_for(margin, 1e4, first)
    expected, frequency = analytic_margin(1e4, first, second)
    loop = two_pole(1e4, first, second)
    figures = bench_figures(write_bench(tmp_path, one_pole(1e5, 2e3), loop, loading=1e-9))
    assert figures["phase_margin_deg"] == pytest.approx(expected, abs=0.5)
    assert figures["loop_crossover_mhz"] * 1e6 == pytest.approx(frequency, rel=0.005)


def two_crossings(first_phase, second_phase):
    """|T| falls through 1 at 1 MHz, rises again near 5.5 MHz and falls again at 100 MHz, with the phase
    held at first_phase around the first fall and at second_phase around the second."""
    level = np.interp(np.log10(FREQUENCY), [0, 6, np.log10(3e6), 7, 8, 10], [120, 0, -10, 10, 0, -40])
    phase = np.interp(np.log10(FREQUENCY), [0, 3, 6.5, 7, 9], [0, first_phase, first_phase, second_phase,
                                                                  second_phase])
    return 10 ** (level / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first_phase, second_phase", [(-130, -110), (-110, -130)], ids=["least first",
                                                                                         "least last"])
def test_least_margin_of_two_crossings(tmp_path, first_phase, second_phase):
    figures = bench_figures(write_bench(tmp_path, one_pole(1e5, 2e3), two_crossings(first_phase, second_phase)))
    assert figures["phase_margin_deg"] == pytest.approx(50, abs=1e-6)
    assert figures["loop_crossover_mhz"] == pytest.approx(100, rel=1e-6)


def test_loop_that_leaks_at_the_lowest_frequencies(tmp_path):
    first, second, leak = 1e4, 3e8, 3.0
    high_pass = (1j * FREQUENCY / leak) / (1 + 1j * FREQUENCY / leak)
    loop = two_pole(1e4, first, second) * high_pass
    frequency = brentq(lambda f: abs(1e4 * (1j * f / leak) / (1 + 1j * f / leak)
                                     / ((1 + 1j * f / first) * (1 + 1j * f / second))) - 1, 1e7, 1e10)
    expected = 180 + math.degrees(math.atan(leak / frequency) - math.atan(frequency / first)
                                  - math.atan(frequency / second))
    figures = bench_figures(write_bench(tmp_path, one_pole(1e5, 2e3), loop))
    assert np.degrees(np.angle(loop[0])) > 70
    assert figures["phase_margin_deg"] == pytest.approx(expected, abs=0.5)
    assert figures["loop_crossover_mhz"] * 1e6 == pytest.approx(frequency, rel=0.005)


def test_loop_starting_below_one_fails():
    with pytest.raises(OtaAcError, match="starts below 1"):
        phase_margin(FREQUENCY, two_pole(0.9, 1e4, 1e8), "synthetic")


def test_loop_that_never_falls_fails():
    with pytest.raises(OtaAcError, match="never falls through 1"):
        phase_margin(FREQUENCY, two_pole(1e12, 1e4, 1e20), "synthetic")


@pytest.mark.parametrize("turn, passes", [(44, True), (46, False)])
def test_phase_where_the_loop_peaks(turn, passes):
    loop = two_pole(1e4, 1e4, 1e8) * np.exp(1j * np.radians(turn))
    if passes:
        phase_margin(FREQUENCY, loop, "synthetic")
    else:
        with pytest.raises(OtaAcError, match=r"where \|T\| peaks"):
            phase_margin(FREQUENCY, loop, "synthetic")


@pytest.mark.parametrize("turn, passes", [(-44, True), (-46, False)])
def test_phase_of_the_gain_at_the_start(turn, passes):
    gain = one_pole(1e5, 2e3) * np.exp(1j * np.radians(turn))
    if passes:
        ota_ac.dc_gain_db(FREQUENCY, gain)
    else:
        with pytest.raises(OtaAcError, match="does not follow"):
            ota_ac.dc_gain_db(FREQUENCY, gain)


def test_positive_feedback_fails():
    with pytest.raises(OtaAcError, match="not near 0"):
        phase_margin(FREQUENCY, -two_pole(1e4, 1e4, 1e8), "synthetic")


SMALL_LOOP = """\
small loop in the bench's file format
rl x 0 {load}
e1 n1 0 0 x {gain}
r1 n1 n2 1k
c1 n2 0 {first_capacitance}
e2 n3 0 n2 0 1
r2 n3 y {source}
c2 y 0 {second_capacitance}
vinj x y dc 0 ac 0
iinj 0 y dc 0 ac 0
.control
set numdgt=12
set wr_singlescale
set wr_vecnames
alter @vinj[acmag] = 1
ac dec 40 1 10g
let vf = v(x)
let vr = v(y)
let vo = v(n3)
let vc = 0 * v(x)
wrdata {dm_voltage} vf vr vo vc
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1 10g
let iz = 0 * v(y) + @iinj[acreal] + j(1) * @iinj[acimag]
let iff = -i(vinj)
wrdata {dm_current} iz iff
.endc
.end
"""


def test_margin_of_a_simulated_loop(run_dir):
    # The return side is e2 behind r2 with c2 to ground, and the forward side is rl, so
    # T = gain rl / (rl + r2) / ((1 + s r1 c1)(1 + s c2 r2 rl / (rl + r2))).
    load, source, gain = 10e3, 1e3, 1100.0
    first, second = 1e5, 1.5e8
    deck = SMALL_LOOP.format(load=load, gain=gain, source=source,
                             first_capacitance=1 / (2 * math.pi * 1e3 * first),
                             second_capacitance=(load + source) / (2 * math.pi * load * source * second),
                             dm_voltage=DM_VOLTAGE, dm_current=DM_CURRENT)
    run_deck(deck, run_dir)
    frequency, voltages = read_sweep(run_dir / DM_VOLTAGE, ("vf", "vr", "vo", "vc"))
    _, currents = read_sweep(run_dir / DM_CURRENT, ("iz", "iff"))
    loop = loop_gain(voltages["vf"], voltages["vr"], currents["iz"], currents["iff"])
    margin, crossover = phase_margin(frequency, loop, "small loop")
    expected, expected_crossover = analytic_margin(gain * load / (load + source), first, second)
    assert 50 < expected < 70
    assert margin == pytest.approx(expected, abs=0.5)
    assert crossover == pytest.approx(expected_crossover, rel=0.005)


# CMRR

def test_known_common_to_differential_gain(tmp_path):
    gain = one_pole(1e5, 2e3)
    at = 1e5 / abs(1 + 1j * 10.7e6 / 2e3)
    acd = at / 1e3 * np.exp(0.7j)
    figures = bench_figures(write_bench(tmp_path, gain, gain * 0.7, acd=acd))
    assert figures["cmrr_db"] == pytest.approx(60, abs=0.01)


def test_symmetric_bench_reads_the_floor(tmp_path):
    gain = one_pole(1e5, 2e3)
    assert bench_figures(write_bench(tmp_path, gain, gain * 0.7))["cmrr_db"] == 200


@pytest.mark.parametrize("decibels, reading", [(190, 190), (210, 200)])
def test_cmrr_either_side_of_the_floor(tmp_path, decibels, reading):
    gain = one_pole(1e5, 2e3)
    acd = abs(gain) * 10 ** (-decibels / 20)
    figures = bench_figures(write_bench(tmp_path, gain, gain * 0.7, acd=acd))
    assert figures["cmrr_db"] == pytest.approx(reading, abs=0.01)


# sweep files

def garble(folder, name, change):
    path = Path(folder) / name
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


def drop_vector(lines):
    return [" ".join(line.split()[:-2]) for line in lines]


@pytest.mark.parametrize("name, change, words", [
    (DM_CURRENT, None, "ngspice wrote no sweep"),
    (DM_VOLTAGE, lambda lines: ["frequency vf vf vr vr vo vo"] + lines[1:], "expected columns"),
    (CM_VOLTAGE, lambda lines: lines[:5] + [" ".join(lines[5].split()[:-1])] + lines[6:], "not 7 numbers"),
    (DM_VOLTAGE, lambda lines: lines[:3] + [lines[3].replace(lines[3].split()[2], "garbage")] + lines[4:],
     "not 9 numbers"),
    (DM_CURRENT, lambda lines: lines[:9] + [lines[9].replace(lines[9].split()[3], "nan")] + lines[10:],
     "not a finite figure"),
    (CM_VOLTAGE, drop_vector, "expected columns"),
], ids=["missing file", "garbled header", "short row", "not a number", "nan", "missing vector"])
def test_bad_sweep_fails(tmp_path, capsys, name, change, words):
    gain = one_pole(1e5, 2e3)
    folder = write_bench(tmp_path, gain, gain * 0.7)
    if change is None:
        (folder / name).unlink()
    else:
        garble(folder, name, change)
    assert ota_ac.main([str(folder)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert name in error and words in error


def test_runs_of_other_sweeps_fail(tmp_path):
    gain = one_pole(1e5, 2e3)
    folder = write_bench(tmp_path, gain, gain * 0.7)
    shorter = FREQUENCY[:-1]
    write_sweep(folder / DM_CURRENT, shorter, {"iz": np.ones_like(shorter), "iff": np.ones_like(shorter)})
    with pytest.raises(OtaAcError, match="not the same frequencies"):
        bench_figures(folder)


def test_no_run_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ota_ac.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


OPERATING_TEXT = "\n".join(f"{name} = {value:.12e}" for name, value in
                            zip(OPERATING_VALUES, (1.72, 1.5, 1.5, 1.49, 1.49, 0.8, 0.8))) + "\n"


@pytest.mark.parametrize("text, words", [
    (None, "no such file"),
    (OPERATING_TEXT.replace("op_cmc", "op_other"), "no op_cmc"),
    (OPERATING_TEXT.replace("op_cmc = 8.000000000000e-01", "op_cmc = nan"), "not a name and a finite number"),
    (OPERATING_TEXT + "op_vbn = 0.8\n", "given twice"),
    (OPERATING_TEXT + "vbn 0.8\n", "not a name and a finite number"),
], ids=["missing", "missing name", "nan", "twice", "garbled"])
def test_bad_operating_point_fails(tmp_path, text, words):
    path = tmp_path / "ota_ac_op.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(OtaAcError, match=words):
        read_values(path, OPERATING_VALUES)


@pytest.mark.parametrize("relative, passes", [(0.9e-6, True), (1.1e-6, False)])
def test_operating_point_tolerance(relative, passes):
    bench = dict.fromkeys(OPERATING_VALUES, 1.5)
    for name in OPERATING_VALUES:
        for sign in (1, -1):
            copy = dict(bench, **{name: 1.5 * (1 + sign * relative)})
            if passes:
                compare_operating_points(bench, copy, "bench", "copy")
                compare_operating_points(copy, bench, "bench", "copy")
            else:
                with pytest.raises(OtaAcError, match=f"{name} = .* do not share one operating point"):
                    compare_operating_points(bench, copy, "bench", "copy")


# net break

@pytest.mark.parametrize("case, moved", [
    ("ota_ac_break_schematic.spice", {"XMcp_a": "gpa", "XMcp_b": "gpb", "XMcn_a": "gna", "XMcn_b": "gnb"}),
    ("ota_ac_break_extracted.spice", {"X0": "gpa", "X1": "gpa", "X2": "gpb", "X3": "gna", "X4": "gnb"}),
], ids=["schematic", "extracted"])
def test_break_moves_gates_only(case, moved):
    text = (CASES / case).read_text()
    broken, counts = break_nets(text, BOOSTERS)
    assert counts == {net: list(moved.values()).count(net) for net in BOOSTERS}

    lines, broken_lines = text.splitlines(), broken.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt ota "))
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    changed = [(old, new) for old, new in zip(lines[:end], broken_lines[:end]) if old != new]
    assert {old.split()[0]: old.split()[2] for old, _ in changed} == moved
    for old, new in changed:
        words = old.split()
        words[2] += "_brk"
        assert new.split() == words

    injections = broken_lines[end:end + 8]
    for net in BOOSTERS:
        assert f"vinj_{net} {net}_brk {net} dc 0 ac 0" in injections
        assert f"iinj_{net} 0 {net} dc 0 ac 0" in injections
    assert broken_lines[end + 8:] == lines[end:]


def test_a_net_without_gates_fails():
    with pytest.raises(OtaAcError, match=r"no MOS gate is on vbn in \.subckt ota"):
        break_nets((CASES / "ota_ac_break_extracted.spice").read_text(), ["gpa", "vbn"])


def test_a_gate_only_in_another_subckt_fails():
    text = (CASES / "ota_ac_break_schematic.spice").read_text()
    text = text.replace("XMcp_a fold_a gpa", "XMcp_a fold_a bias_pa")
    with pytest.raises(OtaAcError, match="no MOS gate is on gpa"):
        break_nets(text, BOOSTERS)


def test_missing_subckt_fails():
    text = (CASES / "ota_ac_break_schematic.spice").read_text().replace(".subckt ota ", ".subckt ota_old ")
    with pytest.raises(OtaAcError, match=r"no \.subckt ota"):
        break_nets(text, BOOSTERS, "cells.spice")


def test_mos_line_without_bulk_fails():
    text = (CASES / "ota_ac_break_extracted.spice").read_text()
    text = text.replace("X5 gpa bias_pa vss vss", "X5 gpa bias_pa vss")
    with pytest.raises(OtaAcError, match="without drain, gate, source and bulk"):
        break_nets(text, BOOSTERS)


def test_missing_run_deck_fails(tmp_path):
    (tmp_path / "cells.spice").write_text((CASES / "ota_ac_break_schematic.spice").read_text())
    with pytest.raises(OtaAcError, match="run.sp: no such file"):
        booster_figures(tmp_path)


# end to end

def built(folder, name, target):
    path = BUILD / folder / name
    if not path.is_file():
        pytest.fail(f"{path} is missing, `make {target}` builds it")
    return path


def netlist_bench(tmp_path, stand_in=True):
    """The ota_ac deck, netlisted by the Makefile's rule from the project's schematic and symbols, with a
    stand-in schematic for the ota."""
    (tmp_path / "xschem").mkdir()
    for name in ("ota_ac.sch", "ota.sym", "transmission_gate.sym", "transmission_gate.sch"):
        shutil.copyfile(ROOT / "xschem" / name, tmp_path / "xschem" / name)
    if stand_in:
        shutil.copyfile(CASES / "ota_ac_stub_ota.sch", tmp_path / "xschem" / "ota.sch")
    result = subprocess.run(["make", "-s", "-C", str(tmp_path), "-f", str(ROOT / "Makefile"),
                             "build/bench/ota_ac.spice"], capture_output=True, text=True)
    return result, tmp_path / "build" / "bench" / "ota_ac.spice"


def test_bench_without_the_cell_schematic_fails(tmp_path):
    result, deck = netlist_bench(tmp_path, stand_in=False)
    assert result.returncode != 0
    assert f"no schematic {tmp_path}/xschem/ota.sch" in result.stdout
    assert not deck.exists()


def signoff_run(deck, cells, folder):
    """The deck as signoff runs it: its title, comments, .end and own cells dropped, the models, corner
    and cells ahead, in a run folder with the kit's start-up file."""
    body, inside = [], False
    for line in deck.splitlines()[1:]:
        words = line.lower().split()
        if words[:1] == [".subckt"] and words[1] in ("ota", "transmission_gate"):
            inside = True
        elif not inside and words and not line.startswith("*") and words != [".end"]:
            body.append(line)
        if words[:1] == [".ends"]:
            inside = False
    header = [f".lib {MODELS}/cornerMOShv.lib mos_tt", f".lib {MODELS}/cornerCAP.lib cap_typ", ".option seed=1",
              ".temp 27", ".param vdd=3.3"]
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("\n".join(["* run at tt", *header, ".include cells.spice", *body,
                                              ".param vdd=3.3", ".end"]) + "\n")
    (folder / "cells.spice").write_text(cells)
    kit = (MODELS.parent / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(kit + "\nset num_threads=1\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                            text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    return result.stdout


def test_bench_with_a_behavioural_ota(tmp_path, run_dir, capsys):
    gate = built("netlist", "transmission_gate.spice", "netlist")
    result, path = netlist_bench(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    deck = path.read_text()
    assert deck.count("transmission_gate\n") == 24
    cells = (CASES / "ota_ac_behavioural.spice").read_text() + gate.read_text()
    log = signoff_run(deck, cells, run_dir)

    # 1.5 mA drawn by the cell, 50 uA in each of the four followers and 20 uA of bias
    idd = [float(line.split("=")[1]) for line in log.splitlines() if line.startswith("idd_ma =")]
    assert idd == [pytest.approx(1.72, rel=1e-4)]

    assert ota_ac.main([str(run_dir)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    figures = {name: float(value) for name, value in printed.items()}
    assert figures["dc_gain_db"] == pytest.approx(100, abs=0.5)
    assert figures["cmrr_db"] == 200
    assert 40 < figures["phase_margin_deg"] < 90
    boosters = {f"booster_{name}_{figure}" for name in BOOSTERS.values() for figure in ("pm_deg", "ugf_mhz")}
    assert set(figures) == {"dc_gain_db", "gbw_mhz", "phase_margin_deg", "loop_crossover_mhz", "cmrr_db", *boosters}

    # second poles at 800, 1200, 1600 and 3200 MHz in the loops of gpa, gpb, gna and gnb
    margins = [figures[f"booster_{name}_pm_deg"] for name in ("pa", "pb", "na", "nb")]
    assert margins == sorted(margins) and margins[0] > 60 and margins[-1] < 90

    # a boosting loop with its second pole at 200 MHz has about 40 degrees, and voids the run
    slow_loop = (CASES / "ota_ac_behavioural.spice").read_text().replace("cpa_2 gpa vss 0.198944p",
                                                                         "cpa_2 gpa vss 0.795775p")
    (run_dir / "cells.spice").write_text(slow_loop + gate.read_text())
    assert ota_ac.main([str(run_dir)]) == 1
    assert "the boosting loop on gpa has" in capsys.readouterr().err

    # an operating point that is not the bench's fails
    path = run_dir / "ota_ac_op.txt"
    path.write_text(path.read_text().replace("op_outn = 1.5", "op_outn = 1.5001"))
    assert ota_ac.main([str(run_dir)]) == 1
    assert "do not share one operating point" in capsys.readouterr().err


@pytest.mark.parametrize("margin, passes", [(59.9, False), (60.0, True), (60.1, True), (float("nan"), False)])
def test_booster_margin_limit(margin, passes):
    if passes:
        assert ota_ac.check_booster_margin("gpa", margin, "case") == margin
    else:
        with pytest.raises(ota_ac.OtaAcError, match="boosting loop on gpa"):
            ota_ac.check_booster_margin("gpa", margin, "case")


NODES = """\
* Intermediate Transient Solution
* Circuit: * run at tt, 3.3 v, 27 c
* Recorded at simulation time: 0
.ic v(xota.fa) = 2.81877
.ic v(inp) = 1.49999
.ic v(vsupply#branch) = -0.00219
"""


def test_nodesets_from_the_bench(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(NODES)
    assert ota_ac.nodesets(path) == [".nodeset v(xota.fa)=2.81877", ".nodeset v(inp)=1.49999"]


@pytest.mark.parametrize("text, words", [
    (None, "no such file"),
    ("* only a comment\n", "no node voltage"),
    (NODES + ".ic v(outp) 1.5\n", "not a node voltage"),
    (NODES + ".ic v(outp) = one\n", "not a number"),
    (NODES + ".ic v(outp) = nan\n", "not a finite number"),
])
def test_nodesets_refuse_a_missing_or_garbled_file(tmp_path, text, words):
    path = tmp_path / "nodes.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ota_ac.OtaAcError, match=words):
        ota_ac.nodesets(path)
