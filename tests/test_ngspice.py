from pathlib import Path

import pytest

from leamatch.ngspice import NgspiceError, run_deck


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
