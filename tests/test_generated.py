# ------------------------------------------------------------
# test_generated.py: DAC schematics match their generators
# ------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("cell", ["pl_fdac", "pl_qdac"])
def test_committed_schematic_is_the_generator_output(cell, tmp_path):
    generator = ROOT / "xschem" / "gen" / f"gen_{cell[3:]}.py"
    built = tmp_path / f"{cell}.sch"
    subprocess.run([sys.executable, str(generator), str(built)], check=True, cwd=ROOT)
    assert built.read_text() == (ROOT / "xschem" / f"{cell}.sch").read_text()
