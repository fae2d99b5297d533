#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# curves_compression.py: S21 against input power at trimmed codes
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from curves_common import (CORNERS, ROOT, STYLES, TARGETS, CurveError, pyplot,   # noqa: E402
                           revision, save, write_csv)

import measure                                                      # noqa: E402
import summary                                                      # noqa: E402
import trim                                                         # noqa: E402
from measure import MeasureError                                    # noqa: E402

COMMAND      = "doc/curves_compression.py"
CASES        = (*TARGETS, "6g5_17db")
LINE         = re.compile(r"^p1db (\w+): (\S+) dBm, gains (.*)$")
P1DB_LIMIT   = -36.0

# the log gives gains to 0.01 dB, so the recomputed P1dB moves slightly
P1DB_SLACK   = 0.05


def read_staircases(text, name="log"):
    """P1dB and staircase gains of every case in one p1db trim log."""
    levels = list(trim.P1DB_LEVELS)
    found = {}
    for line in text.splitlines():
        if line.startswith("failed:"):
            raise CurveError(f"{name}: {line}")
        match = LINE.match(line.strip())
        if not match:
            continue
        key, value, rest = match.groups()
        if key in found:
            raise CurveError(f"{name}: case {key} appears twice")
        try:
            p1db = float(value)
            gains = [float(gain) for gain in rest.split()]
        except ValueError:
            raise CurveError(f"{name}: unreadable p1db line of {key}") from None
        if len(gains) != len(levels):
            raise CurveError(f"{name}: {key} has {len(gains)} gains for {len(levels)} levels")
        try:
            again = measure.p1db_dbm(levels, gains)
        except MeasureError as error:
            raise CurveError(f"{name}: {key}: {error}") from None
        if abs(again - p1db) > P1DB_SLACK:
            raise CurveError(f"{name}: {key} logs {p1db:.3f} dBm, its gains give {again:.3f} dBm")
        found[key] = {"p1db": p1db, "gains": gains}
    missing = [key for key in CASES if key not in found]
    if missing:
        raise CurveError(f"{name}: no p1db line for {', '.join(missing)}")
    return found


def read_run(out, corner):
    path = Path(out) / "spec" / "p1db" / corner / "trim.log"
    if not path.is_file():
        raise CurveError(f"no p1db log at {path} "
                         f"(signoff sim signoff/pesto_loop.toml p1db --corner {corner})")
    staircases = read_staircases(path.read_text(), path)
    codes = summary.read_log(path)
    for key, case in staircases.items():
        if key not in codes:
            raise CurveError(f"{path}: no measured line for {key}")
        case.update(fcode=codes[key]["fcode"], qcode=codes[key]["qcode"],
                    s21_db=codes[key]["s21_db"])
    return staircases


def plot(runs, path, source):
    plt = pyplot()
    figure, axes = plt.subplots(1, len(runs), figsize=(8.0, 3.0), sharey=True)
    for axis, (corner, cases) in zip(axes, runs.items()):
        for key in TARGETS:
            case = cases[key]
            line, = axis.plot(trim.P1DB_LEVELS, case["gains"], STYLES[key], marker="o",
                              markersize=2.5,
                              label=f"{TARGETS[key]} GHz (f {case['fcode']}, q {case['qcode']}), "
                                    f"P1dB {case['p1db']:.1f} dBm")
            axis.plot([case["p1db"]], [case["gains"][0] - 1.0], marker="x",
                      color=line.get_color())
        axis.axvline(P1DB_LIMIT, color="black", linewidth=0.6)
        axis.set_title(f"S21 against input power at {corner}")
        axis.set_xlabel("input power (dBm)")
        axis.grid(True)
        axis.legend(loc="lower left", fontsize=5.5)
    axes[0].set_ylabel("S21 at the trimmed centre (dB)")
    save(figure, path, source)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compression curves from the p1db trim logs.")
    parser.add_argument("run", type=Path,
                        help="--out folder of the p1db run at tt, slow and fast")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)

    try:
        runs = {corner: read_run(args.run, corner) for corner in CORNERS}
        commands = (f"signoff sim signoff/pesto_loop.toml p1db --corner {','.join(CORNERS)} "
                    f"--samples 0 --out {args.run}")
        rows = []
        for corner, cases in runs.items():
            for key in CASES:
                case = cases[key]
                for level, gain in zip(trim.P1DB_LEVELS, case["gains"]):
                    rows.append((corner, key, case["fcode"], case["qcode"], f"{case['p1db']:.3f}",
                                 f"{level:g}", f"{gain:.2f}"))
        write_csv(args.doc / "compression.csv", COMMAND, commands,
                  ("corner", "case", "fcode", "qcode", "p1db_dbm", "pin_dbm", "s21_db"), rows)
        plot(runs, args.doc / "compression.png",
             f"{COMMAND} on p1db trims at tt, slow, fast; commit {revision()}")
    except (CurveError, OSError, summary.SummaryError) as error:
        print(f"curves_compression.py: {error}", file=sys.stderr)
        return 1

    for corner, cases in runs.items():
        print(f"{corner}: " + ", ".join(f"{key} f {case['fcode']} q {case['qcode']} "
                                        f"{case['p1db']:.2f} dBm" for key, case in cases.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
