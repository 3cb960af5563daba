#!/usr/bin/env python3
"""Writes doc/resonator1_step.png and doc/resonator1_loop.png from the step and loop-gain testbenches."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
STEP_START = 21.0e-6
STEP_END = 22.45e-6


def read_columns(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {path}: {error}")
    if data.shape[1] != columns or len(data) < 10 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected at least 10 rows of {columns} finite columns")
    return data


def plot_step(path, label, out):
    data = read_columns(path, 2)
    window = (data[:, 0] >= STEP_START) & (data[:, 0] <= STEP_END)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot((data[window, 0] - STEP_START) * 1e9, data[window, 1] * 1e3)
    axis.set_xlabel(f"time from {STEP_START * 1e6:g} us (ns)")
    axis.set_ylabel("y1 differential (mV)")
    axis.set_title(f"resonator1 300 mV step, {label}")
    axis.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(out)


def plot_loop(path, label, out):
    # wrdata repeats the frequency before each vector
    data = read_columns(path, 4)
    freq, gain, phase = data[:, 0], data[:, 1], np.degrees(data[:, 3])
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.4), dpi=100)
    upper.semilogx(freq, gain)
    upper.axhline(0, color="0.5", linewidth=0.8)
    upper.set_ylabel("gain (dB)")
    upper.set_title(f"resonator1 loop gain, p2 held, {label}")
    lower.semilogx(freq, phase)
    lower.axhline(-180, color="0.5", linewidth=0.8)
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    for axis in (upper, lower):
        axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", help="step.txt of a resonator1_step run")
    parser.add_argument("loop", help="loop_gain.txt of a resonator1_loop run")
    parser.add_argument("--label", required=True, help="corner and view, printed in the titles")
    args = parser.parse_args()
    try:
        plot_step(args.step, args.label, ROOT / "doc" / "resonator1_step.png")
        plot_loop(args.loop, args.label, ROOT / "doc" / "resonator1_loop.png")
    except ValueError as error:
        sys.exit(f"plot_resonator1: {error}")


if __name__ == "__main__":
    main()
