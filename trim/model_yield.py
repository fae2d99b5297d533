# ---------------------------------------------------------------------------
# model_yield.py: the production trim run on the model's seeds
# ---------------------------------------------------------------------------

import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import search                                         # noqa: E402
from measure import MeasureError                      # noqa: E402
from search import Search, Sweep                      # noqa: E402
from trim import BANDWIDTH_BOUNDS, TARGETS            # noqa: E402

WITHIN_PCT = (2.0, 1.0)
S21_LIMITS = (13.0, 17.0)


class ModelPart:
    """One seed of the model, answering the trim's AC requests with its
    second-order response at each code pair."""

    def __init__(self, figures):
        missing = [(fcode, qcode) for fcode in range(search.F_CODES)
                   for qcode in range(search.Q_CODES) if (fcode, qcode) not in figures]
        if missing:
            raise MeasureError(f"the model part lacks {len(missing)} code pairs, "
                               f"{missing[0]} first")
        self.figures = figures

    def ac(self, fcode, qcode, start, stop, points):
        fc, q, gain_db = self.figures[(fcode, qcode)]
        freq = np.linspace(start, stop, points)
        x = freq / fc
        return Sweep(freq, 10 ** (gain_db / 20) / (1 + 1j * q * (x - 1 / x)))


def parts(sweep):
    """The sweep's figures grouped by seed."""
    grouped = defaultdict(dict)
    for (seed, fcode, qcode), figures in sweep.items():
        grouped[seed][(fcode, qcode)] = figures
    return {seed: ModelPart(figures) for seed, figures in sorted(grouped.items())}


def trim_part(part):
    """Trimmed codes, fc error and S21 of each target, or the reason a trim stopped."""
    results = {}
    for key, target in TARGETS.items():
        try:
            trimmed = Search(part, target, bandwidth_bound=BANDWIDTH_BOUNDS.get(key)).run()
        except MeasureError as error:
            results[key] = {"stopped": str(error)}
            continue
        fc, _, gain_db = part.figures[(trimmed.fcode, trimmed.qcode)]
        results[key] = {"fcode": trimmed.fcode, "qcode": trimmed.qcode,
                        "error_pct": 100.0 * (fc / target - 1.0), "s21_db": gain_db}
    return results


def summary(trims):
    """Share of seeds trimmed within each bound, by target and for all three."""
    if not trims:
        raise MeasureError("no seeds to sum up")
    rows = []
    for key in [*TARGETS, "all"]:
        keys = list(TARGETS) if key == "all" else [key]
        row = {"target": key, "seeds": len(trims)}
        for bound in WITHIN_PCT:
            row[f"within_{bound:g}_pct"] = sum(
                all("error_pct" in trim[k] and abs(trim[k]["error_pct"]) <= bound for k in keys)
                for trim in trims.values()) / len(trims)
        row["s21_in_limits"] = sum(
            all("s21_db" in trim[k] and S21_LIMITS[0] <= trim[k]["s21_db"] <= S21_LIMITS[1]
                for k in keys)
            for trim in trims.values()) / len(trims)
        row["stopped"] = sum(any("stopped" in trim[k] for k in keys) for trim in trims.values())
        errors = [trim[k]["error_pct"] for trim in trims.values() for k in keys
                  if "error_pct" in trim[k]]
        gains = [trim[k]["s21_db"] for trim in trims.values() for k in keys if "s21_db" in trim[k]]
        row["worst_error_pct"] = max(errors, key=abs) if errors else float("nan")
        row["s21_min_db"] = min(gains) if gains else float("nan")
        row["s21_max_db"] = max(gains) if gains else float("nan")
        rows.append(row)
    return rows
