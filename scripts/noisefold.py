#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

from loop import BAND, CARRIER, FS, OSR

BOLTZMANN = 1.380649e-23


def fold(freq, psd, fs=FS, grid=None):
    """One-sided PSD of the sampled noise on [0, fs/2], summed over every image |f + k fs|."""
    freq, psd = np.asarray(freq, dtype=float), np.asarray(psd, dtype=float)
    if grid is None:
        grid = np.linspace(0, fs / 2, 2001)
    images = int(np.ceil(freq[-1] / fs)) + 1
    shifted = np.abs(grid[:, None] + fs * np.arange(-images, images + 1))

    # beyond the last .noise point the PSD is taken as zero
    return grid, np.interp(shifted, freq, psd, right=0.0).sum(axis=1)


def inband_power(freq, psd, fs=FS, center=CARRIER, width=BAND, points=401):
    grid = np.linspace(center - width / 2, center + width / 2, points)
    _, folded = fold(freq, psd, fs, grid)
    return np.trapezoid(folded, grid)


def refer_to_input(psd_out, beta, cp, cs):
    """OTA output noise of the integrating phase referred to the modulator input."""
    return np.asarray(psd_out) * beta**2 * (1 + cp / cs) ** 2


def refer_from_branch(psd_out, cr, cs):
    """Output noise of a source in the sampling branch referred to the input through the signal gain Cs/Cr."""
    return np.asarray(psd_out) * (cr / cs) ** 2


def sampling_ktc(cs, temperature, osr=OSR):
    """In-band differential kT/C power of the sampling phase in V^2."""
    return 2 * BOLTZMANN * temperature / (cs * osr)


def read_raw(path):
    """Vector names and a (points, vectors) array from an ASCII rawfile of one real plot."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        numbers = " ".join(lines[lines.index("Values:") + 1:]).split()
        values = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    except (StopIteration, ValueError, IndexError) as error:
        raise ValueError(f"{path}: not an ASCII rawfile of one real plot ({error})")
    return names, values


def device_densities(names, values, prefix="onoise_", generator=""):
    """Output noise density of each device in V/sqrt(Hz) from a .noise run with a summary.

    ngspice writes onoise_DEVICE and, for a device with several generators, also
    onoise_DEVICE_GENERATOR. A vector is taken as a generator where a shorter
    vector names its device. Without a generator suffix the device totals are
    returned, with one (such as "_flicker") that generator of each device.
    """
    columns = {name[len(prefix):]: k for k, name in enumerate(names)
               if name.startswith(prefix) and name != prefix + "spectrum"}
    devices = {}
    for name, k in columns.items():
        parts = name.split("_")
        if not any("_".join(parts[:cut]) in columns for cut in range(1, len(parts))):
            column = columns.get(name + generator) if generator else k
            if column is not None:
                devices[name] = values[:, column]
    return devices


def contributors(freq, densities, scale):
    """In-band power of each device after scale(psd), largest first, as (device, V^2) pairs."""
    powers = {device: inband_power(freq, scale(np.asarray(density) ** 2)) for device, density in densities.items()}
    return sorted(powers.items(), key=lambda item: item[1], reverse=True)


def referred_contributors(freq, densities, branch, summing_scale, branch_scale):
    """In-band power of each device referred from where its noise enters, largest first.

    Devices named in branch take branch_scale, every other device summing_scale.
    """
    summing = {device: density for device, density in densities.items() if device not in branch}
    sampling = {device: density for device, density in densities.items() if device in branch}
    ranked = contributors(freq, summing, summing_scale) + contributors(freq, sampling, branch_scale)
    return sorted(ranked, key=lambda item: item[1], reverse=True)


def read_psd(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read noise file {path}: {error}")
    if data.shape[1] != 2 or len(data) < 2:
        raise ValueError(f"{path}: expected rows of 'frequency_hz psd_v2_per_hz', found shape {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0) or np.any(data[:, 1] < 0):
        raise ValueError(f"{path}: frequencies must rise and PSD values must be finite and non-negative")
    return data[:, 0], data[:, 1]


def main():
    parser = argparse.ArgumentParser(
        description="In-band input-referred noise from the OTA output PSD of a .noise run "
        "with the integrating-phase switches held (two columns: Hz, V^2/Hz).")
    parser.add_argument("psd_file")
    parser.add_argument("--beta", type=float, required=True, help="feedback factor in the integrating phase")
    parser.add_argument("--cp", type=float, required=True, help="summing-node parasitic in F")
    parser.add_argument("--cs", type=float, required=True, help="sampling capacitor in F")
    parser.add_argument("--temperature", type=float, required=True, help="in K, for the sampling kT/C")
    args = parser.parse_args()

    try:
        freq, psd = read_psd(args.psd_file)
    except ValueError as error:
        sys.exit(f"noisefold: {error}")

    ota = inband_power(freq, refer_to_input(psd, args.beta, args.cp, args.cs))
    ktc = sampling_ktc(args.cs, args.temperature)
    print(f"ota_noise_uvrms = {np.sqrt(ota) * 1e6:.3f}")
    print(f"ktc_noise_uvrms = {np.sqrt(ktc) * 1e6:.3f}")
    print(f"input_noise_uvrms = {np.sqrt(ota + ktc) * 1e6:.3f}")


if __name__ == "__main__":
    main()
