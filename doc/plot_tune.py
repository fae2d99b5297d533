#!/usr/bin/env python3
# ------------------------------------------------------------
# plot_tune.py: tune curve plot for the datasheet
# ------------------------------------------------------------

import csv
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                          # noqa: E402

TARGETS_GHZ = (6.5, 7.5, 8.5)


def read_curve(path):
    with open(path) as handle:
        rows = [line for line in handle if not line.startswith("#")]
    table = list(csv.DictReader(rows))
    if len(table) != 32:
        sys.exit(f"plot_tune.py: {path} holds {len(table)} codes, not 32")
    return [int(row["code"]) for row in table], [float(row["fc_ghz"]) for row in table]


def main(source, target):
    codes, centres = read_curve(source)
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.plot(codes, centres, marker="o", markersize=3, linewidth=1)
    for level in TARGETS_GHZ:
        axes.axhline(level, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("frequency code (trim_f)")
    axes.set_ylabel("centre frequency (GHz)")
    axes.set_title("Tune curve at tt, Q code 8 (extracted core, make tune-sweep)", fontsize=9)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_tune.py CSV PNG")
    main(sys.argv[1], sys.argv[2])
