#!/usr/bin/env python3
import argparse
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from loop import FS, hann

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
SOURCES = ["parameter_file.sv", "clock_generator.sv", "resonator.sv", "summer.sv", "comparator.sv", "dac.sv"]
TYPICAL = ROOT / "tests" / "cases" / "model_parameters_typical.txt"

SAMPLES = 65536
BAND = (98e3, 102e3)
TONE_OFFSET = 500.0
DBFS = np.arange(-12.0, 0.1, 0.5)
SIGNAL_BINS = 2


class ModelError(Exception):
    pass


def build(top, work, extra=()):
    """Verilator binary of the model around the given top module, built in work."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    sources = [str(MODEL / name) for name in SOURCES + list(extra)]
    folder = work / f"obj_{top}"
    command = ["verilator", "--binary", "-j", "2", "--top-module", top, "-Mdir", str(folder), *sources]
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"cannot run verilator: {error}")
    if result.returncode != 0:
        raise ModelError(f"verilator failed on {top}:\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
    return folder / f"V{top}"


def run(binary, arguments):
    try:
        result = subprocess.run([str(binary), *arguments], capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"cannot run {binary}: {error}")
    if result.returncode != 0:
        raise ModelError(f"{Path(binary).name} failed:\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
    return result.stdout


def tone_frequency(samples, fs=FS):
    """An odd FFT bin about 500 Hz above fs/4, inside the band."""
    return (samples // 4 + (int(TONE_OFFSET * samples / fs) | 1)) * fs / samples


def simulate_bits(binary, parameters, dbfs, samples, out, offset_sign=1, seed=1, replay=None, skew_ns=0.0):
    arguments = [f"+parameters={parameters}", f"+dbfs={dbfs}", f"+samples={samples}",
                 f"+frequency={tone_frequency(samples)!r}", f"+bits={out}", f"+offset_sign={offset_sign}",
                 f"+seed={seed}"]
    if replay:
        arguments += [f"+replay={replay}", f"+replay_skew_ns={skew_ns}"]
    output = run(binary, arguments)
    figures = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            figures[name.strip()] = float(value)
    return figures


def read_values(path, fs=FS):
    from demodulate import read_bits
    values = read_bits(path, fs)
    if not len(values) or not np.all(abs(values) == 1):
        raise ModelError(f"{path}: bits must be +1 or -1")
    return values


def sndr_db(values, frequency, fs=FS, band=BAND):
    """SNDR of a tone in a band, Hann window, noise and distortion over the band less the tone bins."""
    values = np.asarray(values, dtype=float)
    samples = len(values)
    if samples < 64 or not np.all(np.isfinite(values)):
        raise ModelError("the record is too short or holds NaN")
    tone = int(round(frequency * samples / fs))
    low = int(np.ceil(band[0] * samples / fs))
    high = int(np.floor(band[1] * samples / fs))
    if not low + SIGNAL_BINS <= tone <= high - SIGNAL_BINS:
        raise ModelError(f"the tone at {frequency:g} Hz is not inside the band")
    power = abs(np.fft.rfft(values * hann(samples))) ** 2
    signal = power[tone - SIGNAL_BINS:tone + SIGNAL_BINS + 1].sum()
    noise = power[low:high + 1].sum() - signal
    if signal <= 0 or noise <= 0:
        raise ModelError("no signal or no noise in the band")
    return 10 * np.log10(signal / noise)


def sweep(binary, parameters, work, dbfs=DBFS, samples=SAMPLES, jobs=2):
    """SNDR at every amplitude for both signs of the comparator offset."""
    work = Path(work)
    cases = [(sign, level) for sign in (1, -1) for level in dbfs]

    def one(case):
        sign, level = case
        out = work / f"bits_{'plus' if sign > 0 else 'minus'}_{level:+.1f}.txt"
        simulate_bits(binary, parameters, level, samples, out, offset_sign=sign)
        return sndr_db(read_values(out), tone_frequency(samples))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        figures = list(pool.map(one, cases))
    return {sign: np.array(figures[i * len(dbfs):(i + 1) * len(dbfs)]) for i, sign in enumerate((1, -1))}


def worse_peak(figures, dbfs):
    """Peak SNDR and its amplitude for each offset sign, and the sign whose peak is lower."""
    peaks = {sign: (values.max(), dbfs[values.argmax()]) for sign, values in figures.items()}
    return peaks, min(peaks, key=lambda sign: peaks[sign][0])


def bench(given=None):
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "none")
    try:
        parameter_folder = folder / "parameters"
        if given:
            parameters = Path(given).resolve()
        elif (ROOT / "scripts" / "model_parameters.py").exists():
            from model_parameters import make_parameters
            parameters = Path(make_parameters(parameter_folder, jobs=2))
        else:
            parameters = TYPICAL
            print(f"model: scripts/model_parameters.py is missing, so {TYPICAL.relative_to(ROOT)} is used")
        binary = build("modulator", folder / "model", ["modulator.sv"])
        figures = sweep(binary, parameters, folder / "model")
    except (ModelError, ValueError, OSError, ImportError) as error:
        sys.exit(f"model: {error}")

    print(f"model bench at {corner}, parameters {parameters}")
    print(f"{'dBFS':>6} {'SNDR +offset':>13} {'SNDR -offset':>13}")
    for index, level in enumerate(DBFS):
        print(f"{level:6.1f} {figures[1][index]:13.2f} {figures[-1][index]:13.2f}")
    peaks, worse = worse_peak(figures, DBFS)
    print(f"sndr_peak_plus_offset_db = {peaks[1][0]:.2f}")
    print(f"sndr_peak_minus_offset_db = {peaks[-1][0]:.2f}")
    print(f"sndr_peak_dbfs = {peaks[worse][1]:.1f}")
    print(f"sndr_peak_db = {peaks[worse][0]:.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


def main():
    parser = argparse.ArgumentParser(description="Real-number model of the band-pass modulator.")
    modes = parser.add_subparsers(dest="mode", required=True)
    bits = modes.add_parser("bits", help="bitstream of one tone")
    bits.add_argument("--parameters", required=True)
    bits.add_argument("--dbfs", type=float, required=True)
    bits.add_argument("--samples", type=int, required=True)
    bits.add_argument("--out", required=True)
    bits.add_argument("--work", required=True)
    bits.add_argument("--offset-sign", type=int, choices=(1, -1), default=1)
    bits.add_argument("--replay", help="also write the replay sample file of this run")
    sweep_mode = modes.add_parser("bench", help="the model command testbench (amplitude sweep, both offset signs)")
    sweep_mode.add_argument("--parameters", help="a parameter file in place of the block runs")
    args = parser.parse_args()

    if args.mode == "bench":
        bench(args.parameters)
        return
    try:
        if args.samples < 1:
            raise ModelError("--samples must be positive")
        binary = build("modulator", args.work, ["modulator.sv"])
        figures = simulate_bits(binary, Path(args.parameters).resolve(), args.dbfs, args.samples,
                                Path(args.out).resolve(), args.offset_sign,
                                replay=Path(args.replay).resolve() if args.replay else None)
    except ModelError as error:
        sys.exit(f"model: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6f}")


if __name__ == "__main__":
    main()
