import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import model_parameters as mp

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "coupled_resonator1.spice"
PERIOD = 2.5e-6


def resonator1(path=CASE):
    return mp.subcircuits([path])["resonator1"]["elements"]


def test_cg_sides_follow_the_p1_switch_nets():
    assert mp.cg_sides(resonator1()) == {"cg_p_side": -1, "cg_n_side": 1}


def test_cg_sides_swapped_wiring(tmp_path):
    netlist = tmp_path / "swapped.spice"
    text = CASE.read_text().replace("X8 gp g_p1 y2n", "X8 gp g_p1 y2p").replace("X9 y2p g_p1 gn", "X9 y2n g_p1 gn")
    netlist.write_text(text.replace("X10 y2p g_p1 gn", "X10 y2n g_p1 gn"))
    assert mp.cg_sides(resonator1(netlist)) == {"cg_p_side": 1, "cg_n_side": -1}


def test_cg_side_missing_or_ambiguous_switch_fails(tmp_path):
    netlist = tmp_path / "missing.spice"
    netlist.write_text(CASE.read_text().replace("X8 gp g_p1 y2n", "X8 gp g_p2 y2n"))
    with pytest.raises(mp.SimulationError, match="no p1 switch joins gp"):
        mp.cg_sides(resonator1(netlist))
    netlist.write_text(CASE.read_text().replace("X10 y2p g_p1 gn", "X10 y2n g_p1 gn"))
    with pytest.raises(mp.SimulationError, match="more than one p1 switch joins gn"):
        mp.cg_sides(resonator1(netlist))


def test_couplings_above_one_femtofarad_onto_plates():
    found = mp.couplings(resonator1())
    assert found.keys() == {"coupling_y2p_bb1", "coupling_y2p_bn", "coupling_y2n_ab2"}
    assert found["coupling_y2p_bb1"] == pytest.approx(4.35e-15)
    assert found["coupling_y2p_bn"] == pytest.approx(4.26e-15)
    assert found["coupling_y2n_ab2"] == pytest.approx(1.2e-15)


def test_summing_node_capacitance():
    circuits = mp.subcircuits([CASE])
    gate = mp.GATE_DENSITY * 1.1e-6 * 2e-6
    assert mp.node_capacitance(circuits, "resonator1", "sp") == pytest.approx(2e-14 + gate)
    assert mp.node_capacitance(circuits, "resonator1", "sn") == pytest.approx(3e-14 + gate + 0.68e-12 * 1e-3)


def test_summing_node_capacitance_through_a_subcircuit(tmp_path):
    netlist = tmp_path / "hierarchy.spice"
    netlist.write_text(".subckt amp vdd vss inp inn\nxm1 x inp t vss sg13_lv_nmos w=2u l=1u m=2\n"
                       "cw inp vss 5f\n.ends amp\n"
                       ".subckt resonator2 vdd vss sp sn\nxota vdd vss sp sn amp\ncw_sp sp vss 30f\n.ends\n")
    circuits = mp.subcircuits([netlist])
    expected = 30e-15 + 5e-15 + 2 * mp.GATE_DENSITY * 2e-12
    assert mp.node_capacitance(circuits, "resonator2", "sp") == pytest.approx(expected)
    assert mp.node_capacitance(circuits, "resonator2", "sn") == 0


def test_mismatch_header():
    header = (".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerRES.lib res_wcs\n.lib /kit/cornerCAP.lib cap_wcs\n"
              ".lib /kit/cornerHBT.lib hbt_wcs\n.lib /kit/cornerDIO.lib dio_ss\n"
              ".option seed=1 reltol=1e-4\n.temp -40\n")
    text = mp.mismatch_header(header, 4)
    assert "mos_ss_mismatch\n" in text and "res_wcs_mismatch\n" in text and "cap_wcs_mismatch\n" in text
    assert "hbt_wcs_mismatch\n" in text and "dio_ss\n" in text and "dio_ss_mismatch" not in text
    assert ".option seed=4 reltol=1e-4" in text
    assert mp.mismatch_header(".lib /kit/cornerMOSlv.lib mos_tt\n", 2).endswith(".option seed=2\n")
    with pytest.raises(mp.SimulationError):
        mp.mismatch_header(".lib /kit/cornerDIO.lib dio_tt\n", 1)


def test_two_pole_tau_known_loops():
    # overdamped: p = 8 wu gives closed-loop poles at p (1 +- sqrt(1/2)) / 2
    unity, pole = 2 * math.pi * 1e6, 2 * math.pi * 8e6
    crossover = math.sqrt(max(np.roots([1 / pole ** 2, 1, -unity ** 2]).real))
    margin = 90 - math.degrees(math.atan(crossover / pole))
    slow = pole * (1 - math.sqrt(0.5)) / 2
    assert mp.two_pole_tau(crossover / (2 * math.pi), margin) == pytest.approx(1 / slow, rel=1e-9)

    # underdamped: the envelope decays with 2/p
    assert mp.two_pole_tau(3e6, 60) == pytest.approx(2 / (2 * math.pi * 3e6 * math.tan(math.radians(60))))
    with pytest.raises(mp.SimulationError):
        mp.two_pole_tau(3e6, 95)


def test_swing_of_a_tanh_ota_and_the_smaller_side():
    gain, limit = 5000.0, 0.8
    needed = np.linspace(0, 1e-3, 20001)
    output = limit * np.tanh(gain * needed / limit)
    expected = limit * math.tanh(math.acosh(math.sqrt(10)))
    assert mp.swing([(output, needed)]) == pytest.approx(expected, rel=2e-3)

    narrow = 0.5 * np.tanh(gain * -needed / 0.5), -needed
    assert mp.swing([(output, needed), narrow]) == pytest.approx(expected * 0.5 / limit, rel=2e-3)
    assert mp.swing([narrow, (output, needed)]) == pytest.approx(expected * 0.5 / limit, rel=2e-3)
    with pytest.raises(mp.SimulationError):
        mp.swing([(gain * needed, needed)])


def test_event_time_takes_the_shortest_in_either_order():
    starts = np.array([0.05e-6, 2.55e-6])
    assert mp.event_time(starts, np.array([1.27e-6, 3.74e-6])) == pytest.approx(1.19e-6)
    assert mp.event_time(starts, np.array([1.24e-6, 3.77e-6])) == pytest.approx(1.19e-6)
    with pytest.raises(mp.SimulationError):
        mp.event_time(starts, np.array([0.01e-6]))


def test_pair_losses_by_state():
    losses = {"as": 0.004, "bs": -0.002, "ax": 0.001, "bx": 0.003}
    states = [-1, 0, 1, 2, 3, 0, 1, 2, 3, 0, 1, 2, 3]
    values = [0.0, 0.0, 0.0, 0.26, -0.12]
    for n in range(5, len(states)):
        values.append(-(1 - losses[mp.STATES[states[n]]]) * values[n - 2])
    found = mp.pair_losses(np.array(values), np.array(states), 3)
    assert found == pytest.approx(losses)


def test_pair_offsets_of_a_constant_step():
    states = np.array([-1, 0, 1, 2, 3, 0, 1, 2, 3, 0, 1])
    values = [0.0, 0.0, 0.0, 0.26, -0.12]
    for n in range(5, len(states)):
        values.append(-values[n - 2] + 0.0015)
    assert mp.pair_offsets(np.array(values), states, 3) == pytest.approx({state: 0.0015 for state in mp.STATES})
    losses = mp.pair_losses(np.array(values), states, 3)
    assert losses["as"] * losses["ax"] < 0


def test_pair_losses_fail_on_a_missing_return_or_sequence():
    states = np.array([-1, 0, 1, 2, 3, 0, 1, 2, 3, 0, 1])
    values = np.array([0, 0, 0, 0.26, 0.25, -0.26, -0.25, 0.26, 0.25, -0.26, 0.25])
    with pytest.raises(mp.SimulationError, match="did not return inverted"):
        mp.pair_losses(values, states, 3)
    values[-1] = -0.25
    states[7] = 0
    with pytest.raises(mp.SimulationError, match="one pair in both wirings"):
        mp.pair_losses(values, states, 3)


def gate(time, rises, falls, high=1.8):
    """A gate with 1 ns edges, rising at each of rises and falling at each of falls (50 % points)."""
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        value += high * np.clip((time - rise) / 1e-9 + 0.5, 0, 1) * np.clip((fall - time) / 1e-9 + 0.5, 0, 1)
    return value


def test_period_edges_known_instants():
    start, periods = 22.5e-9, 6
    time = np.linspace(0, periods * PERIOD + 0.1e-6, 400001)
    n = np.arange(periods)
    p1e_fall = start + (n + 0.5) * PERIOD - 3e-9
    p2e_fall = start + (n + 1) * PERIOD - 7e-9
    p1e = gate(time, start + n * PERIOD + 20e-9, p1e_fall)
    p2e = gate(time, start + (n + 0.5) * PERIOD + 30e-9, p2e_fall)
    selects = [gate(time, start + np.arange(k, periods, 4) * PERIOD + 25e-9,
                    start + np.arange(k + 1, periods + 1, 4) * PERIOD) for k in range(4)]
    found_p1e, found_p2e, states, filled = mp.period_edges(time, p1e, p2e, selects, 0.9, start)
    assert found_p1e == pytest.approx(p1e_fall, abs=1e-12)
    assert found_p2e == pytest.approx(p2e_fall, abs=1e-12)
    assert list(states) == [0, 1, 2, 3, 0, 1]
    assert filled == 0

    # p1e stays low in the first period of the power-up
    late = gate(time, start + n[1:] * PERIOD + 20e-9, p1e_fall[1:])
    found_p1e, found_p2e, _, filled = mp.period_edges(time, late, p2e, selects, 0.9, start)
    assert filled == 1
    assert found_p1e == pytest.approx(p1e_fall, abs=1e-12)
    assert found_p2e == pytest.approx(p2e_fall, abs=1e-12)

    # a fall missing after the first complete period, or a late first clock rise
    skipped = np.delete(np.arange(periods), 3)
    with pytest.raises(mp.SimulationError):
        mp.period_edges(time, p1e, gate(time, p2e_fall[skipped] - 1e-6, p2e_fall[skipped]), selects, 0.9, start)
    with pytest.raises(mp.SimulationError):
        mp.period_edges(time, p1e, p2e, selects, 0.9, start + PERIOD)


def write_waves(path, names, rows):
    lines = [" ".join(["time"] + names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_read_waveforms(tmp_path):
    path = tmp_path / "waves.txt"
    write_waves(path, ["y1", "v(g_p1e)"], [[0, 0.1, 0.0], [1e-9, 0.2, 1.7]])
    waves = mp.read_waveforms(path, ["y1", "v(g_p1e)"])
    assert list(waves["y1"]) == [0.1, 0.2]
    assert list(waves["time"]) == [0, 1e-9]


@pytest.mark.parametrize("text", ["", "time y1 v(g_p1e)\n0 0.1\n", "time y1 v(g_p1e)\n0 0.1 x\n",
                                  "time y1\n0 0.1\n", "time y1 v(g_p1e)\n0 0.1 0\n0 0.2 nan\n",
                                  "time y1 v(g_p1e)\n1e-9 0.1 0\n0 0.2 0\n"])
def test_garbled_waveforms_fail(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(mp.SimulationError):
        mp.read_waveforms(path, ["y1", "v(g_p1e)"])


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(mp.SimulationError, match="cannot read"):
        mp.read_waveforms(tmp_path / "none.txt", ["y1"])


def test_failed_runs_are_found(tmp_path):
    deck = tmp_path / "run.sp"
    for line in ["doAnalyses: TRAN:  Timestep too small; time = 3.5e-05", "Note: Transient op started",
                 "meas tran y_at failed!", "Error: no such vector y1", "dc simulation(s) aborted"]:
        deck.with_suffix(".log").write_text(f"Circuit: run\n{line}\nsettle_ns = 4.2e+02\n")
        assert mp.read_run(deck)["failures"]
    deck.with_suffix(".log").write_text("Circuit: run\nWarning: Dynamic gmin stepping failed\n"
                                        "Note: Source stepping completed\nsettle_ns = 4.2e+02\n")
    run = mp.read_run(deck)
    assert run["failures"] == [] and run["figures"] == {"settle_ns": 420.0}
    assert mp.read_run(deck, returncode=1)["failures"]


def test_parameter_file_needs_every_name(tmp_path):
    values = {name: 1.0 for name in mp.NAMES}
    values["coupling_y2p_bb1"] = 4.35e-15
    mp.write_parameters(tmp_path / "parameters.txt", values, "tt")
    lines = (tmp_path / "parameters.txt").read_text().splitlines()
    assert lines[0].startswith("#") and len(lines) == len(mp.NAMES) + 2
    assert lines[-1] == "coupling_y2p_bb1 4.35e-15"
    del values["loss1_bx"]
    with pytest.raises(mp.SimulationError, match="loss1_bx"):
        mp.write_parameters(tmp_path / "parameters.txt", values, "tt")


def test_outside_a_command_bench_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_parameters.py"), "--out", str(tmp_path)],
                          capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert "SIGNOFF_" in done.stderr
    assert not (tmp_path / "parameters.txt").exists()


def test_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(tmp_path / "none.spice"),
                       SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27", SIGNOFF_VCM="0.6",
                       SIGNOFF_VREFP="0.9", SIGNOFF_VREFN="0.3")
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_parameters.py"), "--out", str(tmp_path)],
                          capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert "cannot read" in done.stderr


def test_comparator_noise_estimate():
    expected = math.sqrt(2 * 1.380649e-23 * 300.15 * 0.1 / (2e-15 * 0.4))
    assert mp.comparator_noise(27, 2e-15) == pytest.approx(expected)
    assert mp.comparator_noise(27, 8e-15) == pytest.approx(expected / 2)
    with pytest.raises(mp.SimulationError):
        mp.comparator_noise(27, 0)


def test_compose_flattens_every_bench_include(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt resonator1 vdd vss\nX0 a b c d sg13_lv_nmos w=1u l=1u\n.ends\n")
    settings = {"header": str(tmp_path / "header.spice"), "netlist": str(netlist),
                "resonator1": mp.instances_of(netlist, "resonator1")}
    deck = mp.compose(ROOT / "benches/model_loops.sp", tmp_path, settings, "model_loops").read_text()
    for name in ("held_phase.spice", "held_point.spice", "held_p1.spice"):
        assert f'.include "{tmp_path / name}"' in deck
        assert "xres1.xota." not in (tmp_path / name).read_text()
    assert "v(xres1.xota_tail)" in (tmp_path / "held_point.spice").read_text()
    assert "blocks/resonator1.spice" not in deck
    assert "benches/" not in deck
