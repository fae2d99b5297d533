#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_bench.py: transistor tables, the model and its fc error
# ---------------------------------------------------------------------------

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "trim"))

import measure                                        # noqa: E402
from measure import MeasureError                      # noqa: E402
from session import write_spiceinit                   # noqa: E402
from trim import BenchError, LoopBench, environment, print_figures   # noqa: E402

# ---------------------------------------------------------------- codes
# The table holds every frequency code up to 7, where the tune curve bends,
# then every second code and the top one. Q code 15 switches two cells more
# than the binary law, and fc rises steeply towards it, so the Q codes of
# the table are 0, 5, 10, 14 and 15. The model is judged at the odd codes
# between and at Q codes between its own.
TABLE_F      = tuple(range(8)) + tuple(range(8, 31, 2)) + (31,)
TABLE_Q      = (0, 5, 10, 14, 15)
CHECK_F      = tuple(range(9, 31, 2))
CHECK_Q      = (3, 8, 12)

# mismatch run
SPREAD_SEEDS = (1, 2, 3, 4, 5)
SPREAD_CODES = (0, 16, 31)
SPREAD_Q     = 8

# sweep window about the expected centre
WINDOW       = (0.55, 1.7)
POINTS       = 241
WINDOW_TRIES = 6
FIRST_GUESS  = (1.5e9, 16e9, 301)

# Follower emitter resistance, 8 units of about 28.5 ohm, by HBT corner,
# and the follower current per quarter cell of the DAC law (80 uA at code
# 0, 868 uA at code 31 at tt)
R_E_OHM      = {"hbt_typ": 3.56, "hbt_wcs": 4.52, "hbt_bcs": 2.60}
I_QUARTER    = 0.84e-6

# the settle bench's code change, with margin
SETTLE_S     = 150e-9

MODEL_SOURCES = (ROOT / "model" / "pesto_loop_model.sv", ROOT / "model" / "pesto_loop_sweep.sv")
MODEL_FILES   = ("cornerMOSlv", "cornerMOShv", "cornerRES", "cornerCAP", "cornerHBT")


# ---------------------------------------------------------------- transistors

def response(device, fcode, qcode, guess):
    """Centre frequency, Q and peak S21 in dB of one code pair.

    The window follows the peak when it lies at an edge, a bounded number
    of times.
    """
    centre = guess
    for _ in range(WINDOW_TRIES):
        sweep = device.ac(fcode, qcode, centre * WINDOW[0], centre * WINDOW[1], POINTS)
        level = measure.to_db(sweep.s21)
        top = int(np.argmax(level))
        if top in (0, level.size - 1):
            centre = sweep.freq[top] * (0.7 if top == 0 else 1.3)
            continue
        fc, gain_db = measure.peak(sweep.freq, sweep.s21)
        lower, upper = measure.half_power_edges(sweep.freq, sweep.s21)
        return fc, fc / (upper - lower), gain_db
    raise MeasureError(f"f {fcode} q {qcode}: no peak inside {WINDOW_TRIES} windows from "
                       f"{guess:.4g} Hz")


def first_centre(device, fcode, qcode):
    """Coarse peak of one code over the whole tuning range."""
    start, stop, points = FIRST_GUESS
    sweep = device.ac(fcode, qcode, start, stop, points)
    fc, _ = measure.peak(sweep.freq, sweep.s21)
    return fc


def measure_codes(device, pairs, log, known=None):
    """Response of every (fcode, qcode) in order, each window guessed from
    the nearest code measured before it."""
    results = {}
    for fcode, qcode in pairs:
        before = {**(known or {}), **results}
        if before:
            near = min(before, key=lambda pair: (abs(pair[0] - fcode), abs(pair[1] - qcode)))
            guess = before[near][0] * 1.025 ** (fcode - near[0])
        else:
            guess = first_centre(device, fcode, qcode)
        results[(fcode, qcode)] = response(device, fcode, qcode, guess)
        fc, q, gain = results[(fcode, qcode)]
        log.append(f"f {fcode:2d} q {qcode:2d}: fc {fc / 1e9:.5f} GHz, Q {q:.4g}, "
                   f"S21 {gain:.3f} dB")
    return results


def mismatch_header(text, seed):
    """The nominal header with the kit's mismatch sections and another seed."""
    lines = text.splitlines()
    found = set()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib":
            name = Path(words[1]).stem
            if name in MODEL_FILES:
                if words[2].endswith("_mismatch"):
                    raise BenchError(f"the header already draws mismatch: {line}")
                lines[index] = f"{words[0]} {words[1]} {words[2]}_mismatch"
                found.add(name)
    missing = sorted(set(MODEL_FILES) - found)
    if missing:
        raise BenchError(f"the header loads no section of {', '.join(missing)}")
    seeded = [index for index, line in enumerate(lines) if re.match(r"\.option\s.*\bseed=\d+", line)]
    if len(seeded) != 1:
        raise BenchError(f"the header sets the seed {len(seeded)} times, not once")
    lines[seeded[0]] = re.sub(r"\bseed=\d+", f"seed={seed}", lines[seeded[0]])
    return "\n".join(lines) + "\n"


def hbt_section(text):
    sections = re.findall(r"cornerHBT\.lib\s+(\w+)", text)
    if len(sections) != 1 or sections[0] not in R_E_OHM:
        raise BenchError(f"the header names HBT sections {sections}, not one of "
                         f"{', '.join(R_E_OHM)}")
    return sections[0]


def spread(nominal, samples):
    """Common and tilted fc spread (relative) and S21 spread (dB).

    nominal maps frequency code to (fc, gain_db), and samples holds one
    such map a seed. Each seed's relative fc moves are fitted as a common
    part plus a tilt running from -1 at code 0 to +1 at code 31.
    """
    if len(samples) < 2:
        raise MeasureError("a spread needs at least two seeds")
    codes = sorted(nominal)
    if len(codes) < 2:
        raise MeasureError("a spread needs at least two codes")
    basis = np.array([[1.0, 2.0 * code / 31.0 - 1.0] for code in codes])
    parts = []
    gain = []
    for sample in samples:
        if sorted(sample) != codes:
            raise MeasureError(f"a seed holds codes {sorted(sample)}, not {codes}")
        moves = np.array([sample[code][0] / nominal[code][0] - 1.0 for code in codes])
        parts.append(np.linalg.lstsq(basis, moves, rcond=None)[0])
        gain.append([sample[code][1] - nominal[code][1] for code in codes])
    sigma_fc, sigma_tilt = np.sqrt(np.mean(np.array(parts) ** 2, axis=0))
    sigma_gain = float(np.sqrt(np.mean(np.array(gain) ** 2)))
    return float(sigma_fc), float(sigma_tilt), sigma_gain


# ---------------------------------------------------------------- model

def write_table(path, temp_c, r_e, table, sigmas):
    fcodes = sorted({fcode for fcode, _ in table})
    qcodes = sorted({qcode for _, qcode in table})
    if len(table) != len(fcodes) * len(qcodes):
        raise BenchError("the table is not a full grid of codes")
    lines = [f"{temp_c:.6g} {r_e:.6g} {I_QUARTER:.6g} {SETTLE_S:.6g}",
             f"{len(fcodes)} {len(qcodes)}",
             " ".join(str(code) for code in fcodes),
             " ".join(str(code) for code in qcodes)]
    for fcode in fcodes:
        for qcode in qcodes:
            fc, q, gain = table[(fcode, qcode)]
            lines.append(f"{fcode} {qcode} {fc:.9e} {q:.9e} {gain:.9e}")
    lines.append(" ".join(f"{sigma:.6e}" for sigma in sigmas))
    Path(path).write_text("\n".join(lines) + "\n")


def read_sweep(path, seeds=None):
    """Lines 'seed fcode qcode fc q gain_db' and a closing 'end N' of the model's sweep."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"the model wrote no sweep at {path}")
    rows = path.read_text().split("\n")
    while rows and not rows[-1].strip():
        rows.pop()
    if not rows or not re.fullmatch(r"end \d+", rows[-1].strip()):
        raise MeasureError(f"{path} does not end with its line count")
    count = int(rows[-1].split()[1])
    if count != len(rows) - 1:
        raise MeasureError(f"{path} holds {len(rows) - 1} lines but says {count}")
    results = {}
    for row in rows[:-1]:
        words = row.split()
        try:
            seed, fcode, qcode = (int(word) for word in words[:3])
            fc, q, gain = (float(word) for word in words[3:])
        except ValueError:
            raise MeasureError(f"{path}: unreadable line '{row}'") from None
        if not all(math.isfinite(value) for value in (fc, q, gain)) or fc <= 0:
            raise MeasureError(f"{path}: no usable figures in '{row}'")
        if (seeds is not None and seed not in seeds) or (seed, fcode, qcode) in results:
            raise MeasureError(f"{path}: unexpected or repeated line '{row}'")
        results[(seed, fcode, qcode)] = (fc, q, gain)
    return results


def run_model(folder, table_path, pairs, seeds=1):
    """The model's fc, Q and S21 at each code pair, from the Icarus sweep."""
    for source in MODEL_SOURCES:
        if not source.is_file():
            raise BenchError(f"no model source at {source}")
    folder = Path(folder)
    codes = folder / "model_codes.txt"
    codes.write_text("".join(f"{fcode} {qcode}\n" for fcode, qcode in pairs))
    build = folder / "model_sweep.vvp"
    out = folder / "model_sweep.txt"
    if out.exists():
        out.unlink()
    compile_ = subprocess.run(["iverilog", "-g2012", "-o", str(build), *map(str, MODEL_SOURCES)],
                              capture_output=True, text=True)
    if compile_.returncode != 0:
        raise BenchError(f"iverilog failed: {compile_.stderr.strip() or compile_.stdout.strip()}")
    run = subprocess.run(["vvp", "-n", str(build), f"+table={table_path}", f"+codes={codes}",
                          f"+seeds={seeds}", f"+out={out}"], capture_output=True, text=True)
    if run.returncode != 0 or re.search(r"(?im)^(fatal|error)", run.stdout + run.stderr):
        raise BenchError(f"the model run failed: {(run.stdout + run.stderr).strip()[-400:]}")
    sweep = read_sweep(out, seeds=set(range(seeds)))
    wanted = {(seed, fcode, qcode) for seed in range(seeds) for fcode, qcode in pairs}
    if set(sweep) != wanted:
        raise MeasureError(f"the model answered {len(sweep)} of {len(wanted)} code pairs")
    return sweep


def fc_error_pct(model, transistors):
    """Largest relative fc difference in percent, and the code pair where it lies."""
    if not transistors:
        raise MeasureError("no transistor figures to compare")
    missing = sorted(set(transistors) - set(model))
    if missing:
        raise MeasureError(f"the model lacks code pairs {missing}")
    errors = {pair: 100.0 * (model[pair] / transistors[pair] - 1.0) for pair in transistors}
    worst = max(errors, key=lambda pair: abs(errors[pair]))
    return errors[worst], worst, errors


# ---------------------------------------------------------------- bench

def run(log):
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    top = [ROOT / "spice" / "pl_core.spice", ROOT / "spice" / "pl_core_wires.spice",
           ROOT / "spice" / "pesto_loop.spice", ROOT / "benches" / "pl_guess.spice"]
    for path in top:
        if not path.is_file():
            raise BenchError(f"no netlist at {path}")
    header = Path(env["SIGNOFF_HEADER"]).resolve()
    netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
    header_text = header.read_text()
    r_e = R_E_OHM[hbt_section(header_text)]
    vdig = env["SIGNOFF_VDIG"]
    write_spiceinit(folder, env["PDK_ROOT"])

    # tables and the codes between
    table_pairs = [(fcode, qcode) for qcode in TABLE_Q for fcode in TABLE_F]
    check_pairs = [(fcode, qcode) for qcode in CHECK_Q for fcode in CHECK_F]
    spread_pairs = [(fcode, SPREAD_Q) for fcode in SPREAD_CODES]
    with LoopBench("ac", folder, [header, netlist, *top], vdig, log) as bench:
        log.append("--- table")
        table = measure_codes(bench, table_pairs, log)
        log.append("--- between the table's codes")
        checked = measure_codes(bench, check_pairs + spread_pairs, log, known=table)

    # mismatch
    nominal = {fcode: (checked[(fcode, SPREAD_Q)][0], checked[(fcode, SPREAD_Q)][2])
               for fcode in SPREAD_CODES}
    samples = []
    for seed in SPREAD_SEEDS:
        log.append(f"--- mismatch seed {seed}")
        seeded = folder / f"header_seed{seed}.spice"
        seeded.write_text(mismatch_header(header_text, seed))
        with LoopBench("ac", folder, [seeded, netlist, *top], vdig, log) as bench:
            drawn = measure_codes(bench, spread_pairs, log, known=checked)
        samples.append({fcode: (drawn[(fcode, SPREAD_Q)][0], drawn[(fcode, SPREAD_Q)][2])
                        for fcode in SPREAD_CODES})
    sigmas = spread(nominal, samples)
    log.append("spread: fc {:.4g} common, {:.4g} tilt, S21 {:.4g} dB".format(*sigmas))

    # model against the transistors
    table_path = folder / "model_table.txt"
    write_table(table_path, env["SIGNOFF_TEMP"], r_e, table, sigmas)
    sweep = run_model(folder, table_path, check_pairs)
    model = {pair: sweep[(0, *pair)][0] for pair in check_pairs}
    transistors = {pair: checked[pair][0] for pair in check_pairs}
    worst, pair, errors = fc_error_pct(model, transistors)
    for (fcode, qcode), error in sorted(errors.items()):
        log.append(f"model f {fcode:2d} q {qcode:2d}: {model[(fcode, qcode)] / 1e9:.5f} GHz "
                   f"against {transistors[(fcode, qcode)] / 1e9:.5f} GHz, {error:+.3f}%")
    log.append(f"worst at f {pair[0]} q {pair[1]}")
    return {"fc_error_pct": abs(worst),
            "fc_spread_pct": 100.0 * sigmas[0],
            "fc_tilt_pct": 100.0 * sigmas[1],
            "s21_spread_db": sigmas[2]}


def main(argv=None):
    argparse.ArgumentParser(
        description="Draw the model's tables from AC runs at this corner and print its "
                    "fc error at codes outside them.").parse_args(argv)
    return print_figures("model_bench.py", "model.log", run)


if __name__ == "__main__":
    sys.exit(main())
