#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import model
from loop import FS, hann

ROOT = Path(__file__).resolve().parent.parent
SPAN = 20e3


def spectrum_db(values):
    """Hann-windowed spectrum in dB against a full-scale tone."""
    window = hann(len(values))
    return 20 * np.log10(abs(np.fft.rfft(values * window)) * 2 / window.sum() + 1e-12)


def main():
    parser = argparse.ArgumentParser(description="Spectrum and amplitude sweep of the real-number model.")
    parser.add_argument("parameters", help="parameter file written by scripts/model_parameters.py")
    parser.add_argument("--run", required=True, help="which run wrote the parameters, for the titles")
    parser.add_argument("--work", default=ROOT / "build" / "model_plots")
    parser.add_argument("--out", default=ROOT / "doc")
    args = parser.parse_args()

    parameters = Path(args.parameters).resolve()
    work = Path(args.work).resolve()
    try:
        text = parameters.read_text()
        binary = model.build("modulator", work, ["modulator.sv"])
        figures = model.sweep(binary, parameters, work)
        peaks, worse = model.worse_peak(figures, model.DBFS)
        best, level = peaks[worse]
        bits = work / "bits_peak.txt"
        model.simulate_bits(binary, parameters, level, model.SAMPLES, bits, offset_sign=worse)
        values = model.read_values(bits)
    except (model.ModelError, ValueError, OSError) as error:
        sys.exit(f"plot_model: {error}")
    temperature = next((line.split()[1] for line in text.splitlines() if line.startswith("temperature ")), "?")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    stamp = {"Software": "scripts/plot_model.py", "Description": f"model, {args.run}, from {parameters.name}"}

    # spectrum around fs/4
    frequencies = np.fft.rfftfreq(model.SAMPLES, 1 / FS)
    shown = abs(frequencies - FS / 4) <= SPAN
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot((frequencies[shown] - FS / 4) / 1e3, spectrum_db(values)[shown], linewidth=0.6)
    for edge in model.BAND:
        axes.axvline((edge - FS / 4) / 1e3, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency offset from fs/4 (kHz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-160, 5)
    axes.set_title(f"model, {args.run}, {temperature} C\n{level:g} dBFS, "
                   f"{'+' if worse > 0 else '-'}3 sigma comparator offset, SNDR {best:.1f} dB", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "model_spectrum.png", metadata=stamp)
    plt.close(figure)

    # sndr against amplitude
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for sign, style in ((1, "o-"), (-1, "s--")):
        axes.plot(model.DBFS, figures[sign], style, markersize=3, label=f"{'+' if sign > 0 else '-'}3 sigma offset")
    axes.axhline(64, color="grey", linewidth=0.8)
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR in 98 to 102 kHz (dB)")
    axes.set_title(f"model, {args.run}, {temperature} C\npeak {best:.1f} dB at {level:g} dBFS", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "model_sndr.png", metadata=stamp)
    plt.close(figure)
    print(f"sndr_peak_db = {best:.2f}")


if __name__ == "__main__":
    main()
