#!/usr/bin/env python3
"""Plots of the measured ramp from the ramp bench's code table: INL and DNL, the last codes, the first codes."""

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_codes(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path}: no codes")
    codes = [int(row["code"]) for row in rows]
    inl = [float(row["inl_lsb"]) for row in rows]
    dnl = [float(row["dnl_lsb"]) for row in rows if row["dnl_lsb"]]
    sense = [float(row["sense_v"]) for row in rows]
    return codes, sense, inl, dnl


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_ramp.py CODES.csv OUTPUT_FOLDER 'run label'")
    codes, sense, inl, dnl = read_codes(sys.argv[1])
    folder, label = sys.argv[2], sys.argv[3]
    os.makedirs(folder, exist_ok=True)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    top.plot(codes, inl, linewidth=0.8)
    top.set_ylabel("INL (LSB)")
    top.grid(alpha=0.3)
    bottom.plot(codes[:-1], dnl, linewidth=0.6)
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    bottom.grid(alpha=0.3)
    figure.suptitle(f"Ramp at the ladder end, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "ramp_inl_dnl.png"), dpi=90)

    figure, (first, last) = plt.subplots(1, 2, figsize=(7, 2.8))
    first.plot(codes[:32], dnl[:32], marker=".", linewidth=0.8)
    first.set_title("DNL, codes 0 to 31", fontsize=8)
    first.set_xlabel("code")
    first.set_ylabel("DNL (LSB)")
    first.grid(alpha=0.3)
    last.plot(codes[980:1023], dnl[980:1023], marker=".", linewidth=0.8)
    last.set_title("DNL, codes 980 to 1022", fontsize=8)
    last.set_xlabel("code")
    last.grid(alpha=0.3)
    figure.suptitle(f"Start and end of the ramp, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "ramp_ends_dnl.png"), dpi=90)


if __name__ == "__main__":
    main()
