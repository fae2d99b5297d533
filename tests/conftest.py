# ---------------------------------------------------------------------------
# conftest.py: shared paths and ngspice folders for the tests
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "trim"))

from session import write_spiceinit   # noqa: E402


@pytest.fixture
def run_folder(tmp_path):
    """A run folder with a one-thread .spiceinit and no kit models."""
    write_spiceinit(tmp_path)
    return tmp_path


@pytest.fixture
def ngspice_batch(run_folder):
    def run(deck):
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_folder,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
        return run_folder
    return run
