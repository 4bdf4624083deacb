import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def netlist(tmp_path, source, name):
    (tmp_path / "xschem").mkdir()
    shutil.copyfile(source, tmp_path / "xschem" / f"{name}.sch")
    result = subprocess.run(["make", "-s", "-C", str(tmp_path), "-f", str(ROOT / "Makefile"),
                             f"build/netlist/{name}.spice"], capture_output=True, text=True)
    return result, tmp_path / "build" / "netlist" / f"{name}.spice"


def test_schematic_netlists(tmp_path):
    result, spice = netlist(tmp_path, ROOT / "xschem" / "cap_array_r4.sch", "cap_array_r4")
    assert result.returncode == 0, result.stdout + result.stderr
    text = spice.read_text()
    assert ".subckt cap_array_r4 cs_ap_top cs_ap_bot" in text
    assert text.count("cap_cmim w=12.86u l=12.86u") == 8
    assert "Xdummy_rows vss vss cap_cmim w=12.86u l=2u m=20" in text
    assert "Xdummy_columns vss vss cap_cmim w=2u l=12.86u m=8" in text
    assert "Xdummy_corners vss vss cap_cmim w=2u l=2u m=4" in text


@pytest.mark.parametrize("case, word", [("netlist_missing_symbol", "IS MISSING"),
                                        ("netlist_open_pin", "net1")])
def test_broken_schematic_fails(tmp_path, case, word):
    result, spice = netlist(tmp_path, CASES / f"{case}.sch", case)
    assert result.returncode != 0
    assert word in result.stdout
    assert not spice.exists()
