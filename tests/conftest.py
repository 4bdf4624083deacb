import shutil
from pathlib import Path

import pytest

RUNS = Path(__file__).resolve().parents[1] / "build" / "runs"


@pytest.fixture
def run_dir(request):
    """An empty run folder of the test's own under build/runs."""
    folder = RUNS / request.node.name
    shutil.rmtree(folder, ignore_errors=True)
    return folder
