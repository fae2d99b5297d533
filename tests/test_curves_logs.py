# ---------------------------------------------------------------------------
# test_curves_logs.py: compression, drift and tune logs of the curves
# ---------------------------------------------------------------------------

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "doc"))
import curves_compression                               # noqa: E402
import curves_drift                                     # noqa: E402
import curves_tune                                      # noqa: E402
from curves_common import CurveError                    # noqa: E402

# 15 dB flat, then 0.5 dB less a level from -33 dBm: 1 dB down at -30 dBm
GAINS = [15.0, 15.0, 15.0, 15.0, 15.0, 14.5, 14.0, 13.5, 13.0]


def p1db_line(key, p1db=-30.0, gains=GAINS):
    return f"p1db {key}: {p1db:.3f} dBm, gains " + " ".join(f"{gain:.2f}" for gain in gains)


def p1db_log(**changes):
    lines = {key: p1db_line(key) for key in curves_compression.CASES}
    lines.update(changes)
    return "\n".join(["--- 6g5", "trimmed 6g5: f 15 q 10", *lines.values(), "wall time: ac 1 s"])


# ---------------------------------------------------------------- compression

def test_staircases_are_read_with_their_p1db():
    cases = curves_compression.read_staircases(p1db_log())
    assert set(cases) == set(curves_compression.CASES)
    assert cases["7g5"]["p1db"] == -30.0
    assert cases["7g5"]["gains"] == GAINS


def test_p1db_that_its_gains_do_not_give_fails():
    with pytest.raises(CurveError, match="8g5"):
        curves_compression.read_staircases(p1db_log(**{"8g5": p1db_line("8g5", p1db=-33.0)}))


@pytest.mark.parametrize("line", [
    p1db_line("7g5", gains=GAINS[:-1]),
    p1db_line("7g5").replace("14.00", "14.0x"),
])
def test_short_or_garbled_staircase_fails(line):
    with pytest.raises(CurveError, match="7g5"):
        curves_compression.read_staircases(p1db_log(**{"7g5": line}))


def test_missing_case_fails():
    text = "\n".join(line for line in p1db_log().splitlines() if "6g5_17db" not in line)
    with pytest.raises(CurveError, match="6g5_17db"):
        curves_compression.read_staircases(text)


def test_failed_trim_fails():
    with pytest.raises(CurveError, match="failed"):
        curves_compression.read_staircases(p1db_log() + "\nfailed: no convergence")


# ---------------------------------------------------------------- drift

def deck(temp, vdd):
    return f"* run at tt\n.temp {temp}\n.param vdd={vdd}\n.param vdig=1.2\n"


def test_condition_is_read_from_the_deck():
    assert curves_drift.condition(deck("-40.0", "1.5")) == (-40.0, 1.5)
    assert curves_drift.condition(deck("85", "1.58") + ".param vdd=1.58\n") == (85.0, 1.58)


@pytest.mark.parametrize("text", [".param vdd=1.5\n", deck("cold", "1.5"),
                                  deck("27", "1.5") + ".temp 85\n",
                                  deck("27", "1.5") + ".param vdd=1.43\n"])
def test_garbled_deck_fails(text):
    with pytest.raises(CurveError):
        curves_drift.condition(text)


def sweeps(nominal=None):
    base = [5.0 + 0.1 * code for code in range(32)]
    temperature = {(temp, 1.5): [value * (1 + temp / 1000) for value in base]
                   for temp in (-40.0, 27.0, 85.0)}
    supply = {(27.0, vdd): [value * (1 + 27.0 / 1000) * (1 + (vdd - 1.5) / 10) for value in base]
              for vdd in (1.43, 1.5, 1.58)}
    if nominal is not None:
        supply[(27.0, 1.5)] = nominal
    return temperature, supply


def test_moves_are_taken_from_27_c_and_1v5():
    curves = curves_drift.merge(*sweeps())
    moves = curves_drift.moves_pct(curves, 16)
    assert moves[(85.0, 1.5)] == pytest.approx(100 * (1.085 / 1.027 - 1))
    assert moves[(-40.0, 1.5)] == pytest.approx(100 * (0.96 / 1.027 - 1))
    assert moves[(27.0, 1.58)] == pytest.approx(0.8)
    assert moves[(27.0, 1.5)] == 0.0


def test_sweeps_that_differ_at_nominal_fail():
    with pytest.raises(CurveError, match="differ"):
        curves_drift.merge(*sweeps(nominal=[6.0] * 32))


def test_missing_temperature_fails():
    temperature, supply = sweeps()
    del temperature[(85.0, 1.5)]
    with pytest.raises(CurveError, match="temperature"):
        curves_drift.merge(temperature, supply)


# ---------------------------------------------------------------- tune

def test_missing_tune_log_names_the_corner(tmp_path):
    log = tmp_path / "spec" / "tunesweep" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("\n".join(f"fc_code{code}_ghz = {5 + 0.1 * code}" for code in range(32)))
    with pytest.raises(CurveError, match="slow"):
        curves_tune.read_curves(tmp_path)
