import math
import tomllib
from pathlib import Path

import pytest

from leamatch.corners import LIMITS, CornerError, read_corners
from leamatch.ngspice import run_deck
from leamatch.sizing import SizingError
from leamatch.sizing.devices import COLUMNS, DEVICES, NUMBERS, TABLES, load, read_table, sweep

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SMALL = CASES / "sizing_table.csv"


@pytest.fixture(scope="module")
def small():
    return read_table(SMALL)


@pytest.fixture(scope="module")
def corners():
    return read_corners()


def close(point, **expected):
    for column, value in expected.items():
        assert getattr(point, column) == pytest.approx(value, rel=1e-9), column


# interpolation on the hand-written table

def test_gm_id_on_the_falling_part(small):
    # 15 is crossed on the rise from 0.5 to 0.6 V as well, which must be passed over
    point = small.point("tt", 0.6, 0.4, gm_id=15)
    close(point, vgs=0.625, gm_id=15, id_ua_um=4 * 2 ** 0.5, gm_gds=34.5, vdsat=0.13, cgg_ff_um=1.25)
    assert (point.corner, point.l_um, point.vds) == ("tt", 0.6, 0.4)


def test_gm_id_on_a_table_point(small):
    close(small.point("tt", 0.6, 0.4, gm_id=12), vgs=0.7, id_ua_um=16, gm_gds=30, vdsat=0.16)


@pytest.mark.parametrize("vds, expected", [
    (0.5, dict(vgs=0.69375, id_ua_um=16 + (8 * 4 ** 0.75 - 16) / 4, gm_gds=35.375, vdsat=0.1625, vth=0.595,
               cjd_ff_um=0.29)),
    (0.6, dict(vgs=0.6875, id_ua_um=(16 + 8 * 4 ** 0.75) / 2, gm_gds=40.75, vdsat=0.165, vth=0.59, cjd_ff_um=0.28)),
    (0.7, dict(vgs=0.68125, id_ua_um=16 + 3 * (8 * 4 ** 0.75 - 16) / 4, gm_gds=46.125, vdsat=0.1675, vth=0.585,
               cjd_ff_um=0.27)),
])
def test_vds_interpolation(small, vds, expected):
    # at gm/Id 12 the 0.4 V curve sits on its 0.7 V row and the 0.8 V curve three quarters from 0.6 to 0.7 V
    close(small.point("tt", 0.6, vds, gm_id=12), gm_id=12, vds=vds, **expected)


def test_swapped_curves_give_the_mirrored_vds(small):
    tt = small.point("tt", 0.6, 0.5, gm_id=12)
    slow = small.point("slow", 0.6, 0.7, gm_id=12)
    for column in NUMBERS:
        if column != "vds":
            assert getattr(slow, column) == pytest.approx(getattr(tt, column), rel=1e-9), column


def test_vgs_and_current_targets(small):
    close(small.point("tt", 0.6, 0.4, vgs=0.65), id_ua_um=8, gm_id=14, gm_gds=33)
    close(small.point("tt", 0.6, 0.4, id_ua_um=8), vgs=0.65, gm_id=14, gm_gds=33)
    close(small.point("tt", 0.6, 0.4, vgs=0.55), id_ua_um=2, gm_id=15)


def test_corner_object_is_taken_by_name(small, corners):
    assert small.point(corners["slow"], 0.6, 0.4, vgs=0.6).id_ua_um == pytest.approx(8)


# bounds

@pytest.mark.parametrize("corner", ["tt", "slow"])
@pytest.mark.parametrize("vds, fails", [(0.399, True), (0.4, False), (0.8, False), (0.801, True)])
def test_vds_bounds(small, corner, vds, fails):
    if fails:
        with pytest.raises(SizingError, match=rf"vds {vds:g} V is outside 0.4 to 0.8 V at {corner}, L 0.6 um"):
            small.point(corner, 0.6, vds, gm_id=10)
    else:
        assert small.point(corner, 0.6, vds, gm_id=10).vds == vds


@pytest.mark.parametrize("corner, vds, low, high", [
    ("tt", 0.4, 8, 16), ("tt", 0.8, 7, 15), ("slow", 0.4, 7, 15), ("slow", 0.8, 8, 16),
    ("tt", 0.6, 8, 15), ("slow", 0.6, 8, 15),
])
def test_gm_id_bounds(small, corner, vds, low, high):
    for value in (low, high):
        assert small.point(corner, 0.6, vds, gm_id=value).gm_id == pytest.approx(value)
    for value in (low - 0.001, high + 0.001):
        with pytest.raises(SizingError, match=rf"gm_id {value:g} is outside {low:g} to {high:g} "
                                              rf"at {corner}, L 0.6 um, vds {vds:g} V"):
            small.point(corner, 0.6, vds, gm_id=value)


def test_gm_id_bounds_with_the_peak_on_the_first_point(small):
    assert small.point("tt", 1.0, 0.4, gm_id=15).vgs == pytest.approx(0.5)
    with pytest.raises(SizingError, match="outside 9 to 15 at tt, L 1 um"):
        small.point("tt", 1.0, 0.4, gm_id=15.001)


@pytest.mark.parametrize("target, value, words", [
    ("vgs", 0.499, "vgs 0.499 is outside 0.5 to 0.8"),
    ("vgs", 0.801, "vgs 0.801 is outside 0.5 to 0.8"),
    ("id_ua_um", 0.999, "id_ua_um 0.999 is outside 1 to 64"),
    ("id_ua_um", 64.01, "id_ua_um 64.01 is outside 1 to 64"),
])
def test_other_target_bounds(small, target, value, words):
    with pytest.raises(SizingError, match=words):
        small.point("tt", 0.6, 0.4, **{target: value})


@pytest.mark.parametrize("arguments, words", [
    (dict(gm_id=0), "gm_id is 0, it must be above 0"),
    (dict(gm_id=-10), "gm_id is -10, it must be above 0"),
    (dict(vgs=-0.6), "vgs is -0.6, it must be above 0"),
    (dict(id_ua_um=0.0), "id_ua_um is 0, it must be above 0"),
    (dict(gm_id=math.nan), "gm_id is nan, not a number"),
    (dict(gm_id="10"), "gm_id is '10', not a number"),
    (dict(), "give exactly one of gm_id, vgs, id_ua_um, got none"),
    (dict(gm_id=10, vgs=0.6), "give exactly one of gm_id, vgs, id_ua_um, got gm_id, vgs"),
])
def test_bad_targets_fail(small, arguments, words):
    with pytest.raises(SizingError, match=words):
        small.point("tt", 0.6, 0.4, **arguments)


def test_bad_vds_fails(small):
    with pytest.raises(SizingError, match="vds is 0, it must be above 0"):
        small.point("tt", 0.6, 0, gm_id=10)
    with pytest.raises(SizingError, match="vds is -0.4, it must be above 0"):
        small.point("tt", 0.6, -0.4, gm_id=10)


def test_length_not_in_the_table(small):
    with pytest.raises(SizingError, match="no L of 0.45 um at tt, the table has 0.6, 1 um"):
        small.point("tt", 0.45, 0.4, gm_id=10)
    with pytest.raises(SizingError, match="no L of 1 um at slow, the table has 0.6 um"):
        small.point("slow", 1.0, 0.4, gm_id=10)


def test_unknown_corner(small):
    with pytest.raises(SizingError, match="no corner 'fast', the table has tt, slow"):
        small.point("fast", 0.6, 0.4, gm_id=10)


def test_unknown_device(run_dir, corners):
    with pytest.raises(SizingError, match="unknown device 'nokit_nmos', the tables cover sg13_hv_nmos, sg13_hv_pmos"):
        load("nokit_nmos")
    with pytest.raises(SizingError, match="unknown device 'nokit_nmos'"):
        sweep("nokit_nmos", corners["tt"], 0.6, run_dir)


@pytest.mark.parametrize("case, words", [
    ("sizing_absent.csv", "sizing_absent.csv: no such table"),
    ("sizing_header.csv", "sizing_header.csv:2: header is 'corner,l_um,vds,vgs,id_ua_um,gm_id,gm_over_gds"),
    ("sizing_short_row.csv", "sizing_short_row.csv:5: 13 fields, expected 14"),
    ("sizing_text.csv", "sizing_text.csv:5: gm_id is 'twelve', not a number"),
    ("sizing_nan.csv", "sizing_nan.csv:5: vdsat is nan, not a finite number"),
    ("sizing_zero.csv", "sizing_zero.csv:5: cgg_ff_um is 0, the tables hold positive values only"),
])
def test_bad_tables_fail(case, words):
    with pytest.raises(SizingError, match=words):
        read_table(CASES / case)


def test_missing_table_in_a_folder():
    with pytest.raises(SizingError, match="sizing_absent/sg13_hv_nmos.csv: no such table"):
        load("sg13_hv_nmos", CASES / "sizing_absent")


# committed tables

@pytest.mark.parametrize("device", DEVICES)
def test_committed_tables_read(device):
    path = TABLES / f"{device}.csv"
    first, header = path.read_text().splitlines()[:2]
    assert first.startswith(f"# generated by python -m leamatch.sizing.devices: {device}, W 10 um")
    assert header == ",".join(COLUMNS)
    table = load(device)
    assert table.corners == ("tt", "slow", "fast")
    for corner in table.corners:
        assert table.lengths(corner) == (0.45, 0.6, 1.0)


def committed_rows(device, corner, length, vds):
    return [point for point in read_table(TABLES / f"{device}.csv").curves[corner][length][vds].points]


@pytest.mark.parametrize("device, corner, length, vds", [
    ("sg13_hv_nmos", "slow", 0.6, 0.8),
    ("sg13_hv_pmos", "fast", 1.0, 0.4),
])
def test_committed_tables_are_fresh(run_dir, corners, device, corner, length, vds):
    fresh = sweep(device, corners[corner], length, run_dir, (vds,))
    committed = committed_rows(device, corner, length, vds)
    assert len(fresh) == len(committed) == 24
    for new, old in zip(fresh, committed):
        assert new.vgs == pytest.approx(old.vgs, abs=1e-9)
        for column in NUMBERS:
            assert getattr(new, column) == pytest.approx(getattr(old, column), rel=0.005), (column, old.vgs)


# second simulations

# The drain current is read from three operating points with the gate moved by -1, 0 and +1 mV.
# The step moves the current by about 1 %, so the solver tolerances are tightened well below the defaults.
FINITE_DIFFERENCE = """\
gm/Id by a difference of two operating points, written by tests/test_sizing_devices.py
.lib cornerMOShv.lib {library}
.temp {temp!r}
.options reltol=1e-9 abstol=1e-18 vntol=1e-12

xm drain gate 0 0 {device} w=10u l={length!r}u ng=1
vdrain drain 0 dc {vds!r}
vgate gate 0 dc {vgs!r}

.control
set numdgt=12
op
let id_mid = -i(vdrain)
print id_mid
alter vgate dc = {low!r}
op
let id_low = -i(vdrain)
print id_low
alter vgate dc = {high!r}
op
let id_high = -i(vdrain)
print id_high
.endc
.end
"""


def test_gm_id_against_a_difference(run_dir, corners):
    corner, length, vds, vgs = corners["slow"], 1.0, 1.5, 0.8
    deck = FINITE_DIFFERENCE.format(library=corner.library, temp=corner.temp, device="sg13_hv_nmos",
                                    length=length, vds=vds, vgs=vgs, low=vgs - 1e-3, high=vgs + 1e-3)
    values = run_deck(deck, run_dir, ("id_mid", "id_low", "id_high"))
    gm_id = (values["id_high"] - values["id_low"]) / 2e-3 / values["id_mid"]

    table = load("sg13_hv_nmos").point("slow", length, vds, vgs=vgs)
    assert table.id_ua_um == pytest.approx(values["id_mid"] * 1e6 / 10, rel=0.005)
    assert table.gm_id == pytest.approx(gm_id, rel=0.02)


# Each source is a DC source with no AC part, so drain, source and body are grounded for AC.
AC_GATE = """\
gate capacitance from the AC gate current, written by tests/test_sizing_devices.py
.lib cornerMOShv.lib {library}
.temp {temp!r}
.options reltol=1e-6 abstol=1e-18 vntol=1e-12

xm drain gate 0 0 {device} w=10u l={length!r}u ng=1
vdrain drain 0 dc {vds!r}
vgate gate 0 dc {vgs!r} ac 1

.control
set numdgt=12
op
let cgsol = {inner}[cgsol]
print cgsol
ac lin 1 {frequency!r} {frequency!r}
let c_ac = abs(imag(i(vgate))) / (2 * pi * {frequency!r})
print c_ac
.endc
.end
"""


@pytest.fixture
def gate_capacitance(run_dir, corners):
    """The PMOS at fast, L 0.45 um, |Vds| 0.4 V and |Vgs| 1.2 V: its table row, the AC gate capacitance
    and the source overlap capacitance from the same run, all per um of W."""
    corner, length, vds, vgs = corners["fast"], 0.45, 0.4, 1.2
    deck = AC_GATE.format(library=corner.library, temp=corner.temp, device="sg13_hv_pmos", length=length,
                          vds=-vds, vgs=-vgs, inner="@n.xm.nsg13_hv_pmos", frequency=1e6)
    values = run_deck(deck, run_dir, ("cgsol", "c_ac"))
    row = load("sg13_hv_pmos").point("fast", length, vds, vgs=vgs)
    return row, values["c_ac"] * 1e15 / 10, abs(values["cgsol"]) * 1e15 / 10


def test_gate_capacitance_against_ac(gate_capacitance):
    row, measured, overlap_source = gate_capacitance
    assert row.cgate_ff_um == pytest.approx(measured, rel=0.05)
    assert row.cgso_ff_um == pytest.approx(overlap_source, rel=0.01)


def test_cgg_leaves_out_the_overlaps(gate_capacitance):
    # PSP's cgg is the intrinsic part only, so it reads well below the AC gate current
    row, measured, _ = gate_capacitance
    assert row.cgg_ff_um < 0.9 * measured


# corners

def test_corners_equal_the_limits_file():
    written = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    corners = read_corners()
    assert tuple(corners) == ("tt", "slow", "fast")
    for name, corner in corners.items():
        entry = written[name]
        assert (corner.name, corner.process, corner.vdd, corner.temp) == (name, entry["process"], entry["vdd"],
                                                                          entry["temp"])
        assert corner.cap == entry.get("cap", "typ")
        assert corner.library == f"mos_{entry['process']}"
    assert (corners["tt"].cap, corners["slow"].cap, corners["fast"].cap) == ("typ", "wcs", "bcs")


@pytest.mark.parametrize("case, words", [
    ("switch_limits_absent.toml", "no such limits file"),
    ("switch_limits_no_slow.toml", r"no \[\[corner\]\] named slow"),
    ("switch_limits_garbled.toml", "switch_limits_garbled.toml"),
    ("sizing_limits_process_xx.toml", "corner slow has process 'xx', not one of tt, ss, ff"),
    ("sizing_limits_vdd_text.toml", "corner fast has vdd = '3.6 V', not a number"),
])
def test_bad_limits_fail(case, words):
    with pytest.raises(CornerError, match=words):
        read_corners(CASES / case)


def test_corner_error_is_the_callers():
    class OwnError(ValueError):
        pass

    with pytest.raises(OwnError, match="no such limits file"):
        read_corners(CASES / "switch_limits_absent.toml", OwnError)
