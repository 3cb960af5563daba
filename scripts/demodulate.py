#!/usr/bin/env python3
import argparse
import sys

import numpy as np


def read_bits(path, fs):
    """Values of a 'time_s value' file, one row per clock period."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}")

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ValueError(f"{path} line {number}: expected 2 columns (time_s value), found {len(fields)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path} line {number}: not a number: {line.strip()!r}")
        if not np.all(np.isfinite(row)):
            raise ValueError(f"{path} line {number}: NaN or infinite value")
        rows.append(row)

    data = np.array(rows).reshape(-1, 2)
    steps = np.diff(data[:, 0])
    if len(steps) and np.any(abs(steps * fs - 1) > 0.05):
        raise ValueError(f"{path}: rows are not one clock period (1/{fs:g} s) apart")
    return data[:, 1]


def demodulate(values, skip, count):
    """Amplitude and phase in degrees of the fs/4 component, periodic Hann window.

    The phase is that of a cosine whose period index counts from the first row.
    """
    n = np.arange(skip, skip + count)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    x = window * values[skip:skip + count]
    i = np.sum(x * np.array([1, 0, -1, 0])[n % 4])
    q = np.sum(x * np.array([0, 1, 0, -1])[n % 4])
    return 2 * np.hypot(i, q) / window.sum(), np.degrees(np.arctan2(-q, i))


def decimate(values, ratio=50, order=4):
    """In-phase and quadrature words of the decimator logic, one per ratio rows, as integers.

    values are +1 and -1 from the first row after reset. The fs/4 mixer and the
    CIC wrap to the logic's register width, 2 + ceil(order log2 ratio) bits.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all((values == 1) | (values == -1)):
        raise ValueError("decimate: values must be a sequence of +1 and -1")
    width = 2 + int(ratio ** order - 1).bit_length()
    modulus = 1 << width
    count = len(values)

    n = np.arange(count)
    level = values.astype(np.int64)
    words = []
    for sequence in ([1, 0, -1, 0], [0, 1, 0, -1]):
        # each integrator adds the register of the stage before it, one row late
        state = level * np.array(sequence)[n % 4]
        for _ in range(order):
            state = np.concatenate([[0], np.cumsum(state)])[:count + 1]
            state = (state + modulus // 2) % modulus - modulus // 2

        # the combs take the last integrator before the row that ends each word
        word = state[:count][ratio - 1::ratio]
        for _ in range(order):
            word = word - np.concatenate([[0], word[:-1]])
            word = (word + modulus // 2) % modulus - modulus // 2
        words.append(word)
    return words[0], words[1]


def main():
    parser = argparse.ArgumentParser(description="Demodulate a modulator bitstream at fs/4.")
    parser.add_argument("bits", help="rows 'time_s value', value +1 or -1, one per clock period from power-up")
    parser.add_argument("--amplitude", type=float, required=True, help="input amplitude, differential V peak")
    parser.add_argument("--full-scale", type=float, required=True, help="differential V peak of a +1 bit")
    parser.add_argument("--skip", type=int, default=32)
    parser.add_argument("--count", type=int, default=128)
    parser.add_argument("--fs", type=float, default=400e3)
    args = parser.parse_args()
    # an even count keeps the fs/2 image of the mixer out of the Hann window sum
    if args.skip < 0 or args.count < 4 or args.count % 2 or args.amplitude <= 0:
        sys.exit("demodulate: --skip must be >= 0, --count even and at least 4, --amplitude > 0")

    try:
        values = read_bits(args.bits, args.fs)
    except ValueError as error:
        sys.exit(f"demodulate: {error}")
    if len(values) < args.skip + args.count:
        sys.exit(f"demodulate: {args.bits} has {len(values)} rows, {args.skip + args.count} needed "
                 f"(skip {args.skip} + count {args.count})")

    amplitude, phase = demodulate(values, args.skip, args.count)
    amplitude *= args.full_scale
    print(f"amplitude_v = {amplitude:.6f}")
    print(f"amplitude_error_pct = {abs(amplitude / args.amplitude - 1) * 100:.4f}")
    print(f"phase_deg = {phase:.3f}")


if __name__ == "__main__":
    main()
