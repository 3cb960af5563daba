#!/usr/bin/env python3
import argparse
import io
import os
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

from model_parameters import (ROOT, STATES, SimulationError, compose, corner_settings, crossings, make_parameters,
                              period_edges, read_waveforms, simulate)

PERIODS = 160
SKIP = 32
REPLAY_START = 30
COMPARE_FROM = 32
AMPLITUDE = 0.3
FULL_SCALE = 0.6
WAVES = ["replay_u", "replay_y1", "v(xdut.y2p)", "v(xdut.y2n)", "v(bit)", "v(vdd)", "v(clk)", "v(xdut.g_p1e)",
         "v(xdut.g_p2e)", "v(xdut.g_as)", "v(xdut.g_bs)", "v(xdut.g_ax)", "v(xdut.g_bx)"]
COLUMNS = ["period", "state", "u", "y2p", "y2n", "bit", "y1_p1", "y1_p2"]


def replay_samples(waves, vdd, vcm):
    """Rows of the sample file, one a period from power-up, with the counts of leading periods filled in.

    The first count is of periods whose gate falls were missing, the second of
    those before the pair counter started.
    """
    time = waves["time"]
    start = crossings(time, waves["v(clk)"], vdd / 2, falling=False)
    if len(start) == 0:
        raise SimulationError("the clock never rose")
    selects = [waves[f"v(xdut.g_{state})"] for state in STATES]
    p1e, p2e, states, filled = period_edges(time, waves["v(xdut.g_p1e)"], waves["v(xdut.g_p2e)"], selects,
                                            (vcm + vdd) / 2, start[0])

    # The pair counter starts within the first periods, where no select is
    # high yet, so those periods take the states that lead to its first one.
    valid = np.flatnonzero(states >= 0)
    if len(valid) == 0 or np.any(states[valid[0]:] < 0):
        raise SimulationError("a period after the pair counter started has no single pair select high")
    states[:valid[0]] = (states[valid[0]] - np.arange(valid[0], 0, -1)) % len(STATES)

    def at(instants, name):
        return np.interp(instants, time, waves[name])

    bits = np.where(at(p2e, "v(bit)") > at(p2e, "v(vdd)") / 2, 1, -1)
    return [{"period": n, "state": int(states[n]), "u": at(p1e[n], "replay_u"), "y2p": at(p1e[n], "v(xdut.y2p)"),
             "y2n": at(p1e[n], "v(xdut.y2n)"), "bit": int(bits[n]), "y1_p1": at(p1e[n], "replay_y1"),
             "y1_p2": at(p2e[n], "replay_y1")} for n in range(len(p2e))], filled, valid[0]


def write_samples(path, rows):
    lines = ["# " + " ".join(COLUMNS)]
    lines += [f"{row['period']} {row['state']} {row['u']:.9g} {row['y2p']:.9g} {row['y2n']:.9g} {row['bit']} "
              f"{row['y1_p1']:.9g} {row['y1_p2']:.9g}" for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def script(name, *arguments):
    """Runs one of the project's scripts, copies its output, and returns whether it passed."""
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / name), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)
    print(done.stdout, end="")
    if done.returncode != 0:
        print(done.stderr, end="")
        print(f"modulator_bench: {name} exited with {done.returncode}")
    return done.returncode == 0


def main():
    parser = argparse.ArgumentParser(description="Whole modulator from power-up, with the replay of resonator1.")
    parser.add_argument("--periods", type=int, default=PERIODS, help="clock periods of the run")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()
    measured = args.periods - SKIP
    if measured < 4 or measured % 2:
        parser.error(f"--periods must leave an even count of at least 4 periods after the first {SKIP}")
    if not args.out:
        parser.error("no run folder: set SIGNOFF_DIR or give --out")

    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        settings = corner_settings()
        deck = compose(ROOT / "benches/modulator.sp", folder, settings, "modulator", params={"periods": args.periods})
    except (SimulationError, OSError) as error:
        sys.exit(f"modulator_bench: {error}")

    # the block runs take one core beside the long run
    block_output = io.StringIO()
    blocks = {}

    def block_runs():
        try:
            blocks["parameters"] = make_parameters(folder / "parameters", jobs=1, out=block_output)
        except (SimulationError, OSError, ValueError) as error:
            blocks["error"] = error

    thread = threading.Thread(target=block_runs)
    thread.start()
    run = simulate(deck)
    thread.join()

    failed = []
    print(f"ngspice log of {deck.name}, {run['cpu_s']:.1f} s of CPU")
    print(run["log"])
    failed += [f"{deck.name}: {failure}" for failure in run["failures"]]
    print(block_output.getvalue(), end="")
    if "error" in blocks:
        failed.append(f"block runs: {blocks['error']}")

    if not script("demodulate.py", folder / "bits.txt", "--amplitude", AMPLITUDE, "--full-scale", FULL_SCALE,
                  "--skip", SKIP, "--count", measured):
        failed.append("demodulate.py")
    if not script("run_cost.py", folder / "cost.txt"):
        failed.append("run_cost.py")

    samples = folder / "replay_samples.txt"
    try:
        rows, filled, counter_start = replay_samples(read_waveforms(folder / "replay_waves.txt", WAVES),
                                                     settings["vdd"], settings["vcm"])
        write_samples(samples, rows)
        print(f"replay samples of {len(rows)} periods written to {samples}")
        if filled:
            print(f"p1e or p2e did not fall in the first {filled} periods, so they are sampled at the median places")
        if counter_start:
            print(f"no pair select was high in the first {counter_start} periods, so their states follow the sequence")
    except SimulationError as error:
        failed.append(f"replay samples: {error}")
        rows = None

    if rows and "parameters" in blocks:
        if not script("replay.py", "--parameters", blocks["parameters"], "--samples", samples,
                      "--work", folder / "replay", "--start", REPLAY_START, "--compare-from", COMPARE_FROM):
            failed.append("replay.py")
    else:
        failed.append("replay.py was not run, because its samples or parameters are missing")

    if failed:
        sys.exit("modulator_bench: failed:\n  " + "\n  ".join(failed))


if __name__ == "__main__":
    main()
