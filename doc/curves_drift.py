#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# curves_drift.py: centre frequency against temperature and supply
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from curves_common import ROOT, CurveError, deck_settings, pyplot, revision, save, write_csv   # noqa: E402

import tune_record                                                          # noqa: E402

COMMAND       = "doc/curves_drift.py"
CODES         = (0, 16, 31)
NOMINAL       = (27.0, 1.5)
TEMPERATURES  = (-40.0, 27.0, 85.0)
SUPPLIES      = (1.43, 1.5, 1.58)
CODE_COLOURS  = {0: "tab:purple", 16: "tab:orange", 31: "tab:cyan"}


def condition(deck_text, name="deck"):
    """Temperature and supply that a signoff deck was run at."""
    return deck_settings(deck_text, "vdd", name)


def read_sweep(out):
    """Tune curve of every run folder of one --at sweep, by (temperature, supply)."""
    folders = sorted(path for path in (Path(out) / "spec" / "tunesweep").glob("*") if path.is_dir())
    if not folders:
        raise CurveError(f"no tunesweep runs under {out}")
    curves = {}
    for folder in folders:
        deck, log = folder / "run.sp", folder / "run.log"
        if not deck.is_file() or not log.is_file():
            raise CurveError(f"{folder} lacks run.sp or run.log")
        key = condition(deck.read_text(), deck)
        if key in curves:
            raise CurveError(f"{folder} repeats {key[0]:g} C, {key[1]:g} V")
        try:
            curves[key] = tune_record.read_curve(log.read_text())
        except tune_record.RecordError as error:
            raise CurveError(f"{log}: {error}") from None
    return curves


def merge(temperature_runs, supply_runs):
    """Both sweeps, which must hold the same nominal run and the named points."""
    wanted = {"temperature": {(temp, NOMINAL[1]) for temp in TEMPERATURES},
              "supply": {(NOMINAL[0], vdd) for vdd in SUPPLIES}}
    for name, runs in (("temperature", temperature_runs), ("supply", supply_runs)):
        if set(runs) != wanted[name]:
            found = ", ".join(f"{temp:g} C {vdd:g} V" for temp, vdd in sorted(runs))
            raise CurveError(f"the {name} sweep holds {found}")
    if temperature_runs[NOMINAL] != supply_runs[NOMINAL]:
        raise CurveError("the two sweeps differ at 27 C and 1.5 V")
    return {**temperature_runs, **supply_runs}


def moves_pct(curves, code):
    nominal = curves[NOMINAL][code]
    return {key: 100.0 * (curve[code] / nominal - 1.0) for key, curve in curves.items()}


def plot(curves, path, source):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.0))
    for code in CODES:
        moves = moves_pct(curves, code)
        label = f"code {code} ({curves[NOMINAL][code]:.3f} GHz)"
        axes[0].plot(TEMPERATURES, [moves[(temp, NOMINAL[1])] for temp in TEMPERATURES],
                     marker="o", markersize=3, color=CODE_COLOURS[code], label=label)
        axes[1].plot(SUPPLIES, [moves[(NOMINAL[0], vdd)] for vdd in SUPPLIES],
                     marker="o", markersize=3, color=CODE_COLOURS[code], label=label)
    axes[0].set_xlabel("temperature (C), 1.5 V")
    axes[1].set_xlabel("supply (V), 27 C")
    axes[0].set_ylabel("move of fc from 27 C, 1.5 V (%)")
    axes[1].set_ylim(-2.5, 2.5)
    axes[0].set_title("fc against temperature, tt, Q code 8")
    axes[1].set_title("fc against supply, tt, Q code 8")
    for axis in axes:
        axis.axhspan(-2, 2, color="grey", alpha=0.12, linewidth=0)
        axis.grid(True)
    axes[0].legend()
    save(figure, path, source)


def main(argv=None):
    parser = argparse.ArgumentParser(description="fc of codes 0, 16 and 31 against temperature "
                                                 "and supply at tt.")
    parser.add_argument("temperature_run", type=Path, help="--out of tunesweep --at temp=-40,27,85")
    parser.add_argument("supply_run", type=Path, help="--out of tunesweep --at vdd=1.43,1.5,1.58")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)

    try:
        curves = merge(read_sweep(args.temperature_run), read_sweep(args.supply_run))
        runs = (f"signoff sim signoff/pesto_loop.toml tunesweep --corner tt --at temp=-40,27,85 "
                f"--out {args.temperature_run}, and --at vdd=1.43,1.5,1.58 --out {args.supply_run}")
        rows = []
        for code in CODES:
            moves = moves_pct(curves, code)
            for key in sorted(curves):
                rows.append((code, f"{key[0]:g}", f"{key[1]:g}", f"{curves[key][code]:.4f}",
                             f"{moves[key]:.3f}"))
        write_csv(args.doc / "drift.csv", COMMAND, runs,
                  ("code", "temp_c", "vdd_v", "fc_ghz", "move_pct"), rows)
        plot(curves, args.doc / "drift.png",
             f"{COMMAND} on tunesweep at tt with --at temp and vdd; commit {revision()}")
    except (CurveError, OSError) as error:
        print(f"curves_drift.py: {error}", file=sys.stderr)
        return 1

    for row in rows:
        print("code {}, {} C, {} V: {} GHz, {} %".format(*row))
    return 0


if __name__ == "__main__":
    sys.exit(main())
