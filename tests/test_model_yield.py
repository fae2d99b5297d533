# ---------------------------------------------------------------------------
# test_model_yield.py: trims of model parts and their summary
# ---------------------------------------------------------------------------

import sys

import numpy as np
import pytest

from conftest import ROOT
from measure import MeasureError

sys.path.insert(0, str(ROOT / "benches"))

import model_record   # noqa: E402
import model_yield    # noqa: E402


def figures(scale=1.0, gain_offset=0.0):
    """A part whose fc rises 2.5% a frequency code and 0.2% a Q code, and
    whose S21 rises 0.8 dB a Q code."""
    return {(fcode, qcode): (4.4e9 * scale * 1.025 ** fcode * (1 + 0.002 * qcode),
                             2.0 + 0.5 * qcode, 9.0 + 0.8 * qcode + gain_offset)
            for fcode in range(32) for qcode in range(16)}


def test_model_part_answers_its_bandpass():
    part = model_yield.ModelPart(figures())
    fc, q, gain = part.figures[(10, 4)]
    sweep = part.ac(10, 4, fc * 0.9, fc * 1.1, 201)
    level = 20 * np.log10(np.abs(sweep.s21))
    assert level.max() == pytest.approx(gain, abs=1e-3)
    assert sweep.freq[np.argmax(level)] == pytest.approx(fc, rel=1e-3)
    x = 1.05
    assert 20 * np.log10(abs(part.ac(10, 4, fc * x, fc * x, 1).s21[0])) == pytest.approx(
        gain - 10 * np.log10(1 + (q * (x - 1 / x)) ** 2), abs=1e-9)


def test_model_part_refuses_a_missing_code_pair():
    table = figures()
    del table[(31, 15)]
    with pytest.raises(MeasureError):
        model_yield.ModelPart(table)


def test_trim_part_lands_near_each_target():
    results = model_yield.trim_part(model_yield.ModelPart(figures()))
    for key, target in model_yield.TARGETS.items():
        assert abs(results[key]["error_pct"]) < 1.3
        assert abs(results[key]["s21_db"] - 15.0) < 0.5
        assert 4.4e9 * 1.025 ** results[key]["fcode"] == pytest.approx(target, rel=0.03)


def test_trim_part_follows_a_shifted_part():
    nominal = model_yield.trim_part(model_yield.ModelPart(figures()))
    shifted = model_yield.trim_part(model_yield.ModelPart(figures(scale=1.05)))
    for key in model_yield.TARGETS:
        assert shifted[key]["fcode"] == nominal[key]["fcode"] - 2


def trims(errors, gains):
    return {seed: {key: {"fcode": 0, "qcode": 0, "error_pct": error, "s21_db": gain}
                   for key in model_yield.TARGETS}
            for seed, (error, gain) in enumerate(zip(errors, gains))}


@pytest.mark.parametrize("errors", [(0.5, -1.5, 2.5), (2.5, -1.5, 0.5)])
def test_summary_counts_bounds_and_picks_the_worst_either_order(errors):
    rows = {row["target"]: row for row in model_yield.summary(trims(errors, (15.0, 17.5, 12.0)))}
    row = rows["7g5"]
    assert row["seeds"] == 3
    assert row["within_2_pct"] == pytest.approx(2 / 3)
    assert row["within_1_pct"] == pytest.approx(1 / 3)
    assert row["s21_in_limits"] == pytest.approx(1 / 3)
    assert row["worst_error_pct"] == 2.5
    assert (row["s21_min_db"], row["s21_max_db"]) == (12.0, 17.5)
    assert rows["all"]["within_2_pct"] == pytest.approx(2 / 3)


def test_summary_counts_a_stopped_trim_as_a_miss():
    results = trims((0.5, 0.2), (15.0, 15.0))
    results[1]["8g5"] = {"stopped": "out of range"}
    rows = {row["target"]: row for row in model_yield.summary(results)}
    assert rows["8g5"]["within_2_pct"] == 0.5
    assert rows["8g5"]["stopped"] == 1
    assert rows["all"]["within_2_pct"] == 0.5
    assert rows["6g5"]["within_2_pct"] == 1.0


def test_summary_refuses_no_seeds():
    with pytest.raises(MeasureError):
        model_yield.summary({})


def test_parts_group_by_seed_and_refuse_a_short_seed():
    sweep = {(seed, *pair): value for seed in (0, 1) for pair, value in figures().items()}
    parts = model_yield.parts(sweep)
    assert sorted(parts) == [0, 1]
    del sweep[(1, 5, 5)]
    with pytest.raises(MeasureError):
        model_yield.parts(sweep)


def test_corner_tables_need_each_corner_figure_and_table(tmp_path):
    for corner in model_record.CORNERS:
        run = tmp_path / "spec" / "model" / corner
        run.mkdir(parents=True)
        (run / "command.log").write_text("fc_error_pct = 0.19\n")
        (run / "model_table.txt").write_text("0\n")
    assert set(model_record.corner_tables(tmp_path)) == set(model_record.CORNERS)

    (tmp_path / "spec" / "model" / "slow" / "command.log").write_text("failed\n")
    with pytest.raises(MeasureError):
        model_record.corner_tables(tmp_path)
    (tmp_path / "spec" / "model" / "slow" / "command.log").write_text("fc_error_pct = 0.1\n")
    (tmp_path / "spec" / "model" / "fast" / "model_table.txt").unlink()
    with pytest.raises(MeasureError):
        model_record.corner_tables(tmp_path)
