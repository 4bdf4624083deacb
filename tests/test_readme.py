import os
import re
import subprocess
import sys
from pathlib import Path

from leamatch.checks.capacitor_array import check_gds

ROOT = Path(__file__).resolve().parents[1]


def test_readme_array_example(tmp_path):
    blocks = re.findall(r"```python\n(.*?)```", (ROOT / "README.md").read_text(), re.DOTALL)
    assert len(blocks) == 1
    result = subprocess.run([sys.executable, "-c", blocks[0]], cwd=tmp_path, capture_output=True,
                            text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert result.returncode == 0, result.stderr
    assert "cs_a" in result.stdout
    check_gds(tmp_path / "build" / "gds" / "cap_array_1to3.gds", "cap_array_1to3",
              {"cs_a": 2, "cs_b": 2, "ch_a": 6, "ch_b": 6})
