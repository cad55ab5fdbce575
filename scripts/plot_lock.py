#!/usr/bin/env python3
"""Plot of the end error in each period from the transistor lock run's table (make lock)."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_table(path):
    runs = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            runs.setdefault(float(row["start_pct"]), []).append((int(row["period"]), float(row["error_mv"])))
    if not runs:
        raise SystemExit(f"{path}: no periods")
    return runs


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_lock.py LOCK.csv OUTPUT.png 'run label'")
    runs = read_table(sys.argv[1])
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for start, points in sorted(runs.items()):
        periods = [period for period, _ in points]
        errors = [error for _, error in points]
        axis.plot(periods, errors, marker="o", label=f"f0 start {start:+g} %")
    axis.axhspan(-2.0, 2.0, color="0.85", label="|V_end - VL| <= 2.0 mV")
    axis.set_yscale("symlog", linthresh=2.0)
    axis.set_xlabel("ramp period")
    axis.set_ylabel("V_end - VL (mV)")
    axis.set_title(f"Lock from f0 25 % off ({sys.argv[3]})", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
