# ---------------------------------------------------------------------------
# test_block_benches.py: known answers for the drawn cells' benches
# ---------------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from conftest import CASES, ROOT
from session import write_spiceinit

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS   = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
HEADER   = [".lib {}/cornerMOSlv.lib mos_tt", ".lib {}/cornerRES.lib res_typ",
            ".lib {}/cornerHBT.lib hbt_typ", ".temp 27", ".param vdd=1.5"]


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def run_bench(folder, bench, standins=CASES / "block_standins.spice"):
    body = (ROOT / "benches" / bench).read_text().splitlines()
    deck = [f"* {bench} on stand-in cells"]
    deck += [line.format(MODELS) for line in HEADER]
    deck += [f".include {standins}"]
    deck += body[1:]
    path = folder / bench
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    return result, figures(result.stdout)


@pytest.fixture
def kit_folder(tmp_path):
    if not MODELS.is_dir():
        pytest.fail(f"no kit models at {MODELS}")
    write_spiceinit(tmp_path, PDK_ROOT)
    return tmp_path


def test_qctl_bench_reads_channel_and_load(kit_folder):
    result, found = run_bench(kit_folder, "qctl_block.spice")
    assert result.returncode == 0, result.stdout + result.stderr
    assert found["r_on_ohm"] == pytest.approx(50.0, rel=1e-3)
    assert found["c_off_ff"] == pytest.approx(100.0, rel=1e-3)
    assert found["c_pn_off_ff"] == pytest.approx(20.0, rel=1e-3)
    assert found["c_load_ff"] == pytest.approx(140.0, rel=1e-3)


def test_input_bench_reads_return_loss(kit_folder):
    result, found = run_bench(kit_folder, "input_block.spice")
    assert result.returncode == 0, result.stdout + result.stderr
    assert found["s11_db"] == pytest.approx(20 * math.log10(0.2), abs=0.01)
    assert found["r_in_ohm"] == pytest.approx(150.0, rel=1e-3)
    assert abs(found["x_in_ohm"]) < 0.1


def test_gain_bench_reads_gain_and_phase(kit_folder):
    result, found = run_bench(kit_folder, "gain_block.spice")
    assert result.returncode == 0, result.stdout + result.stderr
    assert found["gain_db"] == pytest.approx(20 * math.log10(2.0), abs=0.01)
    assert abs(abs(found["phase_deg"]) - 180.0) < 0.5


def test_bench_without_its_cell_fails(kit_folder, tmp_path):
    empty = tmp_path / "no_cells.spice"
    empty.write_text("* no cells\n")
    result, found = run_bench(kit_folder, "gain_block.spice", standins=empty)
    assert result.returncode != 0 or "gain_db" not in found
