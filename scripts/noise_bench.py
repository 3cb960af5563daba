#!/usr/bin/env python3
"""In-band input noise of the first resonator, an estimate from .noise with the p2 switches held."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from budget import CP1, capacitors_from_netlists, feedback_factors, picofarads, value
from noisefold import (device_densities, inband_power, read_raw, refer_from_branch, refer_to_input,
                       referred_contributors, sampling_ktc)

ROOT = Path(__file__).resolve().parents[1]
CONTRIBUTORS = 12
BLOCKS = ["gates", "pair_switches", "resonator1", "resonator2", "summer", "bias_split"]

# Nets of the first sampling branch in the held integrating phase, with the
# DAC gate nets. A source on any of them reaches y1 with the signal gain
# Cs1/Cr1, so it is referred through Cr1/Cs1 and not through beta (1 + Cp/Cs1).
BRANCH_BENCH = {"inp", "inn", "inp_src", "inn_src", "vrefp", "vrefn", "vrp_src", "vrn_src"}
BRANCH_RESONATOR1 = re.compile(r"xres1\.(tp|tn|bp|bn|gp|gn|na|nb|aa|ab|xbs[pn][._]\w+)$")
BRANCH_PLATES = {f"xres1.{net}" for net in ("tp", "tn", "bp", "bn", "gp", "gn")}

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
* .noise solves its point again, so the nodesets take this one first
.include "{folder}/held_point.spice"
reset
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


def bench_file(name, resonator1_instances):
    """A file of benches/, with the names inside an extracted resonator1 made flat as the extraction names them."""
    return flatten((ROOT / "benches" / name).read_text(), resonator1_instances)


def held_phase(resonator1_instances):
    return bench_file("held_phase.spice", resonator1_instances)


def statements(text):
    """Netlist lines with continuations joined and comments dropped, as lower-case word lists."""
    joined = []
    for line in text.lower().splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [line.split() for line in joined]


def element_nets(words):
    """Terminal nets of one element line, or None for a control line."""
    kind = words[0][0]
    if kind == "x":
        nodes = [word for word in words[1:] if "=" not in word and not word.startswith("{")]
        return nodes[:-1], nodes[-1]
    if kind == "m":
        return words[1:5], words[5]
    if kind in "rclvidgefb":
        return words[1:3], None
    return None


def read_scopes(texts):
    """The top-level elements and every subcircuit as {name: (ports, {element: (nets, cell)})}."""
    scopes, top, current = {}, {}, None
    for text in texts:
        for words in statements(text):
            if words[0] == ".subckt":
                current = scopes[words[1]] = ([word for word in words[2:] if "=" not in word], {})
            elif words[0] == ".ends":
                current = None
            elif not words[0].startswith("."):
                nets = element_nets(words)
                if nets is not None:
                    (current[1] if current is not None else top)[words[0]] = nets
    return top, scopes


def device_nets(device, top, scopes):
    """The bench-level nets that the noise source named by ngspice touches.

    A name such as n.xres1.x154.nsg13_lv_nmos is walked down through the
    project's subcircuits, and the first instance of a PDK cell gives the nets.
    """
    path = device.split(".")[1:] if "." in device else [device]
    elements, mapping, prefix = top, {}, ""
    for depth, name in enumerate(path):
        if name not in elements:
            raise KeyError(f"{device}: no element {name} below {prefix or 'the bench'}")
        nets, cell = elements[name]
        resolved = [mapping.get(net, net if net == "0" else prefix + net) for net in nets]
        if cell not in scopes or depth == len(path) - 1:
            return set(resolved)
        ports, elements = scopes[cell]
        mapping, prefix = dict(zip(ports, resolved)), prefix + name + "."
    raise KeyError(f"{device}: the path ends inside a subcircuit")


def on_branch(nets):
    return any(net in BRANCH_BENCH or BRANCH_RESONATOR1.match(net) for net in nets)


def branch_devices(devices, texts):
    """Devices whose noise enters on the first sampling branch, from the nets that each one touches."""
    top, scopes = read_scopes(texts)
    return {device for device in devices if on_branch(device_nets(device, top, scopes))}


def missing_plates(devices, texts):
    """Plate nets of Cs1 and Cg that no noise source touches, which means the netlist names them otherwise."""
    top, scopes = read_scopes(texts)
    touched = set().union(*(device_nets(device, top, scopes) for device in devices))
    return sorted(BRANCH_PLATES - touched)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    resonator1_instances = instances_of(os.environ["SIGNOFF_NETLIST"], "resonator1")
    blocks = "\n".join(f'.include "{ROOT}/blocks/{name}.spice"' for name in BLOCKS
                       if not (name == "resonator1" and resonator1_instances is not None))
    for name in ("held_phase.spice", "held_point.spice"):
        (folder / name).write_text(bench_file(name, resonator1_instances))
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
    cs1, cr1 = (value(caps, name, corner) * 1e-12 for name in ("cs1", "cr1"))

    def refer(psd):
        return refer_to_input(psd, beta, CP1 * 1e-12, cs1)

    def refer_branch(psd):
        return refer_from_branch(psd, cr1, cs1)

    # classify every source by the nets it touches
    names, values = read_raw(folder / "noise.raw")
    freq = values[:, names.index("frequency")]
    densities = device_densities(names, values)
    texts = [(folder / "held_phase.spice").read_text(), Path(os.environ["SIGNOFF_NETLIST"]).read_text()]
    texts += [(ROOT / f"blocks/{name}.spice").read_text() for name in BLOCKS
              if not (name == "resonator1" and resonator1_instances is not None)]
    try:
        branch = branch_devices(densities, texts)
        missing = missing_plates(densities, texts)
    except KeyError as error:
        sys.exit(f"noise_bench: cannot place a noise source ({error})")
    if missing:
        sys.exit(f"noise_bench: no noise source touches {', '.join(missing)}, so the branch cannot be told apart")

    # the devices must account for the whole output spectrum
    spectrum = inband_power(data[:, 0], data[:, 1])
    listed = inband_power(freq, sum(density ** 2 for density in densities.values()))
    if abs(listed / spectrum - 1) > 0.01:
        sys.exit(f"noise_bench: the devices give {listed:.4g} V^2 in band against {spectrum:.4g} V^2 in the spectrum")

    ranked = referred_contributors(freq, densities, branch, refer, refer_branch)
    flicker = dict(referred_contributors(freq, device_densities(names, values, generator="_flicker"), branch,
                                         refer, refer_branch))
    ota = sum(power for _, power in ranked)
    ktc = sampling_ktc(min(picofarads(cap, corner) for cap in caps["cs1"].values()) * 1e-12,
                       float(os.environ["SIGNOFF_TEMP"]) + 273.15)
    for line in done.stdout.splitlines():
        if line.startswith("op_"):
            print(line)
    print("the figures below are an estimate: .noise of the held integrating phase, folded, plus kT/C")
    print(f"ota_noise_uvrms = {np.sqrt(ota) * 1e6:.3f}")
    print(f"ktc_noise_uvrms = {np.sqrt(ktc) * 1e6:.3f}")
    print(f"input_noise_uvrms = {np.sqrt(ota + ktc) * 1e6:.3f}")

    print(f"largest in-band contributors, input-referred, {os.environ.get('SIGNOFF_CORNER', '')}")
    print(f"  {'device':<48}{'uVrms':>8}{'share':>8}{'flicker':>9}  entry")
    for device, power in ranked[:CONTRIBUTORS]:
        entry = "branch" if device in branch else "summing"
        print(f"  {device:<48}{np.sqrt(power) * 1e6:8.3f}{100 * power / ota:7.1f}%"
              f"{100 * flicker.get(device, 0) / power:8.1f}%  {entry}")
    branch_power = sum(power for device, power in ranked if device in branch)
    print(f"branch_noise_uvrms = {np.sqrt(branch_power) * 1e6:.3f}")
    print(f"branch_devices = {len(branch)}")
    print(f"contributor_sum_uvrms = {np.sqrt(ota) * 1e6:.3f}")


if __name__ == "__main__":
    main()
