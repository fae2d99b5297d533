# ---------------------------------------------------------------------------
# test_curves_response.py: known answers for the trimmed-code sweeps
# ---------------------------------------------------------------------------

import math
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "doc"))
import curves_response                                   # noqa: E402
from curves_common import CurveError                     # noqa: E402
from measure import MeasureError                         # noqa: E402

BLOCK_FARADS = 100e-12
HEADER       = [CASES / "synthetic_header.spice", CASES / "synthetic_cells.spice"]


def rc_output_s22(freq):
    """300 ohm across 0.2 pF behind two 100 pF blocks, against 100 ohm."""
    omega = 2 * math.pi * np.asarray(freq)
    load = 1 / (1 / 300.0 + 1j * omega * 0.2e-12) + 2 / (1j * omega * BLOCK_FARADS)
    return (load - 100.0) / (load + 100.0)


# ---------------------------------------------------------------- S22

def test_reverse_sweep_reads_a_known_rc_output(run_folder):
    log = []
    includes = HEADER + [CASES / "curves_output_rc.spice"]
    with curves_response.reverse_simulator(run_folder, includes, log) as simulator:
        freq, s22 = curves_response.reverse_sweep(simulator, 16, 8, 1.2, 4e9, 10e9, 4)
    assert freq == pytest.approx([4e9, 6e9, 8e9, 10e9])
    assert s22 == pytest.approx(rc_output_s22(freq), rel=1e-4, abs=1e-6)
    assert not log


def test_reverse_sweep_sees_the_output_not_the_input(run_folder):
    # the series attenuator shows 1/3 at both ports, the RC output does not
    includes = HEADER + [CASES / "series_attenuator.spice"]
    with curves_response.reverse_simulator(run_folder, includes, []) as simulator:
        freq, s22 = curves_response.reverse_sweep(simulator, 0, 0, 1.2, 7e9, 8e9, 3)
    load = 200.0 + 4 / (2j * math.pi * freq * BLOCK_FARADS)
    assert s22 == pytest.approx((load - 100.0) / (load + 100.0), rel=1e-4)


def test_output_reflection_of_a_matched_and_an_open_port():
    matched = {"v(lbp)": np.array([0.25]), "v(lbn)": np.array([-0.25])}
    opened = {"v(lbp)": np.array([0.5]), "v(lbn)": np.array([-0.5])}
    assert curves_response.output_reflection(matched) == pytest.approx([0.0], abs=1e-12)
    assert curves_response.output_reflection(opened) == pytest.approx([1.0])


def test_output_reflection_without_a_load_voltage_fails():
    with pytest.raises(MeasureError, match="v\\(lbn\\)"):
        curves_response.output_reflection({"v(lbp)": np.array([0.25])})


def test_output_reflection_of_garbled_values_fails():
    with pytest.raises(MeasureError):
        curves_response.output_reflection({"v(lbp)": np.array([np.nan]),
                                           "v(lbn)": np.array([0.1])})


def curve(levels_db):
    freq = np.linspace(6e9, 9e9, len(levels_db))
    return {"freq": freq, "s22": 10 ** (np.asarray(levels_db) / 20)}


@pytest.mark.parametrize("order", [("tt", "fast"), ("fast", "tt")])
def test_worst_s22_is_found_in_either_order(order):
    curves = {"tt": {"7g5": curve([-20, -18, -16, -14])},
              "fast": {"7g5": curve([-20, -11, -20, -20])}}
    curves = {corner: curves[corner] for corner in order}
    level, corner, key = curves_response.worst_s22(curves)
    assert (corner, key) == ("fast", "7g5")
    assert level == pytest.approx(-11.0)


def test_worst_s22_without_curves_fails():
    with pytest.raises(CurveError):
        curves_response.worst_s22({})


# ---------------------------------------------------------------- noise

def test_noise_sweep_reads_the_attenuator_at_every_point(run_folder):
    includes = HEADER + [CASES / "series_attenuator.spice"]
    with curves_response.noise_simulator(run_folder, includes, []) as simulator:
        freq, nf_db = curves_response.noise_sweep(simulator, 16, 8, 1.2, 27.0, 6e9, 9e9, 4)
    assert freq == pytest.approx([6e9, 7e9, 8e9, 9e9])
    assert nf_db == pytest.approx([10 * math.log10(1 + 300.15 / 290)] * 4, abs=0.01)


def test_noise_check_fails_away_from_the_logged_figure():
    freq = np.array([7e9, 8e9])
    curves_response.check_noise("7g5", freq, np.array([10.0, 11.0]), 7.5e9, 10.52)
    with pytest.raises(CurveError, match="7g5"):
        curves_response.check_noise("7g5", freq, np.array([10.0, 11.0]), 7.5e9, 10.8)


# ---------------------------------------------------------------- trim run

class Sweep:
    def __init__(self, centre):
        self.freq = np.linspace(6e9, 9e9, 301)
        self.s21 = 5.0 / (1 + 4j * (self.freq / centre - centre / self.freq))


def test_centre_check_takes_the_same_codes_and_fails_on_others():
    sweep = Sweep(7.5e9)
    curves_response.check_centre("7g5", sweep, {"fc": 7.5e9, "s21_db": 20 * math.log10(5)})
    with pytest.raises(CurveError, match="7g5"):
        curves_response.check_centre("7g5", sweep, {"fc": 7.7e9, "s21_db": 20 * math.log10(5)})


def test_header_values_are_read(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* fast\n.temp 85\n.param vdd=1.58\n.param vdig=1.32\n")
    assert curves_response.header_values(path) == (85.0, 1.32)


@pytest.mark.parametrize("text", [
    ".param vdig=1.2\n",
    ".temp 27\n.temp 85\n.param vdig=1.2\n",
    ".temp hot\n.param vdig=1.2\n",
])
def test_garbled_header_fails(tmp_path, text):
    path = tmp_path / "header.spice"
    path.write_text(text)
    with pytest.raises(CurveError):
        curves_response.header_values(path)


def write_run(folder, corner, nf_lines):
    run = folder / "spec" / "trim" / corner
    run.mkdir(parents=True)
    (run / "header.spice").write_text(".temp 27\n.param vdig=1.2\n")
    (run / "cells.spice").write_text("* none\n")
    lines = [f"measured {key}: fcode 16, qcode 8, fc {value:g}, s21_db 15, bw 1e+09, s11_db -14"
             for key, value in (("6g5", 6.5e9), ("7g5", 7.5e9), ("8g5", 8.5e9))]
    (run / "trim.log").write_text("\n".join(lines + nf_lines) + "\n")


def test_trim_run_reads_codes_and_noise(tmp_path):
    write_run(tmp_path, "tt", ["nf 6g5: 10.1 dB", "nf 7g5: 10.6 dB", "nf 8g5: 11.0 dB"])
    run = curves_response.trim_run(tmp_path, "tt")
    assert run["results"]["7g5"]["fcode"] == 16
    assert run["noise"] == {"6g5": 10.1, "7g5": 10.6, "8g5": 11.0}
    assert (run["temp"], run["vdig"]) == (27.0, 1.2)


def test_trim_run_without_a_noise_line_fails(tmp_path):
    write_run(tmp_path, "tt", ["nf 6g5: 10.1 dB", "nf 8g5: 11.0 dB"])
    with pytest.raises(CurveError, match="7g5"):
        curves_response.trim_run(tmp_path, "tt")


def test_trim_run_with_a_garbled_noise_line_fails(tmp_path):
    write_run(tmp_path, "tt", ["nf 6g5: 10.1 dB", "nf 7g5: ten dB", "nf 8g5: 11.0 dB"])
    with pytest.raises(CurveError, match="ten"):
        curves_response.trim_run(tmp_path, "tt")


def test_trim_run_of_another_corner_fails(tmp_path):
    write_run(tmp_path, "tt", ["nf 6g5: 10.1 dB", "nf 7g5: 10.6 dB", "nf 8g5: 11.0 dB"])
    with pytest.raises(CurveError, match="slow"):
        curves_response.trim_run(tmp_path, "slow")
