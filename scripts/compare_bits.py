#!/usr/bin/env python3
import argparse
import sys

import numpy as np

from demodulate import read_bits


def compare(reference, other, skip, count):
    """Bits that differ in the window, and the first period that differs anywhere."""
    length = min(len(reference), len(other))
    if length < skip + count:
        raise ValueError(f"{length} periods in the shorter file, {skip + count} needed")
    window = slice(skip, skip + count)
    differing = int(np.count_nonzero(reference[window] != other[window]))
    mismatches = np.flatnonzero(reference[:length] != other[:length])
    first = int(mismatches[0]) if len(mismatches) else -1
    return differing, first, length


def main():
    parser = argparse.ArgumentParser(description="Compare two bitstreams of the same modulator run.")
    parser.add_argument("reference", help="rows 'time_s value', one per clock period from power-up")
    parser.add_argument("other")
    parser.add_argument("--skip", type=int, default=32)
    parser.add_argument("--count", type=int, default=40)
    parser.add_argument("--fs", type=float, default=400e3)
    args = parser.parse_args()
    if args.skip < 0 or args.count < 1:
        sys.exit("compare_bits: --skip must be >= 0 and --count at least 1")

    try:
        reference = read_bits(args.reference, args.fs)
        other = read_bits(args.other, args.fs)
        differing, first, length = compare(reference, other, args.skip, args.count)
    except ValueError as error:
        sys.exit(f"compare_bits: {error}")

    print(f"window_periods = {args.skip} to {args.skip + args.count - 1}")
    print(f"window_bits_differing = {differing}")
    print(f"first_differing_period = {first if first >= 0 else 'none'} (of {length})")
    sys.exit(1 if differing else 0)


if __name__ == "__main__":
    main()
