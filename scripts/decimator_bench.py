#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

import budget
import loop
from demodulate import decimate, read_bits

ROOT = Path(__file__).resolve().parent.parent
FS = 400e3
RATIO = 50
GAIN = RATIO ** 4
SAMPLES = 6400
SETTLED = 4
TONE_AMPLITUDE = 0.5
TONE_PHASE_DEG = 30.0
AMPLITUDE_TOLERANCE = 0.01
PHASE_TOLERANCE_DEG = 0.5
COUNTS = ("words", "mismatches", "missing_words", "extra_words")


def parse_figures(text, names):
    """Figures 'name = integer' printed by a testbench, every one of names present exactly once."""
    figures = {}
    for line in text.splitlines():
        fields = line.split(" = ")
        if len(fields) == 2 and fields[0].strip() in names:
            name = fields[0].strip()
            try:
                value = int(fields[1])
            except ValueError:
                raise ValueError(f"not an integer: {line.strip()!r}")
            if name in figures:
                raise ValueError(f"{name} printed twice")
            figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    return figures


def read_words(path):
    """Words 'in_phase quadrature' written by the testbench, as two integer arrays."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path} line {number}: expected 2 integers, found {line.strip()!r}")
        try:
            rows.append([int(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path} line {number}: not an integer: {line.strip()!r}")
    words = np.array(rows, dtype=np.int64).reshape(-1, 2)
    return words[:, 0], words[:, 1]


def tone(in_phase, quadrature, gain=GAIN):
    """Amplitude (full scale) and phase in degrees of each word, with the demodulator's convention."""
    i = np.asarray(in_phase, dtype=float) / gain
    q = np.asarray(quadrature, dtype=float) / gain
    return 2 * np.hypot(i, q), np.degrees(np.arctan2(-q, i))


def tone_failures(in_phase, quadrature, amplitude, phase_deg, skip=SETTLED):
    """Words after skip whose amplitude or phase misses the known tone; too few words fail too."""
    if len(in_phase) != len(quadrature) or len(in_phase) <= skip:
        raise ValueError(f"{len(in_phase)} and {len(quadrature)} words, more than {skip} needed")
    measured, phase = tone(in_phase[skip:], quadrature[skip:])
    wrong = abs(measured / amplitude - 1) > AMPLITUDE_TOLERANCE
    wrong |= abs((phase - phase_deg + 180) % 360 - 180) > PHASE_TOLERANCE_DEG
    return int(np.count_nonzero(wrong))


def known_streams(samples=SAMPLES):
    """Bit streams with known words: the ideal loop on a carrier, and a square carrier."""
    n = np.arange(samples)
    coefficients = budget.coefficients(budget.design(4096)["caps"])
    carrier = TONE_AMPLITUDE * np.cos(np.pi * n / 2 + np.radians(TONE_PHASE_DEG))
    bits, _, _ = loop.simulate(carrier, *coefficients)

    # +1 +1 -1 -1 mixes to exactly half of full scale on both branches
    square = np.array([1.0, 1.0, -1.0, -1.0])[n % 4]
    return {"tone": bits, "square": square}


def write_stream(folder, name, values):
    """Bits for the testbench (1 for +1) and the reference words, in folder."""
    in_phase, quadrature = decimate(values, RATIO)
    bits = folder / f"{name}.bits"
    expected = folder / f"{name}.expected"
    bits.write_text("".join("1\n" if value > 0 else "0\n" for value in values))
    expected.write_text("".join(f"{i} {q}\n" for i, q in zip(in_phase, quadrature)))
    return bits, expected


def run(command, log, echo=False):
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    log.write_text(result.stdout + result.stderr)
    if echo or result.returncode != 0:
        print(result.stdout + result.stderr, end="")
    if result.returncode != 0:
        raise RuntimeError(f"{' '.join(command[:2])} exited with {result.returncode} (log {log})")
    return result.stdout


def model_bits(folder, parameters):
    path = folder / "model_bits.txt"
    run([sys.executable, "scripts/model.py", "bits", "--parameters", str(parameters), "--dbfs", "-6",
         "--samples", str(SAMPLES), "--out", str(path), "--work", str(folder / "model")], folder / "model.log")
    values = read_bits(path, FS)
    if len(values) != SAMPLES:
        raise ValueError(f"{path} has {len(values)} rows, {SAMPLES} asked for")
    return values


def build(folder):
    run(["verilator", "--binary", "--timing", "-j", "1", "--timescale", "1ns/1ps",
         "--top-module", "decimator_bench", "-Mdir", str(folder / "obj"),
         "rtl/decimator.sv", "benches/decimator_bench.sv"], folder / "build.log")
    return folder / "obj" / "Vdecimator_bench"


def bench(folder, streams):
    """Runs every stream through the logic and returns the figures; raises when a tool fails."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = build(folder)

    figures = {"failures": 0, "words_compared": 0}
    words = {}
    for name, values in streams.items():
        bits, expected = write_stream(folder, name, values)
        output = folder / f"{name}.words"
        text = run([str(binary), f"+name={name}", f"+bits={bits}", f"+expected={expected}", f"+words={output}"],
                   folder / f"{name}.log", echo=True)
        counts = parse_figures(text, [f"{name}_{count}" for count in COUNTS])
        counts = {count: counts[f"{name}_{count}"] for count in COUNTS}
        figures["words_compared"] += counts["words"] - counts["extra_words"]
        figures["failures"] += counts["mismatches"] + counts["missing_words"] + counts["extra_words"]
        words[name] = read_words(output)
    return figures, words


def check_known(figures, words):
    """Adds the known-answer checks of the tone and square streams to the figures."""
    in_phase, quadrature = words["tone"]
    figures["tone_failures"] = tone_failures(in_phase, quadrature, TONE_AMPLITUDE, TONE_PHASE_DEG)
    amplitude, phase = tone(in_phase[SETTLED:].mean(), quadrature[SETTLED:].mean())
    figures["tone_amplitude"] = float(amplitude)
    figures["tone_phase_deg"] = float(phase)

    in_phase, quadrature = words["square"]
    settled = np.concatenate([in_phase[SETTLED:], quadrature[SETTLED:]])
    figures["square_failures"] = int(np.count_nonzero(settled != GAIN // 2)) if len(settled) else 1

    figures["failures"] += figures["tone_failures"] + figures["square_failures"]
    return figures


def main():
    parser = argparse.ArgumentParser(description="Decimator logic against the Python reference, on the "
                                                 "model's bitstream and on known streams.")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--parameters", default="tests/cases/model_parameters_typical.txt",
                        help="model parameter file, from the project's root")
    args = parser.parse_args()
    if not args.out:
        sys.exit("decimator_bench: give --out or set SIGNOFF_DIR")
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        streams = {"model": model_bits(folder, ROOT / args.parameters)}
        streams.update(known_streams())
        figures, words = bench(folder, streams)
        figures = check_known(figures, words)
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"decimator_bench: {error}")

    for name in ("words_compared", "tone_failures", "square_failures"):
        print(f"{name} = {figures[name]}")
    print(f"tone_amplitude = {figures['tone_amplitude']:.6f}")
    print(f"tone_phase_deg = {figures['tone_phase_deg']:.4f}")
    print(f"failures = {figures['failures']}")


if __name__ == "__main__":
    main()
