import os
import re
import subprocess
import sys
from pathlib import Path

from leamatch.checks import mos_layout
from leamatch.checks.capacitor_array import check_gds
from leamatch.checks.guards import Ring, check_ring

ROOT = Path(__file__).resolve().parents[1]


def readme_block(word):
    blocks = re.findall(r"```python\n(.*?)```", (ROOT / "README.md").read_text(), re.DOTALL)
    found = [block for block in blocks if word in block]
    assert len(found) == 1, f"README has {len(found)} Python blocks with {word}"
    return found[0]


def run_block(block, folder):
    return subprocess.run([sys.executable, "-c", block], cwd=folder, capture_output=True,
                          text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)))


def test_readme_array_example(tmp_path):
    result = run_block(readme_block("capacitor_array"), tmp_path)
    assert result.returncode == 0, result.stderr
    assert "cs_a" in result.stdout
    check_gds(tmp_path / "build" / "gds" / "cap_array_1to3.gds", "cap_array_1to3",
              {"cs_a": 2, "cs_b": 2, "ch_a": 6, "ch_b": 6})


def test_readme_model_example(tmp_path):
    result = run_block(readme_block("peak_search"), tmp_path)
    assert result.returncode == 0, result.stderr
    match = re.fullmatch(r"peak SNDR (\d+\.\d) dB at (-?\d+\.\d+) dB of the reference\n", result.stdout)
    assert match, result.stdout
    assert 60 < float(match[1]) < 90


def test_readme_mos_example(tmp_path):
    result = run_block(readme_block("input_pair"), tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "ABBAABBA 18 56\n"
    gds = tmp_path / "build" / "gds"
    pair = mos_layout.read(gds / "my_pair.gds", "my_pair")
    mos_layout.check_pattern(pair, {"ga": "A", "gb": "B", "vss": "D"}, "DAABBBBAAAABBBBAAD")
    mirror = mos_layout.read(gds / "my_mirror.gds", "my_mirror")
    assert {t.kind for t in mirror.transistors} == {"PMOS"}
    ring = mos_layout.read(gds / "my_ring.gds", "my_ring")
    check_ring(ring, Ring("substrate", "vss", (0.0, 0.0, 30.0, 20.0)))


def test_readme_switch_example(tmp_path):
    result = run_block(readme_block("transmission_gate"), tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "['a', 'b', 'clk', 'clkb', 'vdd', 'vss'] 4 12\n"
    gds = tmp_path / "build" / "gds"
    mos_layout.check_switch(mos_layout.read(gds / "my_switch.gds", "my_switch"), dummies=False)
    mos_layout.check_switch(mos_layout.read(gds / "transmission_gate.gds", "transmission_gate"))


def test_readme_route_example(tmp_path):
    import klayout.db as kdb

    result = run_block(readme_block("shielded_route"), tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "150.0 ['sa', 'sb', 'vss'] build/gds/my_route.gds\n"
    gds = tmp_path / "build" / "gds"
    layout = kdb.Layout()
    layout.read(str(gds / "my_route.gds"))
    metal3 = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(30, 0))).merged()
    metal2 = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(10, 0))).merged()
    assert not metal3.is_empty() and (metal3 - metal2).is_empty()
    assert (gds / "shielded_route.gds").is_file()


def test_readme_sizing_example(tmp_path):
    result = run_block(readme_block("choose_tail"), tmp_path)
    assert result.returncode == 0, result.stderr
    match = re.fullmatch(r"tail (\d\.\d{3}) mA, 100 devices, (\d+\.\d\d) ns at slow, \[\]\n", result.stdout)
    assert match, result.stdout
    assert float(match[2]) <= 9.0
