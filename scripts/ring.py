#!/usr/bin/env python3
import argparse
import sys

import numpy as np

from demodulate import read_bits


def ring(values, packet, uses):
    """Sign errors and worst magnitude error in % of a resonator left ringing.

    values[n] is the stored differential value at the start of period n+1.
    A packet stored in period `packet` must return inverted at every second
    period, w(m + 2) = -w(m).
    """
    stored = values[packet:packet + 2 * uses + 1:2]
    if len(stored) < uses + 1:
        raise ValueError(f"the run holds {len(stored) - 1} uses after the packet, {uses} are needed")
    if abs(stored[0]) == 0:
        raise ValueError("the packet stored nothing")
    ratios = stored[1:] / stored[:-1]
    sign_errors = int(np.sum(ratios > 0))
    error_pct = float(np.max(abs(ratios + 1)) * 100)
    return sign_errors, error_pct, float(stored[0])


def main():
    parser = argparse.ArgumentParser(description="Check that a resonator rings with alternating sign.")
    parser.add_argument("samples", help="rows 'time_s value', the differential output at the start of each period")
    parser.add_argument("--packet", type=int, required=True, help="row that holds the stored packet")
    parser.add_argument("--uses", type=int, default=8)
    parser.add_argument("--limit-pct", type=float, required=True, help="allowed magnitude error per use in %")
    parser.add_argument("--fs", type=float, default=400e3)
    args = parser.parse_args()

    try:
        values = read_bits(args.samples, args.fs)
        sign_errors, error_pct, packet = ring(values, args.packet, args.uses)
    except ValueError as error:
        sys.exit(f"ring: {error}")

    print(f"ring_packet_mv = {packet * 1000:.4f}")
    print(f"ring_sign_errors = {sign_errors}")
    print(f"ring_error_pct = {error_pct:.4f}")
    print(f"ring_limit_pct = {args.limit_pct:.4f}")
    if sign_errors:
        sys.exit(f"ring: the stored value kept its sign in {sign_errors} of {args.uses} uses")


if __name__ == "__main__":
    main()
