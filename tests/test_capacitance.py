from pathlib import Path

import pytest

from leamatch.capacitance import CMIM_AREA_F_PER_UM2, cmim_capacitance
from leamatch.ngspice import run_deck


# The series 55 mOhm of the cell is far below 1/(wC) at 1 MHz, so -Im(i)/w is C itself.
DECK = """\
cap_cmim {w} um x {l} um at the typical corner
.lib cornerCAP.lib cap_typ
.temp 27
vdrive plus 0 dc 0 ac 1
xcap plus 0 cap_cmim w={w}u l={l}u
.ac lin 1 1meg 1meg
.control
run
let {figure} = -imag(i(vdrive)) / (2 * pi * 1e6) * 1e15
print {figure}
.endc
.end
"""


def simulate(w_um, l_um, figure, run_dir):
    deck = DECK.format(w=w_um, l=l_um, figure=figure)
    return run_deck(deck, run_dir, [figure])[figure] * 1e-15


def test_unit_matches_ngspice(run_dir):
    hand = cmim_capacitance(12.86, 12.86)
    simulated = simulate(12.86, 12.86, "c_unit_ff", run_dir)
    assert simulated == pytest.approx(hand, rel=0.01)
    assert hand == pytest.approx(0.25e-12, rel=0.01)


def test_edge_adds_capacitance(run_dir):
    # a long, thin cap puts 1.2 % in its edge, more than the tolerance above
    hand = cmim_capacitance(30, 5)
    simulated = simulate(30, 5, "c_ff", run_dir)
    area = CMIM_AREA_F_PER_UM2 * 30 * 5
    assert simulated == pytest.approx(hand, rel=0.01)
    assert simulated - area == pytest.approx(hand - area, rel=0.01)
    assert simulated - area > 0.01 * area


def test_rejects_empty_size():
    with pytest.raises(ValueError):
        cmim_capacitance(0, 12.86)
