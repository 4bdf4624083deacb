import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from leamatch.measure import ota_powerup
from leamatch.measure.ota_powerup import (CURRENT_BAND, LEAST_CURRENT, OPERATING_POINT, SUPPLY_TOLERANCE,
                                          VBTC_BAND, WAVES, WINDOW, PowerupError, bench_figures,
                                          start_time)
from leamatch.ngspice import run_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DECK = ROOT / "build" / "bench" / "ota_powerup.spice"

IDD, VBTC, RAMP = 2e-3, 1.1, 1e-6
TIME = np.linspace(0, 21e-6, 2101)          # 10 ns samples, a 20 us window after the ramp


def settle_at(entry, final, start, time=TIME):
    """A waveform at start until `entry`, then at final."""
    return np.where(time < entry, start, final)


# the reading on made-up waveforms

def test_the_later_entry_counts():
    idd = settle_at(3e-6, IDD, 0.0)
    vbtc = settle_at(5e-6, VBTC, 0.0)
    assert start_time(TIME, idd, vbtc, IDD, VBTC, RAMP) == pytest.approx(4e-6)


@pytest.mark.parametrize("current_entry, vbtc_entry", [(2e-6, 7e-6), (7e-6, 2e-6)])
def test_either_signal_can_be_the_later(current_entry, vbtc_entry):
    idd = settle_at(current_entry, IDD, 0.0)
    vbtc = settle_at(vbtc_entry, VBTC, 0.0)
    assert start_time(TIME, idd, vbtc, IDD, VBTC, RAMP) == pytest.approx(6e-6)


def test_a_signal_that_leaves_the_band_again_counts_from_its_return():
    idd = np.where((TIME < 2e-6) | ((TIME >= 4e-6) & (TIME < 8e-6)), 0.0, IDD)
    assert start_time(TIME, idd, np.full_like(TIME, VBTC), IDD, VBTC, RAMP) == pytest.approx(7e-6)


def test_entry_during_the_ramp_gives_zero():
    idd = settle_at(0.5e-6, IDD, 0.0)
    assert start_time(TIME, idd, np.full_like(TIME, VBTC), IDD, VBTC, RAMP) == 0.0


def test_never_outside_gives_zero():
    assert start_time(TIME, np.full_like(TIME, IDD), np.full_like(TIME, VBTC), IDD, VBTC, RAMP) == 0.0


def test_no_start_gives_the_window():
    idd = np.full_like(TIME, 1e-7)
    vbtc = np.full_like(TIME, 0.18)
    assert start_time(TIME, idd, vbtc, IDD, VBTC, RAMP) == pytest.approx(20e-6)


@pytest.mark.parametrize("offset, inside", [(0.999, True), (1.001, False)], ids=["inside", "outside"])
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_current_band_edge(offset, inside, sign):
    idd = settle_at(3e-6, IDD * (1 + sign * offset * CURRENT_BAND), 0.0)
    found = start_time(TIME, idd, np.full_like(TIME, VBTC), IDD, VBTC, RAMP)
    assert found == (pytest.approx(2e-6) if inside else pytest.approx(20e-6))


@pytest.mark.parametrize("offset, inside", [(0.999, True), (1.001, False)], ids=["inside", "outside"])
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_vbtc_band_edge(offset, inside, sign):
    vbtc = settle_at(3e-6, VBTC + sign * offset * VBTC_BAND, 0.0)
    found = start_time(TIME, np.full_like(TIME, IDD), vbtc, IDD, VBTC, RAMP)
    assert found == (pytest.approx(2e-6) if inside else pytest.approx(20e-6))


@pytest.mark.parametrize("current, passes", [(LEAST_CURRENT, True), (0.999 * LEAST_CURRENT, False),
                                             (float("nan"), False)])
def test_operating_point_must_be_the_working_one(current, passes):
    idd = np.full_like(TIME, current)
    vbtc = np.full_like(TIME, VBTC)
    if passes:
        assert start_time(TIME, idd, vbtc, current, VBTC, RAMP) == 0.0
    else:
        with pytest.raises(PowerupError, match="not the working one"):
            start_time(TIME, idd, vbtc, current, VBTC, RAMP)


@pytest.mark.parametrize("time, idd, words", [
    (TIME[::-1], np.full_like(TIME, IDD), "does not rise"),
    (np.where(TIME == TIME[5], np.nan, TIME), np.full_like(TIME, IDD), "does not rise"),
    (TIME, np.full(3, IDD), "not of one length"),
    (TIME[:1], np.full(1, IDD), "not of one length"),
])
def test_garbled_waveforms_fail(time, idd, words):
    with pytest.raises(PowerupError, match=words):
        start_time(time, idd, np.full_like(time, VBTC), IDD, VBTC, RAMP)


@pytest.mark.parametrize("ramp", [TIME[-1], 30e-6, -1e-9])
def test_a_ramp_outside_the_window_fails(ramp):
    with pytest.raises(PowerupError, match="not within the window"):
        start_time(TIME, np.full_like(TIME, IDD), np.full_like(TIME, VBTC), IDD, VBTC, ramp)


# the bench's files

def write_run(folder, supply=3.3, operating=None, columns="time idd vbtc vsup"):
    folder.mkdir(parents=True, exist_ok=True)
    values = {"idd_op": IDD, "vbtc_op": VBTC, "vdd_op": 3.3, "ibias_op": 0.85, "ramp_end": RAMP,
              "stop_end": TIME[-1]} | (operating or {})
    (folder / OPERATING_POINT).write_text("".join(f"{name} = {value:.12e}\n" for name, value in values.items()))
    ramp = np.minimum(TIME / RAMP, 1.0)
    rows = [columns] + [f"{t:.12e} {IDD * r:.12e} {VBTC * r:.12e} {(supply if t >= RAMP else 3.3 * r):.12e}"
                        for t, r in zip(TIME, ramp)]
    (folder / WAVES).write_text("\n".join(rows) + "\n")


def test_figures_of_a_run(tmp_path, capsys):
    write_run(tmp_path)
    assert ota_powerup.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert {name: float(value) for name, value in printed.items()} == {
        "t_bias_us": 0.0, "window_us": pytest.approx(20.0), "start_off_v": pytest.approx(0.25)}


@pytest.mark.parametrize("error, passes", [(0.999, True), (1.001, False)], ids=["inside", "outside"])
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_supply_must_hold_after_the_ramp(tmp_path, error, passes, sign):
    write_run(tmp_path, supply=3.3 + sign * error * SUPPLY_TOLERANCE)
    if passes:
        assert bench_figures(tmp_path)["t_bias_us"] == 0.0
    else:
        with pytest.raises(PowerupError, match="the supply is not at 3.3 V"):
            bench_figures(tmp_path)


@pytest.mark.parametrize("change, words", [
    (lambda folder: (folder / OPERATING_POINT).unlink(), "no such file"),
    (lambda folder: (folder / WAVES).unlink(), "ngspice wrote no sweep"),
    (lambda folder: (folder / OPERATING_POINT).write_text("idd_op = 2e-3\nvbtc_op = 1.1\nvdd_op = 3.3\n"),
     "no ibias_op, ramp_end, stop_end"),
    (lambda folder: (folder / OPERATING_POINT).write_text("idd_op = 2e-3\nidd_op = 2e-3\n"), "given twice"),
    (lambda folder: (folder / OPERATING_POINT).write_text("idd_op = nan\n"), "not a name and a finite number"),
    (lambda folder: (folder / WAVES).write_text("time idd vbtc vsup\n0 1 2\n"), "not 4 numbers"),
    (lambda folder: (folder / WAVES).write_text("time idd vbtc vsup\n"), "fewer than two samples"),
])
def test_missing_or_garbled_files_fail(tmp_path, capsys, change, words):
    write_run(tmp_path)
    change(tmp_path)
    assert ota_powerup.main([str(tmp_path)]) == 1
    assert words in capsys.readouterr().err


def test_a_transient_that_stops_short_fails(tmp_path):
    # a run that stops early reads as a short window, which would pass a bias that never starts
    write_run(tmp_path, operating={"stop_end": TIME[-1] + 10e-9})
    with pytest.raises(PowerupError, match="the transient stopped at"):
        bench_figures(tmp_path)


@pytest.mark.parametrize("ramp, passes", [(RAMP, True), (RAMP + 1e-9, False)], ids=["20us", "19.999us"])
def test_window_must_cover_twenty_microseconds(tmp_path, ramp, passes):
    write_run(tmp_path, operating={"ramp_end": ramp})
    if passes:
        assert bench_figures(tmp_path)["window_us"] == pytest.approx(WINDOW * 1e6)
    else:
        with pytest.raises(PowerupError, match="shorter than 20 us"):
            bench_figures(tmp_path)


def test_wrong_columns_fail(tmp_path):
    write_run(tmp_path, columns="time idd vsup vbtc")
    with pytest.raises(PowerupError, match="expected columns"):
        bench_figures(tmp_path)


def test_no_run_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ota_powerup.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# the bench itself, with a stand-in of resistors and capacitors against the hand calculation

def stand_in_deck(decay_tau, vbtc_tau):
    """The built bench deck with its ota replaced by the stand-in, at 3.3 V and the 10 ns ramp."""
    if not DECK.is_file():
        pytest.fail(f"{DECK} is missing, `make netlist` builds it")
    lines, inside = [], False
    for line in DECK.read_text().splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "ota"]:
            inside = True
        elif not inside and words != [".end"]:
            lines.append(line)
        if words[:1] == [".ends"]:
            inside = False
    lines += [(CASES / "ota_powerup_stub.spice").read_text(),
              f".param vdd=3.3 ramp=10n c_decay={decay_tau / 3.3e3:.6e} c_vbtc={vbtc_tau / 1e6:.6e}", ".end"]
    return "\n".join(lines) + "\n"


def after_ramp(tau, level, ramp=10e-9):
    """Seconds after a linear ramp of `ramp` at which an RC response of time constant tau to it has
    fallen to `level` of its step."""
    # after the ramp the remaining part is (tau / ramp) (exp(ramp / tau) - 1) exp(-t / tau)
    return tau * math.log(tau / ramp * math.expm1(ramp / tau) / level) - ramp


def expected_start(decay_tau, vbtc_tau):
    ramp = 10e-9
    band = CURRENT_BAND * (1e-3 + 20e-6)

    def excess(t):
        # the decaying load's 1 mA and vbtc's 3.3 uA charging current, both from vdd
        return sum(amplitude * tau / ramp * math.expm1(ramp / tau) * math.exp(-(t + ramp) / tau)
                   for amplitude, tau in ((1e-3, decay_tau), (3.3e-6, vbtc_tau))) - band

    current = brentq(excess, 0, 50 * decay_tau)
    return max(current, after_ramp(vbtc_tau, VBTC_BAND / 3.3))


@pytest.mark.parametrize("decay_tau, vbtc_tau", [(1e-6, 0.3e-6), (0.3e-6, 1e-6)], ids=["current_later",
                                                                                     "vbtc_later"])
def test_stand_in_against_the_hand_calculation(run_dir, decay_tau, vbtc_tau):
    run_deck(stand_in_deck(decay_tau, vbtc_tau), run_dir)
    figures = bench_figures(run_dir)
    expected = expected_start(decay_tau, vbtc_tau)
    assert expected == pytest.approx(2.97e-6 if decay_tau > vbtc_tau else 4.18e-6, rel=0.01)
    # the reading takes the first sample in the band, and the bench's steps are at most 50 ns
    assert 0 <= figures["t_bias_us"] * 1e-6 - expected <= 55e-9
    assert figures["window_us"] == pytest.approx(20.0)
    # the stand-in's vbtc rests at vdd, and its ibias node at 20 uA into 10 kOhm
    assert figures["start_off_v"] == pytest.approx(3.3 - 0.2, abs=1e-4)
