#!/usr/bin/env python3
"""Plot of the end error in each period from the transistor lock run's table (make lock)."""

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import seq_counts  # noqa: E402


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
    # fine joins C4x in period N_ACQ + 1, before that period's ramp
    fine_period = seq_counts.read()["N_ACQ"] + 1
    if max(period for points in runs.values() for period, _ in points) >= fine_period:
        axis.axvline(fine_period - 0.5, color="0.4", linestyle="--", linewidth=0.8, label="fine joins C4x")
    axis.set_yscale("symlog", linthresh=2.0)
    axis.set_xlabel("ramp period")
    axis.set_ylabel("V_end - VL (mV)")
    axis.set_title(f"Lock from f0 off its settled value\n{sys.argv[3]}", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
