#!/usr/bin/env python3
"""Writes doc/ntf.png, the noise transfer function that the capacitor ratios realize (model)."""
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from budget import capacitors_from_netlists, coefficients, without_cg
from loop import BAND, CARRIER, FS, ntf, realized_ntf, to_bandpass

ROOT = Path(__file__).resolve().parents[1]


def response(caps, freq):
    zeros, poles = (to_bandpass(roots) for roots in realized_ntf(*coefficients(caps)))
    return 20 * np.log10(abs(ntf(np.exp(2j * np.pi * freq / FS), zeros, poles)))


def main():
    caps = capacitors_from_netlists([ROOT / "blocks" / f"{name}.spice" for name in ("resonator1", "resonator2", "summer")])
    freq = np.linspace(80e3, 120e3, 4001)
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    axis.plot(freq / 1e3, response(caps, freq), label="with Cg")
    axis.plot(freq / 1e3, response(without_cg(caps), freq), "--", label="without Cg")
    axis.axvspan((CARRIER - BAND / 2) / 1e3, (CARRIER + BAND / 2) / 1e3, color="0.85")
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("|NTF| (dB)")
    axis.set_ylim(-110, 10)
    axis.set_title("NTF realized by the capacitor ratios (model)")
    axis.grid(True, alpha=0.4)
    axis.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "ntf.png")


if __name__ == "__main__":
    main()
