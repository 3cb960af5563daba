#!/usr/bin/env python3
import argparse
import math
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from budget import picofarads, read_netlist, spice_number
from noise_bench import flatten, instances_of

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
SEEDS = range(1, 6)
FS = 400e3
STATES = ["as", "bs", "ax", "bx"]
PAIR_PLATES = ["ap1", "ab1", "ap2", "ab2", "bp1", "bb1", "bp2", "bb2"]
CS1_PLATES = ["tp", "tn", "bp", "bn"]
COUPLING_FLOOR = 1e-15

# The first return of each packet is left out of the pair losses, because it
# still drifts with the start-up (by 0.1 % of the value at tt).
FIRST_PACKET = 3
PAIR_PERIODS = 11
SMALLEST_PACKET = 0.05

# An OTA is taken to leave its linear range where its incremental gain has
# fallen to a tenth of the gain at zero output.
SWING_GAIN_FRACTION = 0.1

# Device capacitance on a node is estimated as 2/3 Cox W L for a gate in
# saturation (2.24 nm of oxide) and 1 fF/um2 for a drain or source junction.
GATE_DENSITY = 2 / 3 * 3.9 * 8.854e-12 / 2.24e-9
JUNCTION_DENSITY = 1e-3

# Comparator noise is an estimate, not a simulation. While the StrongARM
# integrates, its input pair's channel noise collects on dp and dn until they
# have fallen by about a threshold, which refers 2 k T gamma Vov / (C dV) to
# the input. C is read from the netlist (gates and junctions, no overlap, so
# the estimate errs high), with an effective Vov of 0.1 V and dV of 0.4 V.
NOISE_GAMMA = 1.0
NOISE_VOV = 0.1
NOISE_SWING = 0.4

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")

# ngspice goes on, or exits 0, after each of these
FAILURES = [re.compile(pattern, re.IGNORECASE) for pattern in (
    r"timestep too small", r"transient op", r"failed!", r"^\s*error\b", r"no convergence", r"aborted")]

NAMES = ["vdd", "vcm", "vrefp", "vrefn", "temperature", "cs1_p", "cs1_n", "cr1_a_p", "cr1_a_n", "cr1_b_p",
         "cr1_b_n", "cp1", "cg_p", "cg_n", "cg_p_side", "cg_n_side", "cs2", "cr2", "cp2", "cu", "c1", "c2",
         "ota1_gain", "ota2_gain", "ota1_swing", "ota2_swing", "tau1_transfer", "tau1_reconnect",
         "tau2_transfer", "tau2_reconnect", "t_transfer", "t_reconnect", "loss1_as", "loss1_bs", "loss1_ax",
         "loss1_bx", "loss2_as", "loss2_bs", "loss2_ax", "loss2_bx", "comparator_offset", "comparator_noise"]


class SimulationError(ValueError):
    pass


def corner_settings():
    try:
        settings = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in
                    ("header", "netlist", "corner", "vdd", "temp", "vcm", "vrefp", "vrefn")}
        for name in ("vdd", "temp", "vcm", "vrefp", "vrefn"):
            settings[name] = float(settings[name])
    except KeyError as error:
        raise SimulationError(f"{error.args[0]} is not set, so this is not a signoff command bench")
    except ValueError as error:
        raise SimulationError(f"a corner setting is not a number ({error})")
    settings["cap"] = os.environ.get("SIGNOFF_CAP", "typ")
    for name in ("header", "netlist"):
        if not Path(settings[name]).is_file():
            raise SimulationError(f"cannot read {settings[name]}")
    settings["resonator1"] = instances_of(settings["netlist"], "resonator1")
    return settings


def compose(bench, folder, settings, name, header=None, params=None):
    """The bench's text behind the corner's header and netlist, written to folder/name.sp.

    The netlist's own resonator1 replaces the schematic block where it has
    one, and params replaces the bench's .param lines by name.
    """
    lines = Path(bench).read_text().splitlines()
    deck = [lines[0], f'.include "{header or settings["header"]}"', f'.include "{settings["netlist"]}"']
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".include"]:
            path = words[1].strip('"')
            if path == "blocks/resonator1.spice" and settings["resonator1"] is not None:
                continue
            if path.startswith("benches/"):
                copy = folder / Path(path).name
                copy.write_text(flatten((ROOT / path).read_text(), settings["resonator1"]))
                line = f'.include "{copy}"'
            else:
                line = f'.include "{ROOT / path}"'
        elif words[:1] == [".param"] and params:
            key = words[1].split("=")[0]
            if key in params:
                line = f".param {key}={params[key]}"
        deck.append(line)
    path = folder / f"{name}.sp"
    path.write_text(flatten("\n".join(deck) + "\n", settings["resonator1"]))
    return path


def simulate(deck):
    """One ngspice run in the deck's folder: its log, printed figures, failures and CPU seconds."""
    # line buffering keeps the notes on standard error beside the output they follow
    with open(deck.with_suffix(".log"), "w") as log_file:
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck.name], stdout=log_file,
                                   stderr=subprocess.STDOUT, cwd=deck.parent)
        _, status, usage = os.wait4(process.pid, 0)
    return read_run(deck, os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime)


def read_run(deck, returncode=0, cpu_s=0.0):
    log = deck.with_suffix(".log").read_text(errors="replace")
    failures = [line.strip() for line in log.splitlines() if any(pattern.search(line) for pattern in FAILURES)]
    if returncode != 0:
        failures.append(f"ngspice exited with {returncode}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return {"deck": deck, "log": log, "figures": figures, "failures": failures, "cpu_s": cpu_s}


def figure(run, name):
    if name not in run["figures"]:
        raise SimulationError(f"{run['deck'].name} printed no {name}")
    return run["figures"][name]


def read_waveforms(path, names, scale="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name, with the scale."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise SimulationError(f"{path} is empty")
    header = [word.lower() for word in lines[0].split()]
    wanted = [scale] + [name.lower() for name in names]
    if header != wanted:
        raise SimulationError(f"{path}: columns {' '.join(header)}, expected {' '.join(wanted)}")
    try:
        data = np.array(" ".join(lines[1:]).split(), dtype=float)
    except ValueError:
        raise SimulationError(f"{path}: a value is not a number")
    if data.size == 0 or data.size % len(wanted):
        raise SimulationError(f"{path}: {data.size} values do not fill rows of {len(wanted)}")
    data = data.reshape(-1, len(wanted))
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: NaN or infinite value")
    if scale == "time" and np.any(np.diff(data[:, 0]) < 0):
        raise SimulationError(f"{path}: time runs backwards")
    return {name: data[:, column] for column, name in enumerate([scale] + list(names))}


def crossings(time, values, level, falling):
    """Instants at which values cross level in one direction, by linear interpolation."""
    above = values > level
    edges = np.flatnonzero(above[:-1] & ~above[1:]) if falling else np.flatnonzero(~above[:-1] & above[1:])
    fraction = (level - values[edges]) / (values[edges + 1] - values[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def period_edges(time, p1e_gate, p2e_gate, selects, level, start):
    """Falls of p1e and p2e and the pair state of each period from start on, and the count of periods filled in.

    Period n is the one whose p1e falls at about (n + 0.5) / fs after start,
    and its p2e at about (n + 1) / fs. At power-up the boosted gates can stay
    low for a period or two, so a fall missing before the first period that
    has both takes the median place of that fall in the other periods. The
    state is the index in STATES of the one select that is high midway between
    the two falls, or -1 where none or more than one is.
    """
    falls = {}
    for name, gate, place in (("p1e", p1e_gate, 0.5), ("p2e", p2e_gate, 1.0)):
        found = crossings(time, gate, level, falling=True)
        position = (found - start) * FS - place
        index = np.rint(position).astype(int)
        if len(found) == 0 or np.any(abs(position - index) > 0.1) or np.any(np.diff(index) != 1) or index[0] < 0:
            raise SimulationError(f"the falls of {name} are not one each a period from the first clock rise")
        falls[name] = dict(zip(index, found))

    count = max(falls["p2e"]) + 1
    complete = [n for n in range(count) if n in falls["p1e"] and n in falls["p2e"]]
    if not complete or complete != list(range(complete[0], count)):
        raise SimulationError("a period after the first has no fall of p1e or of p2e")
    edges = []
    for name in ("p1e", "p2e"):
        median = np.median([(falls[name][n] - start) * FS - n for n in complete])
        edges.append(np.array([falls[name].get(n, start + (n + median) / FS) for n in range(count)]))
    p1e, p2e = edges

    middle = (p1e + p2e) / 2
    high = np.array([np.interp(middle, time, select) > level for select in selects])
    states = np.where(high.sum(axis=0) == 1, high.argmax(axis=0), -1)
    return p1e, p2e, states, complete[0]


def two_pole_tau(crossover_hz, margin_deg):
    """Settling time constant of the closed loop whose loop gain has this crossover and margin."""
    if not 0 < margin_deg < 90 or crossover_hz <= 0:
        raise SimulationError(f"a margin of {margin_deg:.1f} deg at {crossover_hz:.3g} Hz has no two-pole fit")
    # L(s) = wu / (s (1 + s/p)): the margin sets p, unity gain at the crossover
    # sets wu, and tau is the slower closed-loop pole, or the envelope 2/p of a
    # complex pair.
    crossover = 2 * math.pi * crossover_hz
    pole = crossover * math.tan(math.radians(margin_deg))
    unity = crossover * math.hypot(1, crossover / pole)
    if pole >= 4 * unity:
        return 2 / (pole - math.sqrt(pole * pole - 4 * pole * unity))
    return 2 / pole


def swing(sweeps):
    """Smallest output of the sweeps from zero at which the gain falls below SWING_GAIN_FRACTION of its start.

    Each sweep is a pair of arrays: the differential output and the input it needed.
    """
    found = []
    for output, needed in sweeps:
        if len(output) < 3:
            raise SimulationError("an ota sweep has fewer than 3 points")
        with np.errstate(divide="ignore", invalid="ignore"):
            gain = np.gradient(output, needed)
        low = np.flatnonzero(gain < SWING_GAIN_FRACTION * gain[0])
        if not np.all(np.isfinite(gain)) or gain[0] <= 0 or len(low) == 0:
            raise SimulationError("an ota sweep never left the linear range")
        found.append(abs(output[low[0]]))
    return min(found)


def event_time(starts, ends):
    """Shortest time from an end back to the latest start before it."""
    times = [end - starts[starts < end].max() for end in ends if np.any(starts < end)]
    if not times or min(times) <= 0 or max(times) > 1 / FS / 2:
        raise SimulationError("an event does not start within half a period before its sampling instant")
    return min(times)


def pair_losses(values, states, first):
    """Loss of each pair state from a ring of one packet in each pair, stored in periods first and first + 1.

    A pair used in period n returns in period n + 2, inverted, so the loss of
    the state in n + 2 is 1 + w(n + 2) / w(n). The first returns are left out.
    """
    losses = {state: [] for state in STATES}
    for n in range(first + 2, len(values) - 2):
        if states[n] < 0 or states[n + 2] < 0 or states[n] % 2 != states[n + 2] % 2 or states[n] == states[n + 2]:
            raise SimulationError(f"periods {n} and {n + 2} do not use one pair in both wirings")
        if abs(values[n]) < SMALLEST_PACKET or values[n + 2] * values[n] >= 0:
            raise SimulationError(f"the value stored in period {n} did not return inverted in period {n + 2}")
        losses[STATES[states[n + 2]]].append(1 + values[n + 2] / values[n])
    missing = [state for state, found in losses.items() if not found]
    if missing:
        raise SimulationError(f"the pair run never used state {', '.join(missing)} after its packets")
    return {state: float(np.mean(found)) for state, found in losses.items()}


def pair_offsets(values, states, first):
    """The same ring read as a step added at each use, w(n + 2) + w(n), in V for each state.

    A step that keeps its sign whatever the stored value is a charge added at
    each use, not a loss, and shows as losses of opposite sign in the states
    that hold values of opposite sign.
    """
    offsets = {state: [] for state in STATES}
    for n in range(first + 2, len(values) - 2):
        offsets[STATES[states[n + 2]]].append(values[n + 2] + values[n])
    return {state: float(np.mean(found)) for state, found in offsets.items() if found}


def subcircuits(paths):
    """Element lines of every subcircuit in the files, by name, continuation lines joined."""
    found, name = {}, None
    for path in paths:
        lines = []
        for line in Path(path).read_text().splitlines():
            line = re.split(r"[;$]", line)[0].strip().lower()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        for line in lines:
            words = line.split()
            if words[0] == ".subckt":
                name = words[1]
                found[name] = {"ports": [word for word in words[2:] if "=" not in word], "elements": []}
            elif words[0] == ".ends":
                name = None
            elif name:
                found[name]["elements"].append(words)
    return found


def node_capacitance(circuits, name, node):
    """Wiring capacitors on a node of a subcircuit, with the gates and junctions of its devices, in F."""
    total = 0.0
    for words in circuits[name]["elements"]:
        if words[0].startswith("c") and len(words) >= 4 and node in words[1:3] and words[1] != words[2]:
            total += spice_number(words[3])
        elif words[0].startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            model, nets = nets[-1], nets[:-1]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if model in ("sg13_lv_nmos", "sg13_lv_pmos") and len(nets) == 4:
                fingers = spice_number(params.get("m", "1"))
                if nets[1] == node:
                    total += fingers * GATE_DENSITY * spice_number(params["w"]) * spice_number(params["l"])
                for net, area in ((nets[0], "ad"), (nets[2], "as")):
                    if net == node and area in params:
                        total += fingers * JUNCTION_DENSITY * spice_number(params[area])
            elif model in circuits and node in nets:
                ports = circuits[model]["ports"]
                for port, net in zip(ports, nets):
                    if net == node:
                        total += node_capacitance(circuits, model, port)
    return total


def netlist_paths(settings):
    own = [] if settings["resonator1"] is not None else [ROOT / "blocks/resonator1.spice"]
    return [Path(settings["netlist"])] + own + [ROOT / "blocks/resonator2.spice", ROOT / "blocks/summer.spice",
                                               ROOT / "blocks/pair_switches.spice"]


def capacitors(settings):
    """Capacitor parameters, in F at this corner, from the netlist and the blocks it does not define."""
    groups = {}
    for path in netlist_paths(settings):
        groups.update(read_netlist(path))
    wanted = {"resonator1": ["cs", "cra", "crb", "cg"], "resonator2": ["cs", "cra", "crb"],
              "summer": ["cu", "c1", "c2"]}
    for group, names in wanted.items():
        for name in names:
            for side in "pn":
                if (name, side) not in groups.get(group, {}):
                    raise SimulationError(f"no {name}_{side} found in {group}")

    def farads(group, name, side):
        return picofarads(groups[group][name, side], settings["cap"]) * 1e-12

    def mean(group, names):
        return float(np.mean([farads(group, name, side) for name in names for side in "pn"]))

    values = {"cs1_p": farads("resonator1", "cs", "p"), "cs1_n": farads("resonator1", "cs", "n"),
              "cr1_a_p": farads("resonator1", "cra", "p"), "cr1_a_n": farads("resonator1", "cra", "n"),
              "cr1_b_p": farads("resonator1", "crb", "p"), "cr1_b_n": farads("resonator1", "crb", "n"),
              "cg_p": farads("resonator1", "cg", "p"), "cg_n": farads("resonator1", "cg", "n"),
              "cs2": mean("resonator2", ["cs"]), "cr2": mean("resonator2", ["cra", "crb"]),
              "cu": mean("summer", ["cu"]), "c1": mean("summer", ["c1"]), "c2": mean("summer", ["c2"])}

    circuits = subcircuits(netlist_paths(settings))
    for key, block in (("cp1", "resonator1"), ("cp2", "resonator2")):
        values[key] = float(np.mean([node_capacitance(circuits, block, node) for node in ("sp", "sn")]))
    return values


def resonator1_lines(settings):
    circuits = subcircuits(netlist_paths(settings)[:2])
    if "resonator1" not in circuits:
        raise SimulationError("no resonator1 found in the netlist")
    return circuits["resonator1"]["elements"]


def cg_sides(elements):
    """+1 where a Cg far plate is switched onto y2p in p1, -1 where onto y2n."""
    sides = {}
    for plate in ("gp", "gn"):
        found = set()
        for words in elements:
            nets = [word for word in words[1:] if "=" not in word]
            if words[0].startswith("x") and len(nets) == 5 and nets[1] == "g_p1" and plate in (nets[0], nets[2]):
                other = nets[2] if nets[0] == plate else nets[0]
                if other in ("y2p", "y2n"):
                    found.add(1 if other == "y2p" else -1)
        if len(found) != 1:
            raise SimulationError(f"{'no' if not found else 'more than one'} p1 switch joins {plate} to y2p or y2n")
        sides[f"cg_{plate[1]}_side"] = found.pop()
    return sides


def couplings(elements):
    """Extracted capacitances above COUPLING_FLOOR from y2p or y2n onto a pair or Cs1 plate, in F."""
    found = {}
    for words in elements:
        if not words[0].startswith("c") or len(words) < 4:
            continue
        for side, plate in ((words[1], words[2]), (words[2], words[1])):
            if side in ("y2p", "y2n") and plate in PAIR_PLATES + CS1_PLATES:
                key = f"coupling_{side}_{plate}"
                found[key] = found.get(key, 0.0) + spice_number(words[3])
    return {key: value for key, value in sorted(found.items()) if value > COUPLING_FLOOR}


def mismatch_header(header, seed):
    """The corner's header with the mismatch sections of the kit's libraries and a fixed seed."""
    text = re.sub(r"^(\.lib\s+\S+\s+)((?:mos|res|cap|hbt)_\w+?)(?:_mismatch)?\s*$", r"\1\2_mismatch",
                  header, flags=re.MULTILINE | re.IGNORECASE)
    if not re.search(r"_mismatch\s*$", text, flags=re.MULTILINE):
        raise SimulationError("the header names no library section that has a mismatch variant")
    if re.search(r"\bseed\s*=\s*\d+", text):
        return re.sub(r"\bseed\s*=\s*\d+", f"seed={seed}", text)
    return text + f"\n.option seed={seed}\n"


def comparator_noise(temperature, capacitance):
    if capacitance <= 0:
        raise SimulationError("the comparator's integration nodes have no capacitance in the netlist")
    kelvin = temperature + 273.15
    return math.sqrt(2 * BOLTZMANN * kelvin * NOISE_GAMMA * NOISE_VOV / (capacitance * NOISE_SWING))


def read_sweep(path):
    """The two ota sweeps of model_ota: each ota's differential output and the input it needed."""
    waves = read_waveforms(path, ["out1", "in1", "out2", "in2"], scale="v-sweep")
    return waves["out1"], waves["in1"], waves["out2"], waves["in2"]


def block_runs(folder, settings):
    """Decks of the block runs, longest first."""
    runs = [("model_pairs", compose(ROOT / "benches/model_pairs.sp", folder, settings, "model_pairs",
                                    params={"first": FIRST_PACKET, "periods": PAIR_PERIODS}))]
    header = Path(settings["header"]).read_text()
    for seed in SEEDS:
        seeded = folder / f"header_seed{seed}.spice"
        seeded.write_text(mismatch_header(header, seed))
        runs.append((f"comparator_seed{seed}", compose(ROOT / "benches/comparator_offset.sp", folder, settings,
                                                       f"comparator_seed{seed}", header=seeded)))
    runs.append(("model_loops", compose(ROOT / "benches/model_loops.sp", folder, settings, "model_loops")))
    runs.append(("model_ota", compose(ROOT / "benches/model_ota.sp", folder, settings, "model_ota")))
    return runs


def parameters_from_runs(runs, settings, folder):
    values = {"vdd": settings["vdd"], "vcm": settings["vcm"], "vrefp": settings["vrefp"],
              "vrefn": settings["vrefn"], "temperature": settings["temp"]}
    values.update(capacitors(settings))
    elements = resonator1_lines(settings)
    values.update(cg_sides(elements))

    ota = runs["model_ota"]
    for number in (1, 2):
        values[f"ota{number}_gain"] = 10 ** (figure(ota, f"ota{number}_gain_db") / 20)
    rising = read_sweep(folder / "ota_rising.txt")
    falling = read_sweep(folder / "ota_falling.txt")
    values["ota1_swing"] = swing([rising[:2], falling[:2]])
    values["ota2_swing"] = swing([rising[2:], falling[2:]])

    loops = runs["model_loops"]
    for number in (1, 2):
        for event, phase in (("transfer", "p2"), ("reconnect", "p1")):
            values[f"tau{number}_{event}"] = two_pole_tau(figure(loops, f"loop{number}_{phase}_crossover_hz"),
                                                          figure(loops, f"loop{number}_{phase}_margin_deg"))

    level = (settings["vcm"] + settings["vdd"]) / 2
    names = ["y1", "y2", "v(g_p1e)", "v(g_p2e)", "v(g_as)", "v(g_bs)", "v(g_ax)", "v(g_bx)", "v(clk)"]
    waves = read_waveforms(folder / "pairs.txt", names)
    start = crossings(waves["time"], waves["v(clk)"], settings["vdd"] / 2, falling=False)
    if len(start) == 0:
        raise SimulationError("the clock never rose in the pair run")
    p1e, p2e, states, _ = period_edges(waves["time"], waves["v(g_p1e)"], waves["v(g_p2e)"],
                                       [waves[f"v(g_{state})"] for state in STATES], level, start[0])
    if len(p2e) < FIRST_PACKET + 8:
        raise SimulationError(f"the pair run holds {len(p2e)} periods, {FIRST_PACKET + 8} are needed")
    for number in (1, 2):
        stored = np.interp(p2e, waves["time"], waves[f"y{number}"])
        for state, loss in pair_losses(stored, states, FIRST_PACKET).items():
            values[f"loss{number}_{state}"] = loss
        for state, offset in pair_offsets(stored, states, FIRST_PACKET).items():
            values[f"pair_step{number}_{state}"] = offset

    # each event runs from the edge that starts it to the fall that samples it
    p2e_rise = crossings(waves["time"], waves["v(g_p2e)"], level, falling=False)
    select_rise = np.sort(np.concatenate([crossings(waves["time"], waves[f"v(g_{state})"], level, falling=False)
                                          for state in STATES]))
    values["t_transfer"] = event_time(p2e_rise, p2e[FIRST_PACKET:])
    values["t_reconnect"] = event_time(select_rise, p1e[FIRST_PACKET:])

    offsets = []
    for seed in SEEDS:
        run = runs[f"comparator_seed{seed}"]
        if figure(run, "search_errors") != 0:
            raise SimulationError(f"the offset search of seed {seed} did not reproduce its thresholds")
        offsets.append(figure(run, "comparator_offset_mv") * 1e-3)
    values["comparator_offset"] = 3 * statistics.stdev(offsets)
    circuits = subcircuits(netlist_paths(settings))
    if "comparator" not in circuits:
        raise SimulationError("no comparator found in the netlist")
    integration = np.mean([node_capacitance(circuits, "comparator", node) for node in ("dp", "dn")])
    values["comparator_noise"] = comparator_noise(settings["temp"], integration)

    values.update(couplings(elements))
    return values


def write_parameters(path, values, corner):
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise SimulationError(f"no value for {', '.join(missing)}")
    lines = [f"# model parameters at {corner}, from the block runs and the netlist"]
    lines += [f"{name} {values[name]:.9g}" for name in NAMES]
    lines += [f"{name} {values[name]:.9g}" for name in values if name.startswith("coupling_")]
    path.write_text("\n".join(lines) + "\n")


def make_parameters(folder, jobs=2, out=None):
    """Block runs at the corner that signoff sets, in folder; writes and returns folder/parameters.txt."""
    out = out or sys.stdout
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    settings = corner_settings()
    decks = block_runs(folder, settings)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        done = dict(zip([name for name, _ in decks], pool.map(simulate, [deck for _, deck in decks])))

    failed = []
    for name, run in done.items():
        print(f"ngspice log of {run['deck'].name}, {run['cpu_s']:.1f} s of CPU", file=out)
        print(run["log"], file=out)
        for failure in run["failures"]:
            failed.append(f"{name}: {failure}")
    cpu = sum(run["cpu_s"] for run in done.values())
    print(f"parameters_cpu_s = {cpu:.1f}", file=out)
    if failed:
        raise SimulationError("failed block runs:\n  " + "\n  ".join(failed))

    values = parameters_from_runs(done, settings, folder)
    path = folder / "parameters.txt"
    write_parameters(path, values, settings["corner"])
    for name, value in values.items():
        print(f"{'' if name.startswith('pair_step') else 'parameter_'}{name} = {value:.6g}", file=out)
    return path


def main():
    parser = argparse.ArgumentParser(description="Parameters of the real-number model from short block runs.")
    parser.add_argument("--out", required=True, help="folder for the decks, logs and parameters.txt")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time, one thread each")
    args = parser.parse_args()
    try:
        path = make_parameters(args.out, args.jobs)
    except (SimulationError, OSError, ValueError) as error:
        sys.exit(f"model_parameters: {error}")
    print(f"parameters written to {path}")


if __name__ == "__main__":
    main()
