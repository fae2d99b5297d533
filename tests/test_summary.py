# ---------------------------------------------------------------------------
# test_summary.py: make trim summary and its failure cases
# ---------------------------------------------------------------------------

import shutil

import pytest

from conftest import CASES
import summary
from summary import SummaryError

NOMINAL_LOG = CASES / "trim_tt.log"
SAMPLE_LOG = CASES / "trim_sample.log"


@pytest.fixture
def trim_run(tmp_path):
    """A spec folder laid out as signoff sim leaves it, with two samples."""
    for name, log in (("tt", NOMINAL_LOG), ("tt_sample_1", SAMPLE_LOG), ("tt_sample_2", SAMPLE_LOG)):
        run = tmp_path / "trim" / name
        run.mkdir(parents=True)
        shutil.copy(log, run / "trim.log")
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# ---------------------------------------------------------------- known logs

def test_nominal_log_reads_codes_and_figures():
    results = summary.read_log(NOMINAL_LOG)
    assert results["6g5"]["fcode"] == 11 and results["6g5"]["qcode"] == 9
    assert results["7g5"]["fcode"] == 18 and results["7g5"]["qcode"] == 10
    assert results["8g5"]["fcode"] == 25 and results["8g5"]["qcode"] == 12
    assert results["7g5"]["fc"] == pytest.approx(7.50381e9)
    assert results["7g5"]["s21_db"] == pytest.approx(14.9756)
    assert results["7g5"]["bw"] == pytest.approx(1.34585e9)


def test_printed_table_is_in_ghz(trim_run, capsys):
    assert summary.main([str(trim_run)]) == 0
    output = capsys.readouterr().out
    assert "         7.5     18     10    7.5038    14.976    1.3458" in output
    assert "         8.5     25     12    8.4963    15.572    1.2149" in output
    assert "2 mismatch samples" in output


def test_samples_are_read_in_seed_order(trim_run):
    (trim_run / "trim" / "tt_sample_10").mkdir()
    shutil.copy(SAMPLE_LOG, trim_run / "trim" / "tt_sample_10" / "trim.log")
    names = [path.name for path in summary.run_folders(trim_run / "trim")]
    assert names == ["tt", "tt_sample_1", "tt_sample_2", "tt_sample_10"]


# ---------------------------------------------------------------- bad input

def test_missing_target_fails(trim_run):
    path = trim_run / "trim" / "tt_sample_2" / "trim.log"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("measured 8g5")))
    with pytest.raises(SummaryError, match="tt_sample_2.*no measured line for 8g5"):
        summary.summarize(trim_run)


def test_missing_nominal_log_fails(trim_run, capsys):
    (trim_run / "trim" / "tt" / "trim.log").unlink()
    assert summary.main([str(trim_run)]) == 1
    assert "no trim log" in capsys.readouterr().err


def test_failed_trim_fails(trim_run):
    path = trim_run / "trim" / "tt_sample_1" / "trim.log"
    path.write_text(path.read_text() + "failed: ngspice exited with 1\n")
    with pytest.raises(SummaryError, match="failed: ngspice"):
        summary.summarize(trim_run)


@pytest.mark.parametrize("old, new", [("fc 7.50381e+09", "fc 7.50381e+09x"),
                                      ("qcode 10, ", ""),
                                      ("bw 1.34585e+09", "bw1.34585e+09")])
def test_garbled_measured_line_fails(tmp_path, old, new):
    path = tmp_path / "trim.log"
    shutil.copy(NOMINAL_LOG, path)
    edit(path, old, new)
    with pytest.raises(SummaryError, match="target 7g5"):
        summary.read_log(path)
