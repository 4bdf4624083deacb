import math
import re
from pathlib import Path

import pytest

from leamatch.measure.pair_gm import SIZING_GM, PairGmError, compare_gm, measure_gm
from leamatch.ngspice import NgspiceError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "netlist" / "input_pair.spice"


def test_sizing_figure():
    assert SIZING_GM == pytest.approx(3.5e-3)


@pytest.mark.parametrize("factor", [1.099, 0.901])
def test_inside_tolerance_passes(factor):
    assert compare_gm(factor * SIZING_GM) == pytest.approx(factor - 1)


@pytest.mark.parametrize("factor", [1.101, 0.899])
def test_past_tolerance_fails(factor):
    measured = re.escape(f"{factor * SIZING_GM * 1e3:.4g} mS")
    with pytest.raises(PairGmError, match=f"{measured} .* 3\\.5 mS"):
        compare_gm(factor * SIZING_GM)


@pytest.mark.parametrize("measured", [math.nan, math.inf])
def test_non_finite_fails(measured):
    with pytest.raises(PairGmError, match="not a finite figure"):
        compare_gm(measured)


@pytest.mark.parametrize("case, error, words", [
    ("pair_gm_absent.spice", PairGmError, "no such netlist"),
    ("array_caps_pair.spice", PairGmError, "no .subckt input_pair"),
    ("pair_gm_garbled.spice", NgspiceError, "sg13_hv_nm@s"),
    ("pair_gm_imbalanced.spice", PairGmError, "differ by more than 1%"),
])
def test_bad_netlist_fails(case, error, words, run_dir):
    with pytest.raises(error, match=words):
        measure_gm(CASES / case, run_dir)


# 2 mS sources from gate-source onto the drain, so a factor of 2 in the convention shows
def test_known_gm(run_dir):
    result = measure_gm(CASES / "pair_gm_resistor.spice", run_dir)
    assert result.gm_a == pytest.approx(2e-3, rel=0.01)
    assert result.gm_b == pytest.approx(2e-3, rel=0.01)
    assert result.id_a == pytest.approx(0.35e-3, rel=0.01)
    assert result.id_b == pytest.approx(0.35e-3, rel=0.01)


@pytest.mark.parametrize("netlist, target", [(NETLIST, "make netlist"),
                                             (ROOT / "build" / "extracted" / "input_pair.spice",
                                              "make extracted")])
def test_typical_gm(netlist, target, run_dir):
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing, `{target}` builds it")
    result = measure_gm(netlist, run_dir)
    compare_gm(result.gm_a)
    compare_gm(result.gm_b)
