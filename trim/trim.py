#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim.py: production trim of pesto_loop and its trimmed figures
# ---------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path
from string import Template
from time import monotonic

import numpy as np

HERE              = Path(__file__).resolve().parent
ROOT              = HERE.parent
sys.path.insert(0, str(HERE))

import measure                                        # noqa: E402
import search                                         # noqa: E402
from measure import MeasureError                      # noqa: E402
from session import Closing, SimulationError, Simulator, vector_alter, write_spiceinit   # noqa: E402

TARGETS           = {"6g5": 6.5e9, "7g5": 7.5e9, "8g5": 8.5e9}
BANDWIDTH_BOUNDS  = {"7g5": 1.4e9}
S11_BAND          = (6.5e9, 8.5e9)
SOURCE_OHMS       = 100.0
F_SOURCES         = ("vtf4", "vtf3", "vtf2", "vtf1", "vtf0")
Q_SOURCES         = ("vtq3", "vtq2", "vtq1", "vtq0")
AC_VECTORS        = ("v(lbp)", "v(lbn)", "v(rf_inp)", "v(rf_inn)", "v(srcp)", "v(srcn)",
                     "v(sbp)", "v(sbn)")
FINAL_SPAN        = 0.5
FINAL_POINTS      = 501
NOISE_GAIN_SLACK  = 0.5

# network and DUT instance shared with the benches
FIXTURE           = (ROOT / "benches" / "pl_sources.spice", ROOT / "benches" / "pl_dut.spice")

# transient timing
BIAS_SETTLE       = 2e-9
RAMP              = 50e-12
STEPS_PER_PERIOD  = 40
TRAN_RELTOL       = 1e-4
SETTLE_SLACK_DB   = 0.5

# kick after the trim
# The pins hold their codes from the operating point on, so the kick needs
# no settling time before it.
KICK_TIME         = 0.2e-9
KICK_LEVEL        = 80e-3
KICK_RISE         = 20e-12
KICK_EARLY        = (0.5e-9, 1.5e-9)
KICK_LATE         = (2.5e-9, 3.5e-9)
KICK_STEPS        = 20
KICK_LIMIT        = 0.5

# compression staircase
P1DB_LEVELS       = np.arange(-48.0, -23.0, 3.0)
P1DB_STEP_SETTLE  = 2e-9
P1DB_FIRST_SETTLE = 3e-9
P1DB_STEP_WINDOW  = 1e-9
P1DB_HIGH_S21_DB  = 17.0

# two-tone intercept
IIP3_LEVEL_DBM    = -45.0
IIP3_SPACING      = 50e6
IIP3_SETTLE       = 3e-9


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- environment

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDIG", "SIGNOFF_TEMP",
             "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    values = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_VDIG", "SIGNOFF_TEMP"):
        try:
            values[name] = float(values[name])
        except ValueError:
            raise BenchError(f"{name} is not a number: {values[name]!r}") from None
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise BenchError(f"{name} names no file: {values[name]}")
    return values


def write_deck(folder, kind, includes):
    """Fixture deck for kind 'ac', 'tran' or 'noise'."""
    for path in FIXTURE:
        if not path.is_file():
            raise BenchError(f"no fixture netlist at {path}")
    template = Template((HERE / "fixture.spice").read_text())
    text = template.substitute(
        includes="\n".join(f".include {path}" for path in [*includes, *FIXTURE]),
        rf="" if kind in ("ac", "tran") else "*",
        small="" if kind == "ac" else "*",
        tran="" if kind == "tran" else "*",
        noise="" if kind == "noise" else "*")
    path = Path(folder) / f"trim_{kind}.spice"
    path.write_text(text)
    return path


def code_alters(fcode, qcode, vdig):
    return [f"alter {source} dc = {level:.6g}" for source, level in trim_levels(fcode, qcode, vdig)]


def trim_levels(fcode, qcode, vdig):
    """Source name and level of every trim pin, most significant bit first."""
    levels = []
    for sources, code, size in ((F_SOURCES, fcode, search.F_CODES),
                                (Q_SOURCES, qcode, search.Q_CODES)):
        if not 0 <= code < size:
            raise BenchError(f"code {code} is outside 0 to {size - 1}")
        for bit, source in enumerate(sources):
            high = code >> (len(sources) - 1 - bit) & 1
            levels.append((source, vdig if high else 0.0))
    return levels


# ---------------------------------------------------------------- device under trim

class LoopBench(Closing):
    """pesto_loop in its fixture, on one deck kind ('ac' or 'tran')."""

    def __init__(self, kind, folder, includes, vdig, log):
        setup = ["set wr_singlescale", "set wr_vecnames", "save " + " ".join(AC_VECTORS)]
        if kind == "tran":
            setup.append(f"option reltol={TRAN_RELTOL:g}")
        self.simulator = Simulator(write_deck(folder, kind, includes), folder, f"ngspice_{kind}",
                                   setup, log)
        self.vdig = vdig

    def close(self):
        self.simulator.close()

    def kill(self):
        self.simulator.kill()

    @property
    def counts(self):
        return self.simulator.counts

    def ac(self, fcode, qcode, start, stop, points):
        path = self.simulator.run(code_alters(fcode, qcode, self.vdig),
                                  f"ac lin {points} {start:.9g} {stop:.9g}", AC_VECTORS, "ac.txt")
        data = measure.read_wrdata(path)

        # S11 counts the DC blocks with the DUT, so each port voltage is the
        # pin voltage plus that across the block.
        ports = [measure.column(data, f"v(rf_in{side})") + measure.column(data, f"v(src{side})")
                 - measure.column(data, f"v(sb{side})") for side in "pn"]
        return search.Sweep(
            np.real(measure.column(data, "frequency")),
            measure.differential_s21(measure.column(data, "v(lbp)"),
                                     measure.column(data, "v(lbn)")),
            measure.differential_s11(*ports))

    def transient(self, fcode, qcode, stop, step, envelope=None, tones=(), kick=None):
        """One transient with a PWL envelope on up to two tones (frequency, amplitude)
        and a PWL kick, each silent unless given."""
        silent = [(0.0, 0.0), (stop, 0.0)]
        envelope = silent if envelope is None else envelope
        kick = silent if kick is None else kick
        tones = list(tones) + [(tones[0][0] if tones else 1e9, 0.0)] * (2 - len(tones))

        state = code_alters(fcode, qcode, self.vdig)
        state.append(vector_alter("venv", "pwl", np.ravel(envelope)))
        for name, (freq, amplitude) in zip(("vtone1", "vtone2"), tones):
            state.append(vector_alter(name, "sin", (0.0, amplitude, freq)))
        state.append(vector_alter("vkick", "pwl", np.ravel(kick)))
        path = self.simulator.run(state, f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
                                  ("v(lbp)", "v(lbn)"), "tran.txt")
        data = measure.read_wrdata(path)
        time = np.real(measure.column(data, "time"))
        differential = np.real(measure.column(data, "v(lbp)") - measure.column(data, "v(lbn)"))
        return time, differential


# ---------------------------------------------------------------- trimmed figures

def characterize(bench, trimmed):
    """Wide sweep at the trimmed codes."""
    target = trimmed.target
    sweep = bench.ac(trimmed.fcode, trimmed.qcode, target * (1 - FINAL_SPAN),
                     target * (1 + FINAL_SPAN), FINAL_POINTS)
    fc, s21_db = measure.peak(sweep.freq, sweep.s21)
    lower, upper = measure.half_power_edges(sweep.freq, sweep.s21)
    return {
        "fc": fc,
        "s21_db": s21_db,
        "bw": upper - lower,
        "s11_db": measure.worst_s11_db(sweep.freq, sweep.s11, *S11_BAND),
    }


def noise_figures(folder, includes, vdig, temp_c, results, log):
    """NF at each trimmed centre, from .noise in a session of its own."""
    deck = write_deck(folder, "noise", includes)
    figures = {}
    with Simulator(deck, folder, "ngspice_noise", ["set wr_singlescale", "set wr_vecnames"],
                   log) as noise:
        for key, result in results.items():
            fcode, qcode, fc = result["fcode"], result["qcode"], result["fc"]
            path = noise.run(code_alters(fcode, qcode, vdig),
                             f"noise v(lbp,lbn) vin lin 1 {fc:.9g} {fc:.9g}",
                             ("onoise_spectrum", "inoise_spectrum"), "noise.txt")
            data = measure.read_wrdata(path)
            frequency = np.real(measure.column(data, "frequency"))
            if frequency.size != 1 or not math.isclose(frequency[0], fc, rel_tol=1e-6):
                raise MeasureError(f"noise run at {fc:.6g} Hz returned {frequency}")
            onoise = measure.column(data, "onoise_spectrum")
            inoise = measure.column(data, "inoise_spectrum")

            # the noise fixture must show the gain of the AC fixture
            gain_db = float(measure.to_db(2.0 * onoise / inoise)[0])
            if abs(gain_db - result["s21_db"]) > NOISE_GAIN_SLACK:
                raise MeasureError(
                    f"{key}: the noise run's gain is {gain_db:.2f} dB against S21 of "
                    f"{result['s21_db']:.2f} dB from AC")
            figures[key] = measure.noise_figure_from_spectra(onoise, inoise, temp_c, SOURCE_OHMS)
    return figures


def kick(bench, result):
    """Ring late after a differential kick at the trimmed codes over that early after it."""
    step = 1.0 / (result["fc"] * KICK_STEPS)
    stop = KICK_TIME + KICK_LATE[1] + 2 * step
    pulse = [(0.0, 0.0), (KICK_TIME, 0.0), (KICK_TIME + KICK_RISE, KICK_LEVEL),
             (KICK_TIME + 2 * KICK_RISE, 0.0), (stop, 0.0)]
    time, differential = bench.transient(result["fcode"], result["qcode"], stop, step, kick=pulse)
    return measure.ring_ratio(time, differential, KICK_TIME, KICK_EARLY, KICK_LATE)


def worst_kick(ratios, results):
    """Largest ring ratio, after failing on every target whose ring does not decay."""
    growing = [f"{key} at f {results[key]['fcode']} q {results[key]['qcode']} reads {ratio:.4g}"
               for key, ratio in ratios.items() if not ratio <= KICK_LIMIT]
    if growing:
        raise BenchError(f"the ring after a kick does not decay below {KICK_LIMIT:g} of its "
                         f"early swing: " + ", ".join(growing))
    return max(ratios.values())


def compression(bench, result):
    """Input P1dB from a transient with stepped input power at the trimmed centre."""
    fc = result["fc"]
    settle = math.ceil(P1DB_STEP_SETTLE * fc) / fc
    window = math.ceil(P1DB_STEP_WINDOW * fc) / fc
    amplitudes = [measure.open_circuit_peak(level, SOURCE_OHMS) for level in P1DB_LEVELS]
    step = 1.0 / (fc * STEPS_PER_PERIOD)

    # the first level rises from nothing, so it settles longer
    envelope = [(0.0, 0.0), (BIAS_SETTLE, 0.0)]
    windows = []
    start = BIAS_SETTLE
    for index, amplitude in enumerate(amplitudes):
        begin = start + (P1DB_FIRST_SETTLE if index == 0 else settle)
        stop = begin + window
        envelope += [(start + RAMP, amplitude), (stop, amplitude)]
        windows.append((begin, stop))
        start = stop
    envelope.append((stop + 2 * step, amplitude))

    time, differential = bench.transient(result["fcode"], result["qcode"], stop + 2 * step, step,
                                         envelope, [(fc, 1.0)])
    gains = [float(measure.to_db(2.0 * measure.tone_amplitude(time, differential, fc, *span)
                                 / amplitude)[0])
             for span, amplitude in zip(windows, amplitudes)]
    if abs(gains[0] - result["s21_db"]) > SETTLE_SLACK_DB:
        raise MeasureError(
            f"transient gain at {P1DB_LEVELS[0]:g} dBm is {gains[0]:.2f} dB against "
            f"{result['s21_db']:.2f} dB from AC; the bias has not settled or the step is coarse")
    return measure.p1db_dbm(P1DB_LEVELS, gains), gains


def intercept(bench, result):
    """IIP3 from two tones IIP3_SPACING apart about the trimmed centre."""
    low = round((result["fc"] - IIP3_SPACING / 2) / IIP3_SPACING) * IIP3_SPACING
    high = low + IIP3_SPACING
    amplitude = measure.open_circuit_peak(IIP3_LEVEL_DBM, SOURCE_OHMS)
    start = BIAS_SETTLE + IIP3_SETTLE
    stop = start + 1.0 / IIP3_SPACING
    step = 1.0 / (high * STEPS_PER_PERIOD)
    envelope = [(0.0, 0.0), (BIAS_SETTLE, 0.0), (BIAS_SETTLE + RAMP, 1.0), (stop + 2 * step, 1.0)]

    time, differential = bench.transient(result["fcode"], result["qcode"], stop + 2 * step, step,
                                         envelope, [(low, amplitude), (high, amplitude)])

    return measure.two_tone_iip3_dbm(time, differential, low, high, start, stop, IIP3_LEVEL_DBM)


def trim_figures(results, kick_ratio):
    figures = {}
    for key, result in results.items():
        figures[f"fc_error_{key}_pct"] = 100.0 * (result["fc"] - TARGETS[key]) / TARGETS[key]
    for key, result in results.items():
        figures[f"s21_{key}_db"] = result["s21_db"]
    figures["bw_7g5_ghz"] = results["7g5"]["bw"] / 1e9
    figures["q_7g5"] = results["7g5"]["fc"] / results["7g5"]["bw"]
    figures["s11_db"] = max(result["s11_db"] for result in results.values())
    figures["nf_db"] = max(result["nf_db"] for result in results.values())
    figures["kick_ratio"] = kick_ratio
    return figures


def p1db_figures(p1db):
    """Worst of the 15 dB trims, then each case under its own name."""
    figures = {"p1db_dbm": min(value for key, value in p1db.items() if key in TARGETS)}
    for key, value in p1db.items():
        figures[f"p1db_{key}_dbm"] = value
    return figures


# ---------------------------------------------------------------- modes

def run(mode, dut_files, report):
    env = environment()
    root = Path.cwd()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    if dut_files:
        top = [Path(path).resolve() for path in dut_files]
    else:
        top = [root / "spice" / "pl_core.spice", root / "spice" / "pl_core_wires.spice",
               root / "spice" / "pesto_loop.spice", root / "benches" / "pl_guess.spice"]
    for path in top:
        if not path.is_file():
            raise BenchError(f"no netlist at {path}")
    includes = [Path(env["SIGNOFF_HEADER"]).resolve(), Path(env["SIGNOFF_NETLIST"]).resolve()] + top
    vdig, temp_c = env["SIGNOFF_VDIG"], env["SIGNOFF_TEMP"]

    write_spiceinit(folder, env["PDK_ROOT"])

    cases = {"trim": {key: (TARGETS[key], search.S21_TARGET_DB) for key in TARGETS},
             "p1db": {**{key: (TARGETS[key], search.S21_TARGET_DB) for key in TARGETS},
                      "6g5_17db": (TARGETS["6g5"], P1DB_HIGH_S21_DB)},
             "iip3": {"7g5": (TARGETS["7g5"], search.S21_TARGET_DB)}}[mode]

    results = {}
    figures = {}
    counts = {}
    started = monotonic()
    with LoopBench("ac", folder, includes, vdig, report) as bench:
        for key, (target, level) in cases.items():
            report.append(f"--- {key}")
            trimmed = search.Search(bench, target, s21_target_db=level,
                                    bandwidth_bound=BANDWIDTH_BOUNDS.get(key),
                                    trace=report).run()
            report.append(f"trimmed {key}: f {trimmed.fcode} q {trimmed.qcode} after "
                          f"{trimmed.rounds} rounds and {trimmed.runs} ac runs")
            results[key] = {"fcode": trimmed.fcode, "qcode": trimmed.qcode,
                            **characterize(bench, trimmed)}
            report.append(f"measured {key}: " + ", ".join(
                f"{name} {value:.6g}" for name, value in results[key].items()))
        counts.update(bench.counts)
    timing = {"ac": monotonic() - started}

    # the kick comes before the figures, because an oscillating part has none
    started = monotonic()
    with LoopBench("tran", folder, includes, vdig, report) as bench:
        ratios = {}
        for key, result in results.items():
            ratios[key] = kick(bench, result)
            report.append(f"kick {key}: f {result['fcode']} q {result['qcode']}, "
                          f"ring ratio {ratios[key]:.4g}")
        kick_ratio = worst_kick(ratios, results)
        timing["kick"] = monotonic() - started

        started = monotonic()
        if mode == "p1db":
            p1db = {}
            for key, result in results.items():
                p1db[key], gains = compression(bench, result)
                report.append(f"p1db {key}: {p1db[key]:.3f} dBm, gains "
                              + " ".join(f"{gain:.2f}" for gain in gains))
            figures = p1db_figures(p1db)
        elif mode == "iip3":
            value, sides = intercept(bench, results["7g5"])
            report.append(f"iip3 7g5: low side {sides['low']:.3f}, high side "
                          f"{sides['high']:.3f} dBm")
            figures = {"iip3_dbm": value}
        for kind, count in bench.counts.items():
            counts[kind] = counts.get(kind, 0) + count
        if mode != "trim":
            timing[mode] = monotonic() - started

    if mode == "trim":
        started = monotonic()
        for key, value in noise_figures(folder, includes, vdig, temp_c, results, report).items():
            results[key]["nf_db"] = value
            report.append(f"nf {key}: {value:.3f} dB")
        timing["noise"] = monotonic() - started
        figures = trim_figures(results, kick_ratio)

    report.append("wall time: " + ", ".join(f"{phase} {seconds:.1f} s"
                                            for phase, seconds in timing.items()))
    report.append("ngspice runs in the trim session: "
                  + ", ".join(f"{kind} {count}" for kind, count in sorted(counts.items())))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim pesto_loop and print its trimmed figures.")
    parser.add_argument("mode", choices=("trim", "p1db", "iip3"))
    parser.add_argument("--dut", action="append", metavar="FILE",
                        help="netlist to include in place of spice/pl_core.spice, "
                             "spice/pl_core_wires.spice, spice/pesto_loop.spice and "
                             "benches/pl_guess.spice (repeatable)")
    args = parser.parse_args(argv)

    return print_figures("trim.py", "trim.log", lambda report: run(args.mode, args.dut, report))


def print_figures(tool, log_name, work):
    """Run work(report), print its figures as 'name = value', and keep the
    report in the run folder. Returns the exit status."""
    report = []
    try:
        figures = work(report)
    except (BenchError, MeasureError, SimulationError, OSError) as error:
        report.append(f"failed: {error}")
        print(f"{tool}: {error}", file=sys.stderr)
        status = 1
    else:
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        status = 0

    folder = os.environ.get("SIGNOFF_DIR")
    if folder and Path(folder).is_dir():
        (Path(folder) / log_name).write_text("\n".join(report) + "\n")
    if report and status == 0:
        print(report[-1], file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
