#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# curves_tune.py: tune curves at tt, slow and fast
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from curves_common import (CORNERS, COLOURS, ROOT, TARGETS, CurveError, pyplot,   # noqa: E402
                           revision, save, write_csv)

import tune_record                                                   # noqa: E402

COMMAND   = "doc/curves_tune.py"
LOW_MAX   = 6.37
HIGH_MIN  = 8.67


def run_log(out, corner):
    path = Path(out) / "spec" / "tunesweep" / corner / "run.log"
    if not path.is_file():
        raise CurveError(f"no tunesweep log at {path} "
                         f"(signoff sim signoff/pesto_loop.toml tunesweep --corner {corner})")
    return path


def read_curves(out):
    """Centre frequency of every code, by corner, with the largest step."""
    curves = {}
    for corner in CORNERS:
        path = run_log(out, corner)
        try:
            curve = tune_record.read_curve(path.read_text())
            step = tune_record.largest_step_pct(curve)
        except tune_record.RecordError as error:
            raise CurveError(f"{path}: {error}") from None
        curves[corner] = {"fc": curve, "step": step}
    return curves


def plot(curves, path, source):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(5.0, 3.4))
    for corner, curve in curves.items():
        codes = range(len(curve["fc"]))
        axis.plot(codes, curve["fc"], marker="o", markersize=2.5, color=COLOURS[corner],
                  label=f"{corner}, largest step {curve['step']:.2f} %")
    for level in TARGETS.values():
        axis.axhline(level, color="grey", linewidth=0.6, linestyle="--")
    axis.plot([0], [LOW_MAX], marker="v", color="black", linestyle="none",
              label=f"code 0 at most {LOW_MAX} GHz, code 31 at least {HIGH_MIN} GHz")
    axis.plot([31], [HIGH_MIN], marker="^", color="black", linestyle="none")
    axis.set_xlabel("frequency code (trim_f)")
    axis.set_ylabel("centre frequency (GHz)")
    axis.set_title("Tune curve at Q code 8")
    axis.grid(True)
    axis.legend(loc="upper left")
    save(figure, path, source)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tune curves of the three corners.")
    parser.add_argument("run", type=Path,
                        help="--out folder of the tunesweep run at tt, slow and fast")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)

    try:
        curves = read_curves(args.run)
        runs = (f"signoff sim signoff/pesto_loop.toml tunesweep --corner {','.join(CORNERS)} "
                f"--out {args.run}")
        rows = [(code, *(f"{curves[corner]['fc'][code]:.4f}" for corner in CORNERS))
                for code in range(tune_record.CODES)]
        write_csv(args.doc / "tune_corners.csv", COMMAND, runs,
                  ("code", *(f"fc_{corner}_ghz" for corner in CORNERS)), rows)
        plot(curves, args.doc / "tune_corners.png",
             f"{COMMAND} on tunesweep at tt, slow, fast; commit {revision()}")
    except (CurveError, OSError) as error:
        print(f"curves_tune.py: {error}", file=sys.stderr)
        return 1

    for corner, curve in curves.items():
        print(f"{corner}: code 0 {curve['fc'][0]:.4f} GHz, code 16 {curve['fc'][16]:.4f} GHz, "
              f"code 31 {curve['fc'][31]:.4f} GHz, largest step {curve['step']:.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
