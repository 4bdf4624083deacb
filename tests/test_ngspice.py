import math
import os
import threading
import time
from pathlib import Path

import pytest

from leamatch.measure import check_within
from leamatch.ngspice import NgspiceError, check_subckt, read_columns, run_deck


DIVIDER = """\
divider
vsupply top 0 dc 1
rupper top mid 1k
rlower mid 0 3k
.control
op
let mid_v = v(mid)
print mid_v
{extra}
.endc
.end
"""

# 50k fixed steps, about 2 s
HV_NMOS = """\
hv nmos thread count
.lib cornerMOShv.lib mos_tt
vsupply vdd 0 dc 3.3
vgate gate 0 pulse(0 3.3 0 1n 1n 49n 100n)
rload1 vdd drain1 1k
rload2 vdd drain2 1k
rload3 vdd drain3 1k
rload4 vdd drain4 1k
xm1 drain1 gate 0 0 sg13_hv_nmos w=10u l=0.45u ng=1
xm2 drain2 gate 0 0 sg13_hv_nmos w=10u l=0.45u ng=1
xm3 drain3 gate 0 0 sg13_hv_nmos w=10u l=0.45u ng=1
xm4 drain4 gate 0 0 sg13_hv_nmos w=10u l=0.45u ng=1
.control
tran 10p 0.5u 0 10p
let drain_end = v(drain1)[length(v(drain1)) - 1]
print drain_end
.endc
.end
"""


def watch_threads(run_dir, done, counts):
    """Append the Threads: count of every ngspice process running in run_dir, until done."""
    while not done.is_set():
        for process in Path("/proc").iterdir():
            try:
                if (process / "comm").read_text().strip() != "ngspice":
                    continue
                if os.readlink(process / "cwd") != str(run_dir):
                    continue
                for line in (process / "status").read_text().splitlines():
                    if line.startswith("Threads:"):
                        counts.append(int(line.split()[1]))
            except OSError:
                continue
        time.sleep(0.02)


def test_parses_good_deck(run_dir):
    values = run_deck(DIVIDER.format(extra="echo gain_db = -2.5"), run_dir, ["mid_v", "gain_db"])
    assert values["mid_v"] == pytest.approx(0.75)
    assert values["gain_db"] == -2.5
    assert (run_dir / ".spiceinit").is_file()


def test_syntax_error_fails(run_dir):
    # ngspice exits 0 here, so only the error line tells
    with pytest.raises(NgspiceError, match="syntax error"):
        run_deck(DIVIDER.format(extra="let broken = 1 +"), run_dir, ["mid_v"])


def test_nonzero_exit_fails(run_dir):
    deck = DIVIDER.replace("vsupply", ".lib cornerCAP.lib cap_nokit\nvsupply")
    with pytest.raises(NgspiceError, match="cap_nokit"):
        run_deck(deck.format(extra=""), run_dir, ["mid_v"])


def test_missing_figure_fails(run_dir):
    with pytest.raises(NgspiceError, match="gain_db was not printed"):
        run_deck(DIVIDER.format(extra=""), run_dir, ["mid_v", "gain_db"])


def test_garbled_figure_fails(run_dir):
    with pytest.raises(NgspiceError, match="not a number"):
        run_deck(DIVIDER.format(extra="echo gain_db = -2.5dBx"), run_dir, ["gain_db"])


def test_repeated_figure_fails(run_dir):
    with pytest.raises(NgspiceError, match="2 times"):
        run_deck(DIVIDER.format(extra="print mid_v"), run_dir, ["mid_v"])


def test_missing_ngspice_fails(run_dir, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NgspiceError, match="cannot be started"):
        run_deck(DIVIDER.format(extra=""), run_dir, ["mid_v"])


def test_used_run_folder_fails(run_dir):
    run_dir.mkdir(parents=True)
    (run_dir / "old.cir").write_text("* earlier run\n")
    with pytest.raises(NgspiceError, match="not empty"):
        run_deck(DIVIDER.format(extra=""), run_dir, ["mid_v"])


def test_spiceinit_sets_one_thread(run_dir):
    run_deck(DIVIDER.format(extra=""), run_dir, ["mid_v"])
    kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    lines = (run_dir / ".spiceinit").read_text().splitlines()
    assert lines[:-1] == kit.read_text().splitlines()
    assert lines[-1] == "set num_threads=1"


def test_runs_one_thread(run_dir):
    done = threading.Event()
    counts = []
    watcher = threading.Thread(target=watch_threads, args=(run_dir.resolve(), done, counts))
    watcher.start()
    try:
        run_deck(HV_NMOS, run_dir, ["drain_end"])
    finally:
        done.set()
        watcher.join()
    assert len(counts) >= 5
    assert max(counts) == 1


def test_missing_kit_setup_fails(run_dir, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(NgspiceError, match="set-up is missing"):
        run_deck(DIVIDER.format(extra=""), run_dir, ["mid_v"])


# the netlist check of the benches

@pytest.mark.parametrize("text, words", [
    (".subckt pair a b c\nR1 a b 1k\n.ends\n", None),
    (".subckt pair a b\n+ c\nR1 a b 1k\n.ends\n", None),
    (".subckt pair a c b\nR1 a b 1k\n.ends\n", "has ports a c b, expected a b c"),
    (".subckt pair a b c\nR1 a b 1k\n", "has no .ends"),
    ("* .subckt pair a b c\n.subckt other a b c\n.ends\n", "no .subckt pair"),
])
def test_check_subckt(tmp_path, text, words):
    netlist = tmp_path / "pair.spice"
    netlist.write_text(text)
    if words is None:
        check_subckt(netlist, "pair", ("a", "b", "c"))
    else:
        with pytest.raises(NgspiceError, match=words):
            check_subckt(netlist, "pair", ("a", "b", "c"))


def test_check_subckt_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such netlist"):
        check_subckt(tmp_path / "none.spice", "pair", ("a",), error=ValueError)


@pytest.mark.parametrize("measured, passes", [(1.0499, True), (0.9501, True), (1.0501, False),
                                              (0.9499, False)])
def test_check_within_both_sides(measured, passes):
    if passes:
        assert check_within(measured, 1.0, 0.05, ValueError, "gm", "S", 1.0) == pytest.approx(measured - 1)
    else:
        with pytest.raises(ValueError, match="beyond 5%"):
            check_within(measured, 1.0, 0.05, ValueError, "gm", "S", 1.0)


def test_check_within_refuses_a_bad_reference():
    with pytest.raises(ValueError, match="not positive"):
        check_within(1.0, 0.0, 0.05, ValueError, "gm", "S", 1.0)
    with pytest.raises(ValueError, match="not a finite figure"):
        check_within(1.0, math.nan, 0.05, ValueError, "gm", "S", 1.0)


# wrdata files

def test_read_columns(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep  current \n 0.3 1e-3\n 0.32 2.5e-3\n")
    assert read_columns(path, ("v-sweep", "current")) == [(0.3, 1e-3), (0.32, 2.5e-3)]


@pytest.mark.parametrize("text, words", [
    ("v-sweep current\n0.3\n", ":2: not 2 numbers"),
    ("v-sweep current\n0.3 1 2\n", ":2: not 2 numbers"),
    ("v-sweep current\n0.3 1\n0.32 1.0e-3x\n", ":3: not 2 numbers"),
    ("v-sweep current\n0.3 nan\n", "current at .*:2 is nan"),
    ("v-sweep iout\n0.3 1\n", "expected columns v-sweep current"),
    ("", "expected columns v-sweep current"),
])
def test_read_columns_refuses(tmp_path, text, words):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(NgspiceError, match=words):
        read_columns(path, ("v-sweep", "current"))


def test_read_columns_missing_file(tmp_path):
    with pytest.raises(NgspiceError, match="wrote no sweep"):
        read_columns(tmp_path / "none.txt", ("v-sweep", "current"))
