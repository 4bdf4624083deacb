import math
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from leamatch.model.__main__ import main
from leamatch.model.modulator import PERIOD

ROOT = Path(__file__).resolve().parents[1]
SHORT = ["--samples", "4096", "--levels-db", "-6", "-3"]
NAMES = ("sndr_peak_db", "peak_level_db", "peak_amplitude_v", "image_rejection_db", "output_1_peak_v",
         "output_1_step_v", "f1_a", "f1_b", "f2_a", "f2_b", "ab_ratio_error_pct", "jitter_pct_of_t",
         "skew_pct_of_t", "seed", "samples")
LINE = re.compile(r"(\w+) = (\S+)")
PNG = b"\x89PNG\r\n\x1a\n"


def printed(capsys, *options):
    """The `name = value` lines of a short run that must pass, as a dict of their text."""
    code = main([*SHORT, *options])
    output = capsys.readouterr()
    assert code == 0, output.err
    return dict(LINE.fullmatch(line).groups() for line in output.out.splitlines())


def error_line(text):
    """The error line of stderr, so that the usage text above it cannot match an option."""
    lines = [line for line in text.splitlines() if line.startswith("python -m leamatch.model: error:")]
    assert len(lines) == 1, text
    return lines[0]


def halves(value, error):
    """Four capacitors in pF, path A high and path B low by half the relative error each."""
    return [f"{value * (1 + error / 2):.6g}"] * 2 + [f"{value * (1 - error / 2):.6g}"] * 2


# figures

def test_plain_run(capsys):
    code = main(SHORT)
    output = capsys.readouterr()
    assert code == 0
    assert output.err == ""

    matches = [LINE.fullmatch(line) for line in output.out.splitlines()]
    assert all(matches), output.out
    assert Counter(match[1] for match in matches) == Counter(NAMES)
    values = {match[1]: float(match[2]) for match in matches}
    assert all(math.isfinite(value) for value in values.values()), values

    assert values["peak_level_db"] in (-6.0, -3.0)
    assert values["peak_amplitude_v"] == pytest.approx(10 ** (values["peak_level_db"] / 20), abs=1e-4)
    assert values["seed"] == 1
    assert values["samples"] == 4096


def test_seed_reproducible(capsys):
    first = printed(capsys, "--ktc", "--seed", "4")
    assert printed(capsys, "--ktc", "--seed", "4") == first

    other = printed(capsys, "--ktc", "--seed", "5")
    assert other["seed"] == "5"
    assert other["sndr_peak_db"] != first["sndr_peak_db"]


# capacitors

def test_path_capacitors(capsys):
    values = printed(capsys, "--cs1-pf", "0.5005", "0.5005", "0.4995", "0.4995")
    assert float(values["f1_a"]) == pytest.approx(0.2002, abs=1e-6)
    assert float(values["f1_b"]) == pytest.approx(0.1998, abs=1e-6)
    assert float(values["f2_a"]) == float(values["f2_b"]) == 0.25
    assert float(values["ab_ratio_error_pct"]) == pytest.approx(0.2, abs=1e-5)


@pytest.mark.parametrize("error_1, error_2", [(2e-3, 0.0), (0.0, 2e-3), (2e-3, 1e-3), (1e-3, 2e-3)])
def test_worse_resonator(capsys, error_1, error_2):
    values = printed(capsys, "--cs1-pf", *halves(0.5, error_1), "--cs2-pf", *halves(0.5, error_2))
    assert float(values["f1_a"]) - float(values["f1_b"]) == pytest.approx(0.2 * error_1, abs=2e-6)
    assert float(values["f2_a"]) - float(values["f2_b"]) == pytest.approx(0.25 * error_2, abs=2e-6)
    assert float(values["ab_ratio_error_pct"]) == pytest.approx(100 * max(error_1, error_2), abs=1e-5)


def test_mismatch(capsys):
    first = printed(capsys, "--mismatch", "--seed", "3")
    assert printed(capsys, "--mismatch", "--seed", "3") == first
    assert abs(float(first["f1_a"]) - 0.2) > 1e-6
    assert float(first["ab_ratio_error_pct"]) > 0

    other = printed(capsys, "--mismatch", "--seed", "4")
    assert other["f1_a"] != first["f1_a"]


# rejected figures

@pytest.mark.parametrize("options, option", [
    (["--gbw-mhz"], "--gbw-mhz"),
    (["--gbw-mhz", "-5"], "--gbw-mhz"),
    (["--gbw-mhz", "0"], "--gbw-mhz"),
    (["--gbw-mhz", "abc"], "--gbw-mhz"),
    (["--gbw-mhz", "nan"], "--gbw-mhz"),
    (["--gbw-mhz", "inf"], "--gbw-mhz"),
    (["--slew-v-per-us", "-1"], "--slew-v-per-us"),
    (["--swing-vpp", "0"], "--swing-vpp"),
    (["--jitter-ps", "-1"], "--jitter-ps"),
    (["--ota-noise-nv", "-2"], "--ota-noise-nv"),
    (["--temperature-k", "0"], "--temperature-k"),
    (["--cs1-pf", "-0.5"], "--cs1-pf"),
    (["--levels-db", "1"], "--levels-db"),
    (["--seed", "-1"], "--seed"),
    (["--seed", "1.5"], "--seed"),
    (["--samples", "abc"], "--samples"),
    (["--dc-gain-db", "0"], "--dc-gain-db"),
    (["--dc-gain-db", "-20"], "--dc-gain-db"),
    (["--dc-gain-db", "200.1"], "--dc-gain-db"),
    (["--ota-noise-nv", "1001"], "--ota-noise-nv"),
    (["--c-load-pf", "-1"], "--c-load-pf"),
])
def test_rejects_option(capsys, options, option):
    with pytest.raises(SystemExit) as raised:
        main([*SHORT, *options])
    assert raised.value.code == 2
    assert f"argument {option}:" in error_line(capsys.readouterr().err)


@pytest.mark.parametrize("options, word", [
    (["--cs1-pf", "0.5", "0.5"], "--cs1-pf"),
    (["--samples", "1000"], "samples"),
    (["--ota-noise-nv", "5"], "gbw"),
])
def test_rejects_model_figure(capsys, options, word):
    assert main([*SHORT, *options]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert word in error_line(output.err)


@pytest.mark.parametrize("options, option", [
    (["--samples", "1000"], "--samples"),
    (["--ota-noise-nv", "5"], "--gbw-mhz"),
    (["--jitter-ps", "2336.5"], "--jitter-ps"),
    (["--skew-ps", "11683"], "--skew-ps"),
    (["--skew-ps", "-11683"], "--skew-ps"),
    (["--strict", "--dc-gain-db", "90"], "--gbw-mhz"),
    (["--plot", "/proc/leamatch-plots"], "--plot"),
    (["--samples", "65536", "--tone-offset-khz", "0"], "--tone-offset-khz"),
    (["--samples", "65536", "--tone-offset-khz", "2.6"], "--tone-offset-khz"),
    (["--samples", "65536", "--tone-offset-khz", "98"], "--tone-offset-khz"),
    (["--samples", "65536", "--tone-offset-khz", "-98"], "--tone-offset-khz"),
])
def test_model_error_names_option(capsys, options, option):
    assert main([*SHORT, *options]) == 2
    assert option in error_line(capsys.readouterr().err)


@pytest.mark.parametrize("options", [
    ["--jitter-ps", "0"],
    ["--jitter-ps", "2336.4"],
    ["--samples", "65536", "--levels-db", "-3", "--tone-offset-khz", "3.3"],
    ["--samples", "65536", "--levels-db", "-3", "--tone-offset-khz", "97"],
    ["--samples", "65536", "--levels-db", "-3", "--tone-offset-khz", "-97"],
    ["--skew-ps", "-11682"],
    ["--dc-gain-db", "200"],
    ["--dc-gain-db", "0.1"],
    ["--ota-noise-nv", "1000", "--gbw-mhz", "100"],
    ["--c-load-pf", "0"],
    ["--strict", "--dc-gain-db", "90", "--gbw-mhz", "263", "--slew-v-per-us", "452", "--swing-vpp", "2.4",
     "--ota-noise-nv", "8", "--c-sum-pf", "0.425", "--c-load-pf", "1.6", "--jitter-ps", "11.68",
     "--skew-ps", "2.336", "--ktc"],
    ["--levels-db", "0"],
    ["--c-sum-pf", "0"],
    ["--ota-noise-nv", "0"],
    ["--seed", "0"],
    ["--skew-ps", "-2"],
])
def test_accepts_limit(capsys, options):
    values = printed(capsys, *options)
    assert math.isfinite(float(values["sndr_peak_db"]))


def test_negative_skew(capsys):
    # path B early
    values = printed(capsys, "--skew-ps", "-2")
    assert float(values["skew_pct_of_t"]) == pytest.approx(-100 * 2e-12 / PERIOD, abs=1e-4)
    assert float(values["skew_pct_of_t"]) < 0


# plots

def test_plot(capsys, tmp_path):
    folder = tmp_path / "plots"
    assert main([*SHORT, "--plot", str(folder)]) == 0
    output = capsys.readouterr().out

    plots = [line.removeprefix("plot = ") for line in output.splitlines() if line.startswith("plot = ")]
    expected = [folder / "spectrum.png", folder / "sndr_vs_level.png"]
    assert sorted(Path(path) for path in plots) == sorted(expected)
    for path in expected:
        data = path.read_bytes()
        assert data.startswith(PNG)
        assert len(data) > len(PNG)


# command line

def command(*options):
    return subprocess.run([sys.executable, "-m", "leamatch.model", *options], cwd=ROOT, capture_output=True,
                          text=True)


def test_command_line():
    result = command("--samples", "4096", "--levels-db", "-3")
    assert result.returncode == 0, result.stderr
    assert re.search(r"^sndr_peak_db = -?\d+\.\d+$", result.stdout, re.MULTILINE), result.stdout


def test_command_line_rejects():
    result = command("--samples", "4096", "--levels-db", "-3", "--gbw-mhz", "x")
    assert result.returncode == 2
    assert "argument --gbw-mhz:" in error_line(result.stderr)
    assert result.stdout == ""
