#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# curves_response.py: S21, S11, S22 and NF at trimmed codes
# ---------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from curves_common import (CORNERS, COLOURS, ROOT, STYLES, TARGETS, CurveError,   # noqa: E402
                           deck_settings, pyplot, revision, save, write_csv)

import measure                                                     # noqa: E402
import summary                                                     # noqa: E402
import trim                                                        # noqa: E402
from measure import MeasureError                                   # noqa: E402
from session import SimulationError, Simulator, write_spiceinit    # noqa: E402

COMMAND       = "doc/curves_response.py"
SWEEP         = (4e9, 11e9, 141)
NOISE_SWEEP   = (6e9, 9e9, 61)

# netlists above the leaf cells, as trim.py includes them without --dut
TOP           = ("spice/pl_core.spice", "spice/pl_core_wires.spice", "spice/pesto_loop.spice",
                 "benches/pl_guess.spice")

# reverse drive, 0.5 V a side in antiphase behind the 50 ohm loads
LOAD_DRIVE    = 0.5
REVERSE_SETUP = ("alter vinp acmag = 0", "alter vinn acmag = 0",
                 f"alter vlp acmag = {LOAD_DRIVE}", f"alter vln acmag = {-LOAD_DRIVE}")

# agreement with the trim's own figures at the trimmed centre
FC_SLACK      = 0.005
S21_SLACK_DB  = 0.2
NF_SLACK_DB   = 0.1

NF_LINE       = re.compile(r"^nf (\w+): (\S+) dB$")


# ---------------------------------------------------------------- trim run

def header_values(path):
    """Temperature and trim pin level of one corner header."""
    return deck_settings(Path(path).read_text(), "vdig", path)


def trim_run(out, corner):
    """Codes, trim figures and netlists of the nominal trim at one corner."""
    folder = Path(out) / "spec" / "trim" / corner
    paths = {name: folder / name for name in ("trim.log", "header.spice", "cells.spice")}
    for path in paths.values():
        if not path.is_file():
            raise CurveError(f"no {path.name} in {folder} (signoff sim ... trim --corner {corner})")
    results = summary.read_log(paths["trim.log"])
    noise = {}
    for line in paths["trim.log"].read_text().splitlines():
        match = NF_LINE.match(line)
        if match:
            try:
                noise[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CurveError(f"{paths['trim.log']}: unreadable line '{line}'") from None
    missing = [key for key in TARGETS if key not in noise]
    if missing:
        raise CurveError(f"{paths['trim.log']} has no nf line for {', '.join(missing)}")
    temp, vdig = header_values(paths["header.spice"])
    includes = [paths["header.spice"].resolve(), paths["cells.spice"].resolve()]
    includes += [ROOT / name for name in TOP]
    return {"folder": folder, "results": results, "noise": noise, "temp": temp, "vdig": vdig,
            "includes": includes}


# ---------------------------------------------------------------- sweeps

def output_reflection(data, drive=LOAD_DRIVE):
    """Differential S22 from the load-side voltages with the loads driven.

    The reference plane is between the DC blocks and the 50 ohm loads, so
    the blocks count with the macro as they do for S11.
    """
    v_p = measure.column(data, "v(lbp)")
    v_n = measure.column(data, "v(lbn)")
    return measure.differential_s11(v_p, v_n, source=2.0 * drive)


def reverse_sweep(simulator, fcode, qcode, vdig, start, stop, points):
    path = simulator.run(trim.code_alters(fcode, qcode, vdig),
                         f"ac lin {points} {start:.9g} {stop:.9g}", ("v(lbp)", "v(lbn)"),
                         "reverse.txt")
    data = measure.read_wrdata(path)
    freq = np.real(measure.column(data, "frequency"))
    if freq.size != points:
        raise MeasureError(f"reverse sweep returned {freq.size} points, not {points}")
    return freq, output_reflection(data)


def noise_sweep(simulator, fcode, qcode, vdig, temp_c, start, stop, points):
    # A sweep leaves the integrated noise as the current plot, so the
    # spectra are named by plot. Every run ends with destroy all, which
    # makes the spectrum plot noise1 again.
    spectra = ("noise1.onoise_spectrum", "noise1.inoise_spectrum")
    path = simulator.run(trim.code_alters(fcode, qcode, vdig),
                         f"noise v(lbp,lbn) vin lin {points} {start:.9g} {stop:.9g}",
                         spectra, "noise.txt")
    data = measure.read_wrdata(path)
    freq = np.real(measure.column(data, "frequency"))
    if freq.size != points:
        raise MeasureError(f"noise sweep returned {freq.size} points, not {points}")
    figure = measure.noise_figure_from_spectra(*(measure.column(data, name) for name in spectra),
                                               temp_c, trim.SOURCE_OHMS)
    return freq, np.atleast_1d(figure)


def reverse_simulator(folder, includes, log):
    deck = trim.write_deck(folder, "ac", includes)
    return Simulator(deck, folder, "ngspice_reverse",
                     ("set wr_singlescale", "set wr_vecnames", "save v(lbp) v(lbn)",
                      *REVERSE_SETUP), log)


def noise_simulator(folder, includes, log):
    deck = trim.write_deck(folder, "noise", includes)
    return Simulator(deck, folder, "ngspice_noise", ("set wr_singlescale", "set wr_vecnames"), log)


def corner_curves(run, folder, log):
    """Every sweep at the three trimmed code pairs of one corner."""
    folder.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("PDK_ROOT"):
        raise CurveError("PDK_ROOT is not set")
    write_spiceinit(folder, os.environ["PDK_ROOT"])
    curves = {}
    with trim.LoopBench("ac", folder, run["includes"], run["vdig"], log) as bench, \
            reverse_simulator(folder, run["includes"], log) as reverse, \
            noise_simulator(folder, run["includes"], log) as noise:
        for key in TARGETS:
            result = run["results"][key]
            fcode, qcode = result["fcode"], result["qcode"]
            forward = bench.ac(fcode, qcode, *SWEEP)
            check_centre(key, forward, result)
            freq, s22 = reverse_sweep(reverse, fcode, qcode, run["vdig"], *SWEEP)
            if not np.allclose(freq, forward.freq):
                raise MeasureError("forward and reverse sweeps differ in frequency")
            noise_freq, nf_db = noise_sweep(noise, fcode, qcode, run["vdig"], run["temp"],
                                            *NOISE_SWEEP)
            check_noise(key, noise_freq, nf_db, result["fc"], run["noise"][key])
            curves[key] = {"fcode": fcode, "qcode": qcode, "freq": forward.freq,
                           "s21_db": measure.to_db(forward.s21),
                           "s11_db": measure.to_db(forward.s11), "s22": s22,
                           "s22_db": measure.to_db(s22),
                           "noise_freq": noise_freq, "nf_db": nf_db}
    return curves


def check_centre(key, sweep, result):
    fc, s21_db = measure.peak(sweep.freq, sweep.s21)
    if abs(fc / result["fc"] - 1) > FC_SLACK or abs(s21_db - result["s21_db"]) > S21_SLACK_DB:
        raise CurveError(f"{key}: the sweep peaks at {fc / 1e9:.4f} GHz and {s21_db:.2f} dB, the "
                         f"trim measured {result['fc'] / 1e9:.4f} GHz and "
                         f"{result['s21_db']:.2f} dB at the same codes")


def check_noise(key, freq, nf_db, fc, logged_db):
    at_fc = float(np.interp(fc, freq, nf_db))
    if abs(at_fc - logged_db) > NF_SLACK_DB:
        raise CurveError(f"{key}: NF at {fc / 1e9:.4f} GHz reads {at_fc:.2f} dB against "
                         f"{logged_db:.2f} dB in the trim log")


# ---------------------------------------------------------------- output

def worst_s22(curves, start=6.5e9, stop=8.5e9):
    """Highest S22 in the band over every corner and target: (dB, corner, target)."""
    worst = None
    for corner, by_target in curves.items():
        for key, curve in by_target.items():
            level = measure.worst_s11_db(curve["freq"], curve["s22"], start, stop)
            if worst is None or level > worst[0]:
                worst = (level, corner, key)
    if worst is None:
        raise CurveError("no S22 curve to judge")
    return worst


def write_tables(curves, runs, folder):
    response, noise = [], []
    for corner, by_target in curves.items():
        for key, curve in by_target.items():
            codes = (corner, key, curve["fcode"], curve["qcode"])
            for index, freq in enumerate(curve["freq"]):
                response.append((*codes, f"{freq / 1e9:.3f}", f"{curve['s21_db'][index]:.2f}",
                                 f"{curve['s11_db'][index]:.2f}", f"{curve['s22_db'][index]:.2f}"))
            for freq, value in zip(curve["noise_freq"], curve["nf_db"]):
                noise.append((*codes, f"{freq / 1e9:.3f}", f"{value:.3f}"))
    write_csv(folder / "response.csv", COMMAND, runs,
              ("corner", "target", "fcode", "qcode", "freq_ghz", "s21_db", "s11_db", "s22_db"),
              response)
    write_csv(folder / "noise.csv", COMMAND, runs,
              ("corner", "target", "fcode", "qcode", "freq_ghz", "nf_db"), noise)


def label(key, curve):
    return f"{TARGETS[key]} GHz (f {curve['fcode']}, q {curve['qcode']})"


def plot_s21(curves, path, source):
    plt = pyplot()
    figure, axes = plt.subplots(1, len(curves), figsize=(8.0, 3.0), sharey=True)
    for axis, (corner, by_target) in zip(np.atleast_1d(axes), curves.items()):
        for key, curve in by_target.items():
            axis.plot(curve["freq"] / 1e9, curve["s21_db"], STYLES[key], color=COLOURS[corner],
                      label=label(key, curve))
        axis.axhspan(13, 17, color="grey", alpha=0.12, linewidth=0)
        axis.set_title(f"S21 at {corner}, trimmed codes")
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylim(-15, 20)
        axis.grid(True)
        axis.legend(loc="lower center")
    np.atleast_1d(axes)[0].set_ylabel("S21 (dB)")
    save(figure, path, source)


def plot_ports(curves, path, source):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.0))
    for axis, name, title in zip(axes, ("s11_db", "s22_db"), ("S11", "S22")):
        for corner, by_target in curves.items():
            for key, curve in by_target.items():
                axis.plot(curve["freq"] / 1e9, curve[name], STYLES[key], color=COLOURS[corner],
                          label=f"{corner} {TARGETS[key]} GHz")
        axis.axvspan(6.5, 8.5, color="grey", alpha=0.12, linewidth=0)
        axis.set_title(f"{title} at the trimmed codes, differential 100 ohm")
        axis.set_xlabel("frequency (GHz)")
        axis.grid(True)
    axes[0].axhline(-9, color="black", linewidth=0.6)
    axes[0].set_ylim(-22, -4)
    axes[1].set_ylim(-7, -3)
    axes[0].set_ylabel("reflection (dB)")
    axes[0].legend(ncol=3, loc="upper left", fontsize=6)
    save(figure, path, source)


def plot_noise(curves, path, source):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(5.0, 3.2))
    for corner, by_target in curves.items():
        for key, curve in by_target.items():
            axis.plot(curve["noise_freq"] / 1e9, curve["nf_db"], STYLES[key],
                      color=COLOURS[corner], label=f"{corner} {TARGETS[key]} GHz")
    axis.axhline(12, color="black", linewidth=0.6)
    axis.set_title("Noise figure from .noise at the trimmed codes")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("NF (dB)")
    axis.set_ylim(8, 14)
    axis.grid(True)
    axis.legend(ncol=3, fontsize=6)
    save(figure, path, source)


# ---------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep S21, S11, S22 and NF at the trimmed codes.")
    parser.add_argument("run", type=Path,
                        help="--out folder of the nominal trim at tt, slow and fast")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "datasheet" / "response",
                        help="folder for the ngspice runs")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)

    log = []
    try:
        curves = {}
        for corner in CORNERS:
            curves[corner] = corner_curves(trim_run(args.run, corner), args.work / corner, log)
        runs = (f"signoff sim signoff/pesto_loop.toml trim --corner {','.join(CORNERS)} "
                f"--samples 0 --out {args.run}")
        write_tables(curves, runs, args.doc)
        source = f"{COMMAND} on nominal trims at tt, slow, fast; commit {revision()}"
        plot_s21(curves, args.doc / "s21.png", source)
        plot_ports(curves, args.doc / "ports.png", source)
        plot_noise(curves, args.doc / "noise.png", source)
    except (CurveError, MeasureError, SimulationError, trim.BenchError, summary.SummaryError,
            OSError) as error:
        print(f"curves_response.py: {error}", file=sys.stderr)
        return 1
    for line in log:
        print(line)

    level, corner, key = worst_s22(curves)
    print(f"worst S22 from 6.5 to 8.5 GHz: {level:.2f} dB at {corner}, {TARGETS[key]} GHz target")
    for corner, by_target in curves.items():
        for key, curve in by_target.items():
            peak = float(np.max(curve["s22_db"]))
            print(f"{corner} {key}: f {curve['fcode']} q {curve['qcode']}, "
                  f"S22 worst in band {worst_s22({corner: {key: curve}})[0]:.2f} dB, "
                  f"highest from 4 to 11 GHz {peak:.2f} dB, "
                  f"NF at 6 to 9 GHz {float(np.min(curve['nf_db'])):.2f} to "
                  f"{float(np.max(curve['nf_db'])):.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
