#!/usr/bin/env python3
import argparse
import sys

import numpy as np

from demodulate import read_bits


def stored_values(values, packet, uses):
    """The packet and its returns, one row every second period from row `packet`."""
    stored = np.asarray(values, dtype=float)[packet:packet + 2 * uses + 1:2]
    if len(stored) < uses + 1:
        raise ValueError(f"the run holds {max(len(stored) - 1, 0)} uses after the packet, {uses} are needed")
    if stored[0] == 0:
        raise ValueError("the packet stored nothing")
    if np.any(stored == 0):
        raise ValueError(f"the stored value is exactly zero at use {int(np.argmax(stored == 0))}")
    return stored


def ring(stored):
    """Sign errors, loss of each use and the fitted loss per use, all losses in %.

    A pair must return its value inverted, w(m + 1) = -(1 - loss) w(m). The fit is a
    least-squares line through log|w| against the use index. A growing ring gives
    a negative loss.
    """
    ratios = stored[1:] / stored[:-1]
    sign_errors = int(np.sum(ratios > 0))
    per_use = (1 - abs(ratios)) * 100
    slope = np.polyfit(np.arange(len(stored)), np.log(abs(stored)), 1)[0]
    return sign_errors, per_use, (1 - np.exp(slope)) * 100


def coupled_ring(k1, k2, gp, periods, packet, leak1=0.0, leak2=0.0):
    """y1 at each sampling instant after a unit packet is stored in resonator1 in period `packet - 2`.

    The update is that of loop.simulate with zero input and the dac open: each pair
    returns crossed two periods later, Cs2 adds k2 y1 to resonator2, and Cg takes
    k1 gp y2 from resonator1.
    """
    w1, w2 = np.zeros(2), np.zeros(2)
    y1 = np.zeros(periods)
    for n in range(periods):
        y1[n] = -(1 - leak1) * w1[n % 2]
        y2 = -(1 - leak2) * w2[n % 2]
        w1[n % 2] = y1[n] - k1 * gp * y2 + (1.0 if n == packet - 2 else 0.0)
        w2[n % 2] = y2 + k2 * y1[n]
    return y1


def model_coefficients(netlists):
    from budget import capacitors_from_netlists, value

    caps = capacitors_from_netlists(netlists)
    missing = {"cs1", "cr1", "cg", "cs2", "cr2"} - caps.keys()
    if missing:
        raise ValueError(f"the netlists lack {', '.join(sorted(missing))}")
    cs1, cr1, cg, cs2, cr2 = (value(caps, name) for name in ("cs1", "cr1", "cg", "cs2", "cr2"))
    return cs1 / cr1, cs2 / cr2, cg / cs1


def main():
    parser = argparse.ArgumentParser(description="Check that a resonator rings with alternating sign and a small loss.")
    parser.add_argument("samples", help="rows 'time_s value', the differential output at each sampling instant")
    parser.add_argument("--packet", type=int, required=True, help="row of the first return of the packet")
    parser.add_argument("--uses", type=int, default=8)
    parser.add_argument("--limit-pct", type=float, required=True, help="allowed loss per use in %, either sign")
    parser.add_argument("--model", action="append", default=[], metavar="NETLIST",
                        help="compare with the coupled loop model whose capacitors are read from these netlists")
    parser.add_argument("--name", default="ring", help="prefix of the printed figures")
    parser.add_argument("--fs", type=float, default=400e3)
    args = parser.parse_args()
    if args.uses < 2 or args.packet < 0:
        sys.exit("ring: --uses must be at least 2 and --packet not negative")

    try:
        stored = stored_values(read_bits(args.samples, args.fs), args.packet, args.uses)
        sign_errors, per_use, loss = ring(stored)
        if args.model:
            k1, k2, gp = model_coefficients(args.model)
            model = stored_values(coupled_ring(k1, k2, gp, args.packet + 2 * args.uses + 1, args.packet),
                                  args.packet, args.uses)
            _, model_per_use, model_loss = ring(model)
    except (OSError, ValueError) as error:
        sys.exit(f"ring: {error}")

    name = args.name
    print(f"{name}_packet_mv = {stored[0] * 1000:.4f}")
    print(f"{name}_sign_errors = {sign_errors}")
    for use, figure in enumerate(per_use, 1):
        print(f"{name}_use{use}_pct = {figure:.4f}")
    print(f"{name}_loss_pct = {loss:.4f}")
    excess = loss
    if args.model:
        for use, figure in enumerate(model_per_use, 1):
            print(f"{name}_model_use{use}_pct = {figure:.4f}")
        print(f"{name}_model_loss_pct = {model_loss:.4f}")
        excess = loss - model_loss
        print(f"{name}_excess_pct = {excess:.4f}")
    print(f"{name}_limit_pct = {args.limit_pct:.4f}")

    if sign_errors:
        sys.exit(f"ring: the stored value kept its sign in {sign_errors} of {args.uses} uses")
    if abs(excess) > args.limit_pct:
        what = "beyond the loop model " if args.model else ""
        sys.exit(f"ring: the loss per use {what}is {excess:.4f} %, the limit is {args.limit_pct:g} %")


if __name__ == "__main__":
    main()
