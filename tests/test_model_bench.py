# ---------------------------------------------------------------------------
# test_model_bench.py: the model bench's tables, spread and error
# ---------------------------------------------------------------------------

import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from measure import MeasureError
from search import Sweep
from trim import BenchError

sys.path.insert(0, str(ROOT / "benches"))

import model_bench   # noqa: E402

HEADER = (CASES / "model_header.spice").read_text()


class Resonator:
    """Second-order bandpass with a known centre, Q and peak a code pair."""

    def __init__(self, base=4.4e9, step=1.025, q=4.0, peak_db=12.0):
        self.base, self.step, self.q, self.peak_db = base, step, q, peak_db
        self.calls = 0

    def fc(self, fcode, qcode):
        return self.base * self.step ** fcode * (1 + 0.002 * qcode)

    def ac(self, fcode, qcode, start, stop, points):
        self.calls += 1
        freq = np.linspace(start, stop, points)
        x = freq / self.fc(fcode, qcode)
        return Sweep(freq, 10 ** (self.peak_db / 20) / (1 + 1j * self.q * (x - 1 / x)))


# ---------------------------------------------------------------- transistor figures

def test_response_reads_centre_q_and_peak():
    device = Resonator(q=6.0, peak_db=14.0)
    fc, q, gain = model_bench.response(device, 10, 8, device.fc(10, 8))
    assert fc == pytest.approx(device.fc(10, 8), rel=2e-4)
    assert q == pytest.approx(6.0, rel=0.02)
    assert gain == pytest.approx(14.0, abs=0.01)


def test_response_follows_a_peak_outside_its_first_window():
    device = Resonator(q=3.0)
    for wrong in (0.4, 2.5):
        fc, _, _ = model_bench.response(device, 20, 0, device.fc(20, 0) * wrong)
        assert fc == pytest.approx(device.fc(20, 0), rel=2e-4)


def test_response_gives_up_after_its_windows():
    class Flat(Resonator):
        def ac(self, fcode, qcode, start, stop, points):
            freq = np.linspace(start, stop, points)
            return Sweep(freq, freq / stop)

    with pytest.raises(MeasureError):
        model_bench.response(Flat(), 0, 0, 5e9)


def test_measure_codes_guesses_from_the_nearest_code():
    device = Resonator(step=1.03)
    log = []
    results = model_bench.measure_codes(device, [(0, 5), (1, 5), (31, 5)], log)
    for pair, (fc, _, _) in results.items():
        assert fc == pytest.approx(device.fc(*pair), rel=2e-4)
    assert len(log) == 3


# ---------------------------------------------------------------- header

def test_mismatch_header_switches_sections_and_seed():
    text = model_bench.mismatch_header(HEADER, 4)
    assert "cornerMOSlv.lib mos_tt_mismatch" in text
    assert "cornerHBT.lib hbt_wcs_mismatch" in text
    assert "cornerDIO.lib dio_tt\n" in text
    assert ".option seed=4 rshunt=1e9" in text
    assert "seed=1" not in text


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("cornerCAP.lib cap_typ\n", ""),
    lambda text: text.replace(".option seed=1 rshunt=1e9\n", ""),
    lambda text: text + ".option seed=2\n",
    lambda text: text.replace("res_typ", "res_typ_mismatch"),
])
def test_mismatch_header_refuses_an_unexpected_header(damage):
    with pytest.raises(BenchError):
        model_bench.mismatch_header(damage(HEADER), 3)


def test_hbt_section():
    assert model_bench.hbt_section(HEADER) == "hbt_wcs"
    with pytest.raises(BenchError):
        model_bench.hbt_section(HEADER.replace("hbt_wcs", "hbt_nokit"))
    with pytest.raises(BenchError):
        model_bench.hbt_section(HEADER.replace("cornerHBT", "cornerXXX"))


# ---------------------------------------------------------------- spread

def test_spread_splits_common_and_tilted_parts():
    nominal = {0: (4e9, 10.0), 16: (6e9, 12.0), 31: (9e9, 8.0)}

    def seed(common, tilt, gain):
        return {code: (fc * (1 + common + tilt * (2 * code / 31 - 1)), level + gain)
                for code, (fc, level) in nominal.items()}

    samples = [seed(0.01, 0.004, 0.2), seed(-0.03, -0.002, -0.2)]
    sigma_fc, sigma_tilt, sigma_gain = model_bench.spread(nominal, samples)
    assert sigma_fc == pytest.approx(np.sqrt((0.01 ** 2 + 0.03 ** 2) / 2), rel=1e-9)
    assert sigma_tilt == pytest.approx(np.sqrt((0.004 ** 2 + 0.002 ** 2) / 2), rel=1e-9)
    assert sigma_gain == pytest.approx(0.2, rel=1e-9)

    # a tilt alone is no common move
    sigma_fc, sigma_tilt, _ = model_bench.spread(nominal, [seed(0, 0.01, 0), seed(0, -0.01, 0)])
    assert sigma_fc == pytest.approx(0, abs=1e-12)
    assert sigma_tilt == pytest.approx(0.01, rel=1e-9)


@pytest.mark.parametrize("samples", [
    [{0: (4e9, 10.0), 16: (6e9, 12.0)}],
    [{0: (4e9, 10.0), 16: (6e9, 12.0)}, {0: (4e9, 10.0)}],
])
def test_spread_refuses_short_or_unequal_runs(samples):
    with pytest.raises(MeasureError):
        model_bench.spread({0: (4e9, 10.0), 16: (6e9, 12.0)}, samples)


# ---------------------------------------------------------------- table and sweep

def test_write_table_lays_out_a_full_grid(tmp_path):
    table = {(f, q): (4e9 + f * 1e8 + q * 1e6, 2.0 + q, 10.0 + q) for f in (0, 31) for q in (0, 15)}
    path = tmp_path / "table.txt"
    model_bench.write_table(path, -40.0, 4.52, table, (0.004, 0.002, 0.3))
    lines = path.read_text().splitlines()
    assert lines[0].split() == ["-40", "4.52", "8.4e-07", "1.5e-07"]
    assert lines[1:4] == ["2 2", "0 31", "0 15"]
    assert [line.split()[:2] for line in lines[4:8]] == [["0", "0"], ["0", "15"],
                                                         ["31", "0"], ["31", "15"]]
    assert float(lines[7].split()[2]) == pytest.approx(4e9 + 31e8 + 15e6)
    assert len(lines) == 9
    del table[(31, 15)]
    with pytest.raises(BenchError):
        model_bench.write_table(path, 27.0, 3.56, table, (0.0, 0.0, 0.0))


def test_read_sweep_reads_lines_and_count(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("0 9 3 5.5e9 2.5 11.0\n0 11 8 5.8e9 4.0 13.5\nend 2\n")
    sweep = model_bench.read_sweep(path, seeds={0})
    assert sweep[(0, 11, 8)] == (5.8e9, 4.0, 13.5)


@pytest.mark.parametrize("text", [
    "",
    "0 9 3 5.5e9 2.5 11.0\n",
    "0 9 3 5.5e9 2.5 11.0\nend 2\n",
    "0 9 3 5.5e9 2.5\nend 1\n",
    "0 9 3 nan 2.5 11.0\nend 1\n",
    "0 9 3 5.5e9 2.5 11.0\n0 9 3 5.5e9 2.5 11.0\nend 2\n",
    "1 9 3 5.5e9 2.5 11.0\nend 1\n",
])
def test_read_sweep_refuses_garbled_output(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        model_bench.read_sweep(path, seeds={0})


def test_read_sweep_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.read_sweep(tmp_path / "none.txt")


# ---------------------------------------------------------------- fc error

@pytest.mark.parametrize("order", [1, -1])
def test_fc_error_picks_the_largest_difference_either_sign(order):
    transistors = {(9, 3): 5.0e9, (11, 8): 6.0e9, (13, 13): 7.0e9}
    model = {(9, 3): 5.05e9, (11, 8): 6.0e9 * (1 - order * 0.02), (13, 13): 7.07e9}
    worst, pair, errors = model_bench.fc_error_pct(model, transistors)
    assert pair == (11, 8)
    assert worst == pytest.approx(-order * 2.0, rel=1e-9)
    assert errors[(9, 3)] == pytest.approx(1.0, rel=1e-9)


def test_fc_error_is_relative_to_the_transistors():
    worst, _, _ = model_bench.fc_error_pct({(9, 3): 6.0e9}, {(9, 3): 5.0e9})
    assert worst == pytest.approx(20.0)


def test_fc_error_refuses_missing_figures():
    with pytest.raises(MeasureError):
        model_bench.fc_error_pct({(9, 3): 5e9}, {(9, 3): 5e9, (11, 3): 6e9})
    with pytest.raises(MeasureError):
        model_bench.fc_error_pct({(9, 3): 5e9}, {})
