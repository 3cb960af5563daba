#!/usr/bin/env python3
"""In-band input noise of the first resonator, an estimate from .noise with the p2 switches held."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from budget import CP1, capacitors_from_netlists, feedback_factors, picofarads, value
from noisefold import contributors, device_densities, inband_power, read_raw, refer_to_input, sampling_ktc

ROOT = Path(__file__).resolve().parents[1]
CONTRIBUTORS = 12
BLOCKS = ["gates", "pair_switches", "resonator1", "resonator2", "summer", "bias_split"]

DECK = """resonator1 noise with the integrating-phase switches held
.include "{header}"
.include "{netlist}"
* .noise needs the sparse solver, because KLU breaks it
.option sparse
{blocks}
.param held=2
vvdd vdd 0 {{vdd}}
.include "{folder}/held_phase.spice"
.control
op
let op_sum_cm_mv = 500*(v(xres1.sp) + v(xres1.sn))
let op_out_cm_mv = 500*(v(y1p) + v(y1n))
let op_out_dm_mv = 1000*(v(y1p) - v(y1n))
echo "op_sum_cm_mv = $&op_sum_cm_mv"
echo "op_out_cm_mv = $&op_out_cm_mv"
echo "op_out_dm_mv = $&op_out_dm_mv"
alter @vrp[acmag] = 1
noise v(y1p,y1n) vrp dec 20 100 50meg 1
setplot noise1
let psd = onoise_spectrum * onoise_spectrum
wrdata {folder}/onoise.txt psd
set filetype=ascii
write {folder}/noise.raw
.endc
.end
"""


def instances_of(netlist, name):
    """Instance names inside subcircuit name, or None where the netlist does not define it (ngspice reports a missing file)."""
    inside, found = False, None
    if not Path(netlist).is_file():
        return None
    for line in Path(netlist).read_text().splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            inside, found = True, set()
        elif inside and words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].startswith("x"):
            found.add(words[0])
    return found


def flatten(text, resonator1_instances):
    """Names below xres1 as the extraction spells them, where the netlist flattens that instance."""
    if resonator1_instances is None:
        return text

    def flat(match):
        if match.group(1).lower() in resonator1_instances:
            return match.group(0)
        return f"xres1.{match.group(1)}_{match.group(2)}"

    return re.sub(r"xres1\.(x\w+)\.(\w+)", flat, text)


def held_phase(resonator1_instances):
    """The held-phase lines, with the names inside an extracted resonator1 made flat as the extraction names them."""
    return flatten((ROOT / "benches/held_phase.spice").read_text(), resonator1_instances)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    resonator1_instances = instances_of(os.environ["SIGNOFF_NETLIST"], "resonator1")
    blocks = "\n".join(f'.include "{ROOT}/blocks/{name}.spice"' for name in BLOCKS
                       if not (name == "resonator1" and resonator1_instances is not None))
    (folder / "held_phase.spice").write_text(held_phase(resonator1_instances))
    deck = folder / "noise.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                blocks=blocks, root=ROOT, folder=folder))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    (folder / "noise.log").write_text(done.stdout + done.stderr)
    psd_file = folder / "onoise.txt"
    if done.returncode != 0 or not psd_file.exists():
        sys.exit(f"noise_bench: ngspice failed, see {folder / 'noise.log'}")

    # a transient or failed stepping point depends on the solver, so it voids the run
    for line in done.stdout.splitlines() + done.stderr.splitlines():
        if "transient op" in line.lower() or "stepping failed" in line.lower():
            sys.exit(f"noise_bench: no plain operating point ({line.strip()}), see {folder / 'noise.log'}")

    data = np.loadtxt(psd_file, ndmin=2)
    if data.shape[1] != 2 or not np.all(np.isfinite(data)):
        sys.exit(f"noise_bench: {psd_file} is not two finite columns")

    corner = os.environ.get("SIGNOFF_CAP", "typ")
    caps = capacitors_from_netlists([ROOT / "blocks/resonator1.spice", ROOT / "blocks/resonator2.spice",
                                     ROOT / "blocks/summer.spice"])
    beta, _ = feedback_factors(caps, corner)
    cs1 = value(caps, "cs1", corner) * 1e-12

    def refer(psd):
        return refer_to_input(psd, beta, CP1 * 1e-12, cs1)

    ota = inband_power(data[:, 0], refer(data[:, 1]))
    ktc = sampling_ktc(min(picofarads(cap, corner) for cap in caps["cs1"].values()) * 1e-12,
                       float(os.environ["SIGNOFF_TEMP"]) + 273.15)
    for line in done.stdout.splitlines():
        if line.startswith("op_"):
            print(line)
    print("the figures below are an estimate: .noise of the held integrating phase, folded, plus kT/C")
    print(f"ota_noise_uvrms = {np.sqrt(ota) * 1e6:.3f}")
    print(f"ktc_noise_uvrms = {np.sqrt(ktc) * 1e6:.3f}")
    print(f"input_noise_uvrms = {np.sqrt(ota + ktc) * 1e6:.3f}")

    names, values = read_raw(folder / "noise.raw")
    freq = values[:, names.index("frequency")]
    ranked = contributors(freq, device_densities(names, values), refer)
    flicker = dict(contributors(freq, device_densities(names, values, generator="_flicker"), refer))
    print(f"largest in-band contributors, input-referred, {os.environ.get('SIGNOFF_CORNER', '')}")
    print(f"  {'device':<48}{'uVrms':>8}{'share':>8}{'flicker':>9}")
    for device, power in ranked[:CONTRIBUTORS]:
        print(f"  {device:<48}{np.sqrt(power) * 1e6:8.3f}{100 * power / ota:7.1f}%{100 * flicker.get(device, 0) / power:8.1f}%")

    # the listing must account for the whole folded spectrum
    print(f"contributor_sum_uvrms = {np.sqrt(sum(power for _, power in ranked)) * 1e6:.3f}")


if __name__ == "__main__":
    main()
