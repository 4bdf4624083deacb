import math
import re
from pathlib import Path

import pytest

from leamatch.measure.mirror import TARGET, MirrorError, compare_output, compliance, measure_mirror
from leamatch.ngspice import NgspiceError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build"


def built(folder, cell, target):
    path = BUILD / folder / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing, `make {target}` builds it")
    return path


def test_target():
    assert TARGET == pytest.approx(0.7e-3)


@pytest.mark.parametrize("factor", [1.019, 0.981])
def test_inside_tolerance_passes(factor):
    assert compare_output(factor * TARGET) == pytest.approx(factor - 1)


@pytest.mark.parametrize("factor", [1.021, 0.979])
def test_past_tolerance_fails(factor):
    measured = re.escape(f"{factor * TARGET * 1e3:.4g} mA")
    with pytest.raises(MirrorError, match=f"{measured} .* 0\\.7 mA"):
        compare_output(factor * TARGET)


@pytest.mark.parametrize("measured", [math.nan, math.inf])
def test_non_finite_fails(measured):
    with pytest.raises(MirrorError, match="not a finite figure"):
        compare_output(measured)


# 1 mA nominal at 0.6 V; the 1 % edge lies a third of the way from 0.4 V (0.5 % low) to 0.3 V (2 % low)
SWEEP = [(0.0, 0.0), (0.1, 0.5e-3), (0.2, 0.9e-3), (0.3, 0.98e-3), (0.4, 0.995e-3),
         (0.5, 1e-3), (0.6, 1e-3), (0.7, 1.001e-3)]


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_compliance_either_order(order):
    voltages, currents = zip(*SWEEP[::order])
    assert compliance(voltages, currents, 0.6, 1e-3) == pytest.approx(0.4 - 0.1 / 3)


def test_compliance_never_leaving_band():
    voltages, currents = zip(*((voltage, 1e-3) for voltage, _ in SWEEP))
    assert compliance(voltages, currents, 0.6, 1e-3) == 0.0


def test_missing_netlist_fails(run_dir):
    with pytest.raises(MirrorError, match="no such netlist"):
        measure_mirror(CASES / "mirror_absent.spice", run_dir)


def test_other_cell_fails(run_dir):
    with pytest.raises(MirrorError, match="no .subckt cascode_mirror_p"):
        measure_mirror(CASES / "mirror_known.spice", run_dir, "pmos")


def test_garbled_netlist_fails(run_dir):
    with pytest.raises(NgspiceError, match="sg13_hv_nm@s"):
        measure_mirror(CASES / "mirror_garbled.spice", run_dir)


# 14 times the sensed reference, 10k to a 0.6 V source, so 0.7 mA, 10k and a 1 % edge 70 mV lower
@pytest.mark.parametrize("case, variant", [("mirror_known", "nmos"), ("mirror_known_p", "pmos")])
def test_known_mirror(run_dir, case, variant):
    result = measure_mirror(CASES / f"{case}.spice", run_dir, variant)
    assert abs(result.ratio_error) < 1e-3
    assert result.output_resistance == pytest.approx(10e3, rel=0.01)
    assert result.compliance == pytest.approx(0.53, abs=1e-3)
    assert result.x1 == pytest.approx(0.5)


def test_low_cascode_gate_fails(run_dir):
    with pytest.raises(MirrorError, match="out of saturation"):
        measure_mirror(built("netlist", "cascode_mirror", "netlist"), run_dir, cascode_gate=1.0)


@pytest.mark.parametrize("folder, cell, variant, target", [
    ("netlist", "cascode_mirror", "nmos", "netlist"),
    ("netlist", "cascode_mirror_p", "pmos", "netlist"),
    ("extracted", "cascode_mirror", "nmos", "extracted"),
])
def test_typical_mirror(run_dir, folder, cell, variant, target):
    result = measure_mirror(built(folder, cell, target), run_dir, variant)
    compare_output(result.output_current)
