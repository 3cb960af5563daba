#!/usr/bin/env python3
import argparse
import re
import sys
import tomllib
from collections import namedtuple
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from loop import CARRIER, FS, OSR, inband_ntf_power, out_of_band_gain, prototype, realized_ntf, sweep, \
    synthesize_ntf, to_bandpass
from noisefold import BOLTZMANN, inband_power, read_psd, refer_to_input, sampling_ktc

ROOT = Path(__file__).resolve().parent.parent
SAMPLES = 65536
DBFS = np.arange(-10, -0.9, 0.5)
GAIN = 1.55
GAIN_LIMIT = 1.6
FULL_SCALE = 0.6
SWING = 0.4
CS1_UNITS = 10
CS2_UNITS = 3
CU = 0.1
OTA_GAINS_DB = (60, 70)
STEP = 0.3
STEP_TIME = 0.8e-6

# cap_cmim at typ, pF per um2 and per um of perimeter
AREA_DENSITY = 1.5e-3
PERIMETER_DENSITY = 40e-6
UNIT_SIDE = 8.0
GRID = 0.005
MIN_SIDE = 1.14

# the kit's corner library scales the area term only
AREA_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}

# summing-node parasitics (switches, OTA input, wiring), estimates until extracted
CP1 = 0.30
CP2 = 0.15

# analytic OTA noise: channel noise factor, load noise relative to the input pair, Miller capacitor
GAMMA = 2 / 3
LOAD_FACTOR = 1.0
CC1 = 1.5e-12

# wiring is the extracted coupling between the two plates, in pF
Cap = namedtuple("Cap", "area perimeter wiring", defaults=(0.0,))


def cmim(w, l, m=1):
    return Cap(m * w * l, m * 2 * (w + l))


def picofarads(cap, corner="typ"):
    return AREA_DENSITY * AREA_SCALE[corner] * cap.area + PERIMETER_DENSITY * cap.perimeter + cap.wiring


def mean(caps):
    return Cap(*np.mean([tuple(c) for c in caps], axis=0))


def rectangle(target):
    """cap_cmim w and l on the grid, near square, closest to the target in pF."""
    side = brentq(lambda s: picofarads(cmim(s, s)) - target, 0, 1000)
    best = None
    for w in GRID * (round(side / GRID) + np.arange(-20, 21)):
        l = (target - 2 * PERIMETER_DENSITY * w) / (AREA_DENSITY * w + 2 * PERIMETER_DENSITY)
        l = GRID * round(l / GRID)
        error = abs(picofarads(cmim(w, l)) - target)
        if min(w, l) >= MIN_SIDE and (best is None or error < best[0]):
            best = (error, round(w, 3), round(l, 3))
    if best is None:
        raise ValueError(f"{target * 1e3:.2f} fF is below the smallest cap_cmim")
    return best[1:]


def worst(values):
    """Label and value of the largest entry of a {label: value} mapping."""
    label = max(values, key=values.get)
    return label, values[label]


def design(samples=SAMPLES):
    zeros, poles = synthesize_ntf(OSR, GAIN)
    a1, a2, g = prototype(zeros, poles)

    # swings of the unscaled loop up to the amplitude of peak SQNR
    sqnr, peak1, peak2 = sweep((1, 1, a1, a2, g), samples, DBFS)
    top, _ = worst(dict(enumerate(sqnr)))
    k1_target = SWING / (FULL_SCALE * peak1[:top + 1].max())
    cr1_units = round(CS1_UNITS / k1_target)
    k1 = CS1_UNITS / cr1_units

    k2_target = SWING / (FULL_SCALE * peak2[:top + 1].max()) / k1
    cr2_units = round(CS2_UNITS / k2_target)
    k2 = CS2_UNITS / cr2_units
    b1, b2, gp = a1 / k1, a2 / (k1 * k2), g / (k1 * k2)

    unit = cmim(UNIT_SIDE, UNIT_SIDE)
    targets = {"cs1": CS1_UNITS * picofarads(unit), "cr1": cr1_units * picofarads(unit)}
    targets["cg"] = gp * targets["cs1"]
    targets.update(cs2=CS2_UNITS * picofarads(unit), cr2=cr2_units * picofarads(unit), cu=CU, c1=b1 * CU, c2=b2 * CU)

    layout = {"cs1": (UNIT_SIDE, UNIT_SIDE, CS1_UNITS), "cr1": (UNIT_SIDE, UNIT_SIDE, cr1_units),
              "cs2": (UNIT_SIDE, UNIT_SIDE, CS2_UNITS), "cr2": (UNIT_SIDE, UNIT_SIDE, cr2_units)}
    for name in ("cg", "cu", "c1", "c2"):
        layout[name] = rectangle(targets[name]) + (1,)
    caps = {name: {side: cmim(*layout[name]) for side in "pn"} for name in layout}

    return dict(zeros=zeros, poles=poles, a1=a1, a2=a2, g=g, k1_target=k1_target, k2_target=k2_target,
                k1=k1, k2=k2, b1=b1, b2=b2, gp=gp, targets=targets, layout=layout, caps=caps)


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"cannot read the number '{text}'")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
             "g": 1e9, "t": 1e12}
    return float(match.group(1)) * scale[match.group(2)]


# An extracted netlist numbers its units, so they are told apart by the nets
# of their plates, which keep the schematic's names.
PLATES = {
    ("tp", "bp"): ("cs", "p"), ("tn", "bn"): ("cs", "n"),
    ("tp", "gp"): ("cg", "p"), ("tn", "gn"): ("cg", "n"),
    ("ap1", "ab1"): ("cra", "p"), ("ap2", "ab2"): ("cra", "n"),
    ("bp1", "bb1"): ("crb", "p"), ("bp2", "bb2"): ("crb", "n"),
}
PLATES_EITHER_WAY = {**PLATES, **{(bottom, top): key for (top, bottom), key in PLATES.items()}}


def read_netlist(path):
    """cap_cmim instances named x<name>_<p|n>[_suffix], or extracted units and the wiring between
    their plates, summed per subcircuit, name and side."""
    lines = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.lstrip().startswith("+") and lines:
            lines[-1][1] += " " + line.lstrip()[1:]
        else:
            lines.append([number, line])

    groups = {}
    group = Path(path).stem.lower()
    for number, line in lines:
        line = re.sub(r"\s*=\s*", "=", re.split(r"[;$]", line)[0]).strip().lower()
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0] == ".subckt":
            group = tokens[1]
        elif tokens[0] == ".ends":
            group = Path(path).stem.lower()
        elif tokens[0].startswith("c") and len(tokens) >= 4 and tuple(tokens[1:3]) in PLATES_EITHER_WAY:
            key = PLATES_EITHER_WAY[tuple(tokens[1:3])]
            old = groups.setdefault(group, {}).get(key, Cap(0, 0))
            groups[group][key] = old._replace(wiring=old.wiring + spice_number(tokens[3]) * 1e12)
        elif tokens[0].startswith("x") and "cap_cmim" in tokens:
            match = re.fullmatch(r"x(\w+?)_([pn])(_\w*)?", tokens[0])
            plates = tuple(tokens[1:3])
            if match:
                key = match.group(1), match.group(2)
            elif plates in PLATES:
                key = PLATES[plates]
            else:
                continue
            params = dict(token.split("=", 1) for token in tokens if "=" in token)
            try:
                w, l = spice_number(params["w"]) * 1e6, spice_number(params["l"]) * 1e6
                m = spice_number(params.get("m", "1"))
            except (KeyError, ValueError) as error:
                raise ValueError(f"{path} line {number}: {tokens[0]} needs numeric w and l ({error})")
            old = groups.setdefault(group, {}).get(key, Cap(0, 0))
            groups[group][key] = Cap(*np.add(old, cmim(w, l, m)))
    return groups


def capacitors_from_netlists(paths):
    """Capacitor values per side from the first resonator (has cg), second resonator and summer."""
    groups = {}
    for path in paths:
        groups.update(read_netlist(path))
    roles = {"resonator1": {"cs": "cs1", "cra": "cr1", "crb": "cr1", "cg": "cg"},
             "resonator2": {"cs": "cs2", "cra": "cr2", "crb": "cr2"},
             "summer": {"cu": "cu", "c1": "c1", "c2": "c2"}}
    caps = {}
    for entries in groups.values():
        names = {name for name, _ in entries}
        block = "resonator1" if "cg" in names else "resonator2" if "cs" in names else \
            "summer" if "cu" in names else None
        if block is None:
            continue
        for prefix, role in roles[block].items():
            for side in "pn":
                if (prefix, side) in entries:
                    caps.setdefault(role, {}).setdefault(side, []).append(entries[prefix, side])
    return {role: {side: mean(values) for side, values in sides.items()} for role, sides in caps.items()}


def value(caps, name, corner="typ"):
    return np.mean([picofarads(cap, corner) for cap in caps[name].values()])


def coefficients(caps):
    cs1, cr1, cg, cs2, cr2, cu, c1, c2 = (value(caps, name) for name in
                                          ("cs1", "cr1", "cg", "cs2", "cr2", "cu", "c1", "c2"))
    return cs1 / cr1, cs2 / cr2, c1 / cu, c2 / cu, cg / cs1


def capacitor_zeros(caps):
    """Band-pass NTF zeros in Hz computed from the capacitor ratios, and their radius."""
    zeros = to_bandpass(realized_ntf(*coefficients(caps))[0])
    upper = zeros[np.angle(zeros) > 0]
    return np.sort(np.angle(upper)) / (2 * np.pi) * FS, abs(upper).max()


def feedback_factors(caps, corner="typ"):
    cr1, cs1, cg, cr2, cs2 = (value(caps, name, corner) for name in ("cr1", "cs1", "cg", "cr2", "cs2"))
    return cr1 / (cr1 + cs1 + cg + CP1), cr2 / (cr2 + cs2 + CP2)


def leaks(caps, gain_db):
    """Fraction of a stored value lost per pair use for an OTA gain A, (1/beta - 1)/A."""
    gain = 10 ** (gain_db / 20)
    return tuple((1 / beta - 1) / gain for beta in feedback_factors(caps))


def peak_sqnr(caps, samples, leak=(0.0, 0.0)):
    sqnr, peak1, peak2 = sweep(coefficients(caps), samples, DBFS, leak)
    top, best = worst(dict(enumerate(sqnr)))
    return best, DBFS[top], peak1[:top + 1].max() * FULL_SCALE, peak2[:top + 1].max() * FULL_SCALE


def ktc_corners(caps, corners):
    """Sampling kT/C in uVrms at every corner, from the worse side of Cs1."""
    noise = {}
    for corner in corners:
        sides = {side: sampling_ktc(picofarads(cap, corner.get("cap", "typ")) * 1e-12, corner["temp"] + 273.15)
                 for side, cap in caps["cs1"].items()}
        noise[corner["name"]] = 1e6 * np.sqrt(worst(sides)[1])
    return noise


def without_cg(caps):
    return {**caps, "cg": {side: Cap(0, 0) for side in caps["cg"]}}


def limit(spec, name):
    row = spec[name]
    bound = f"max {row['max']}" if "max" in row else f"min {row['min']}"
    stretch = spec.get(f"{name}_stretch", {})
    extra = f", stretch {stretch.get('max', stretch.get('min'))}" if stretch else ""
    return f"{name}: {bound} {row['unit']}{extra}"


def show(label, text, against=""):
    print(f"  {label:<40}{text:<28}{against}".rstrip())


def main():
    parser = argparse.ArgumentParser(description="Loop and noise budget of the band-pass modulator.")
    parser.add_argument("--netlist", action="append", default=[],
                        help="SPICE netlist whose cap_cmim instances replace the designed values (repeatable)")
    parser.add_argument("--ota-noise", help="OTA output PSD of the .noise run with the p2 switches held (Hz, V^2/Hz), folded here")
    parser.add_argument("--beta-gbw", type=float, default=2.1e6, help="beta times GBW in Hz")
    parser.add_argument("--limits", default=ROOT / "signoff" / "modulator.limits.toml")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args()

    try:
        with open(args.limits, "rb") as handle:
            limits = tomllib.load(handle)
        spec = {row["name"]: row for row in limits["spec"]}
        found = capacitors_from_netlists(args.netlist)
        if args.netlist and not found:
            raise ValueError("no capacitor named as in the resonators or the summer found in the netlists")
        ota_psd = read_psd(args.ota_noise) if args.ota_noise else None
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"budget: {error}")

    d = design(args.samples)
    caps = {**d["caps"], **found}

    print("NTF, low-pass prototype at OSR 50")
    show("zeros", f"{d['zeros'][0].real:.6f} +- {abs(d['zeros'][0].imag):.6f}j")
    show("poles", f"{d['poles'][0].real:.6f} +- {abs(d['poles'][0].imag):.6f}j")
    show("out-of-band gain", f"{out_of_band_gain(d['zeros'], d['poles']):.4f}", f"< {GAIN_LIMIT}")
    bandpass = to_bandpass(d["zeros"])
    offsets = np.sort(np.angle(bandpass[np.angle(bandpass) > 0])) / (2 * np.pi) * FS
    show("band-pass zeros (Hz)", " ".join(f"{f:.2f}" for f in offsets))
    poles = to_bandpass(d["poles"])
    show("band-pass poles", " ".join(f"{abs(p):.4f}/{np.degrees(np.angle(p)):.2f}deg"
                                     for p in poles if np.angle(p) > 0))

    print("Coefficients")
    show("a1, a2, g", f"{d['a1']:.5f} {d['a2']:.5f} {d['g']:.6f}")
    show(f"k1 for {SWING} V swing (ideal run)", f"{d['k1_target']:.4f} -> {d['k1']:.4f}")
    show(f"k2 for {SWING} V swing (ideal run)", f"{d['k2_target']:.4f} -> {d['k2']:.4f}")
    show("b1, b2, g'", f"{d['b1']:.4f} {d['b2']:.4f} {d['gp']:.6f}")

    print("Capacitors in fF at typ (target, cap_cmim layout, value used)")
    for name, target in d["targets"].items():
        w, l, m = d["layout"][name]
        layout = f"{m} x {w:g} x {l:g} um" if m > 1 else f"{w:g} x {l:g} um"
        source = "from netlist" if name in found else ""
        print(f"  {name:<6}{target * 1e3:9.2f}   {layout:<22}{value(caps, name) * 1e3:9.2f}  {source}".rstrip())
    frequencies, radius = capacitor_zeros(caps)
    show("zeros from capacitor ratios (Hz)", " ".join(f"{f:.2f}" for f in frequencies))
    show("zero radius from capacitor ratios", f"{radius:.6f}")
    zeros, poles = realized_ntf(*coefficients(caps))
    show("realized out-of-band gain", f"{out_of_band_gain(zeros, poles):.4f}", f"< {GAIN_LIMIT}")
    show("zeros without Cg (Hz)", " ".join(f"{f:.2f}" for f in capacitor_zeros(without_cg(caps))[0]))

    print(f"SQNR of the realized loop, {args.samples} samples, Hann, {CARRIER / 1e3:g} kHz +- 2 kHz")
    sqnr, dbfs, swing1, swing2 = peak_sqnr(caps, args.samples)
    show("peak SQNR with Cg", f"{sqnr:.2f} dB at {dbfs:g} dBFS", limit(spec, "model_sndr"))
    plain, plain_dbfs, _, _ = peak_sqnr(without_cg(caps), args.samples)
    show("peak SQNR without Cg", f"{plain:.2f} dB at {plain_dbfs:g} dBFS")
    show("resonator swings up to the peak", f"{swing1:.3f} V, {swing2:.3f} V", f"target {SWING} V")

    print("Input noise, in band")
    ktc = ktc_corners(caps, limits["corner"])
    for label, noise in ktc.items():
        show(f"kT/C sampling, {label}", f"{noise:.2f} uVrms")
    label, ktc_worst = worst(ktc)
    corner = next(c for c in limits["corner"] if c["name"] == label)
    temperature = corner["temp"] + 273.15
    beta1, _ = feedback_factors(caps)
    cs1 = value(caps, "cs1", corner.get("cap", "typ")) * 1e-12
    if ota_psd is None:
        power = 2 * GAMMA * (1 + LOAD_FACTOR) * BOLTZMANN * temperature * beta1 / (CC1 * OSR)
        ota = np.sqrt(power * (1 + CP1 * 1e-12 / cs1) ** 2) * 1e6
        kind = "analytic estimate"
    else:
        ota = np.sqrt(inband_power(ota_psd[0], refer_to_input(ota_psd[1], beta1, CP1 * 1e-12, cs1))) * 1e6
        kind = "folded .noise estimate"
    show(f"OTA1, {corner['name']} ({kind})", f"{ota:.2f} uVrms")
    show(f"total, {corner['name']}", f"{np.hypot(ktc_worst, ota):.2f} uVrms", limit(spec, "input_noise"))
    show("beta1 in p2 (Cp1 estimate)", f"{beta1:.3f}")

    print("Finite OTA gain")
    resolution = abs(sqnr - peak_sqnr(caps, args.samples, (1e-9, 1e-9))[0])
    ideal = inband_ntf_power(*coefficients(caps))
    for gain_db in OTA_GAINS_DB:
        leak = leaks(caps, gain_db)
        change = 1 - np.sqrt(1 - leak[0])
        show(f"pole radius change, A = {gain_db} dB", f"{change:.2e} = {change * 10 ** (gain_db / 20):.3f}/A",
             limit(spec, "ota1_gain"))
        loss = 10 * np.log10(inband_ntf_power(*coefficients(caps), *leak) / ideal)
        show("  in-band noise change, linear model", f"{loss:+.4f} dB")
        leaky = peak_sqnr(caps, args.samples, leak)[0]
        show("  peak SQNR loss, leaky loop run", f"{sqnr - leaky:+.2f} dB (resolution {resolution:.2f} dB)")

    print("Settling, single pole without slewing")
    error = np.exp(-2 * np.pi * args.beta_gbw * STEP_TIME)
    show(f"error of {STEP * 1e3:g} mV step after {STEP_TIME * 1e6:g} us",
         f"{error:.2e} ({error * STEP * 1e6:.1f} uV)")
    show("time to 0.1%", f"{np.log(1000) / (2 * np.pi * args.beta_gbw) * 1e9:.0f} ns",
         limit(spec, "resonator1_settling"))


if __name__ == "__main__":
    main()
