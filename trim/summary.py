#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# summary.py: trimmed codes and figures of make trim
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from trim import TARGETS

NOMINAL   = "tt"
MEASURED  = re.compile(r"^measured (\w+): (.*)$")
SAMPLE    = re.compile(rf"^{NOMINAL}_sample_(\d+)$")
INTEGERS  = ("fcode", "qcode")
NUMBERS   = ("fc", "s21_db", "bw")


class SummaryError(RuntimeError):
    pass


# ---------------------------------------------------------------- trim logs

def read_log(path):
    """Codes and figures of every target in one trim.log."""
    if not path.is_file():
        raise SummaryError(f"no trim log at {path}")
    found = {}
    for line in path.read_text().splitlines():
        if line.startswith("failed:"):
            raise SummaryError(f"{path}: {line}")
        match = MEASURED.match(line)
        if not match:
            continue
        key, rest = match.groups()
        if key in found:
            raise SummaryError(f"{path}: target {key} measured twice")
        found[key] = read_fields(path, key, rest)
    missing = [key for key in TARGETS if key not in found]
    if missing:
        raise SummaryError(f"{path}: no measured line for {', '.join(missing)}")
    return found


def read_fields(path, key, text):
    fields = {}
    for item in text.split(", "):
        parts = item.split()
        if len(parts) != 2:
            raise SummaryError(f"{path}: unreadable field '{item}' of target {key}")
        fields[parts[0]] = parts[1]
    values = {}
    try:
        for name in INTEGERS:
            values[name] = int(fields[name])
        for name in NUMBERS:
            values[name] = float(fields[name])
    except KeyError as error:
        raise SummaryError(f"{path}: target {key} has no {error.args[0]}") from None
    except ValueError:
        raise SummaryError(f"{path}: unreadable {name} of target {key}") from None
    return values


def run_folders(bench):
    """Nominal run first, then the mismatch samples in seed order."""
    samples = sorted((int(match.group(1)), path) for path in bench.glob(f"{NOMINAL}_sample_*")
                     if (match := SAMPLE.match(path.name)))
    return [bench / NOMINAL] + [path for _, path in samples]


# ---------------------------------------------------------------- summary

def summarize(folder):
    """Nominal results and sample count, or SummaryError."""
    runs = run_folders(folder / "trim")
    results = {run.name: read_log(run / "trim.log") for run in runs}
    return results[NOMINAL], len(runs) - 1


def table(results):
    lines = ["target (GHz)  fcode  qcode  fc (GHz)  S21 (dB)  bw (GHz)"]
    for key in TARGETS:
        result = results[key]
        lines.append(f"{TARGETS[key] / 1e9:12.1f}  {result['fcode']:5d}  {result['qcode']:5d}  "
                     f"{result['fc'] / 1e9:8.4f}  {result['s21_db']:8.3f}  {result['bw'] / 1e9:8.4f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the trimmed codes; fail when the trim bench failed.")
    parser.add_argument("folder", type=Path, help="spec folder of the signoff sim run")
    args = parser.parse_args(argv)

    try:
        nominal, samples = summarize(args.folder)
    except SummaryError as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1

    print(f"\nTrimmed at {NOMINAL} ({args.folder / 'trim' / NOMINAL / 'trim.log'}):\n")
    print(table(nominal))
    if samples:
        print(f"\n{samples} mismatch samples trimmed as well.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
