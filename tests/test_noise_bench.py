import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "noise_bench.py"


def test_failed_simulation_exits_non_zero(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "missing.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "missing.spice"), SIGNOFF_TEMP="27", SIGNOFF_CAP="typ")
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert "ngspice failed" in done.stderr
    assert "input_noise_uvrms" not in done.stdout


def load_script():
    sys.path.insert(0, str(SCRIPT.parent))
    import noise_bench
    return noise_bench


def test_held_phase_names_follow_the_netlist(tmp_path):
    noise_bench = load_script()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt resonator1 vdd vss\nX0 a b c d sg13_lv_nmos w=1u l=1u\n.ends\n")
    flat = noise_bench.held_phase(noise_bench.instances_of(netlist, "resonator1"))
    assert "v(xres1.xota_tail)" in flat
    assert "v(xres1.xbsp_top)" in flat
    assert "xres1.xota.tail" not in flat

    netlist.write_text(".subckt resonator1 vdd vss\nxota a b ota1\nxbsp a b bootstrap_switch\nxbsn a b bootstrap_switch\n.ends\n")
    kept = noise_bench.held_phase(noise_bench.instances_of(netlist, "resonator1"))
    assert "v(xres1.xota.tail)" in kept
    assert "v(xres1.xbsp.top)" in kept
    assert noise_bench.held_phase(None) == kept


FLAT = """.subckt resonator1 vdd vss inp inn y2p y2n vrefp vrefn vcm ibias p1 p2 bit bitb g_p1 g_p1e g_p2 g_p2e
+ g_as g_bs g_ax g_bx outp outn
X0 tp g_p2e sn vss sg13_lv_nmos w=2u l=0.13u
X1 xota_dn xota_pb vdd vdd sg13_lv_pmos w=2u l=6u
X2 bp na vrefp vdd sg13_lv_pmos w=4u l=0.13u
X3 xbsp_gate vdd xbsp_mid vss sg13_lv_nmos w=1u l=0.13u
X4 ap1 g_as sp vss sg13_lv_nmos w=2u l=0.13u
X5 tp bp cap_cmim w=8u l=8u
.ends resonator1
"""

HIERARCHICAL = """.subckt resonator1 vdd vss inp inn y2p y2n vrefp vrefn vcm ibias p1 p2 bit bitb g_p1 g_p1e g_p2 g_p2e
+ g_as g_bs g_ax g_bx outp outn
xbsp vdd vss p1 inp bp bootstrap_switch
xmt2p tp g_p2e sn vss sg13_lv_nmos w=2u l=0.13u
xota vdd vss sp sn outp outn vcm ibias ota1
.ends resonator1
.subckt bootstrap_switch vdd vss clk in out
xm1 out gate in vss sg13_lv_nmos w=1u l=0.13u
xm2 top clk vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends bootstrap_switch
.subckt ota1 vdd vss inp inn outp outn vcm ibias
xm1 xp inp tail vss sg13_lv_nmos w=1u l=1u
.ends ota1
"""


def test_sources_are_placed_by_their_nets(tmp_path):
    noise_bench = load_script()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLAT)
    texts = [noise_bench.held_phase(noise_bench.instances_of(netlist, "resonator1")), FLAT]
    devices = ["n.xres1.x0.nsg13_lv_nmos", "n.xres1.x1.nsg13_lv_pmos", "n.xres1.x2.nsg13_lv_pmos",
               "n.xres1.x3.nsg13_lv_nmos", "n.xres1.x4.nsg13_lv_nmos", "r.xres1.x5.r1", "rrp", "rcm"]
    branch = noise_bench.branch_devices(devices, texts)
    assert branch == {"n.xres1.x0.nsg13_lv_nmos", "n.xres1.x2.nsg13_lv_pmos", "n.xres1.x3.nsg13_lv_nmos",
                      "r.xres1.x5.r1", "rrp"}

    top, scopes = noise_bench.read_scopes(texts)
    assert noise_bench.device_nets("n.xres1.x0.nsg13_lv_nmos", top, scopes) == {"xres1.tp", "g_p2e", "xres1.sn", "0"}


def test_hierarchical_resonator1_is_walked_down(tmp_path):
    noise_bench = load_script()
    texts = [noise_bench.held_phase(None), HIERARCHICAL]
    devices = ["n.xres1.xbsp.xm1.nsg13_lv_nmos", "n.xres1.xbsp.xm2.nsg13_lv_pmos", "n.xres1.xmt2p.nsg13_lv_nmos",
               "n.xres1.xota.xm1.nsg13_lv_nmos"]
    assert noise_bench.branch_devices(devices, texts) == set(devices[:3])

    top, scopes = noise_bench.read_scopes(texts)
    assert noise_bench.device_nets(devices[0], top, scopes) == {"xres1.bp", "xres1.xbsp.gate", "inp", "0"}


def test_an_unknown_source_fails(tmp_path):
    noise_bench = load_script()
    texts = [noise_bench.held_phase(None), HIERARCHICAL]
    with pytest.raises(KeyError):
        noise_bench.branch_devices(["n.xres1.xmissing.nsg13_lv_nmos"], texts)
    with pytest.raises(KeyError):
        noise_bench.branch_devices(["n.xres1.xota.nsg13_lv_nmos"], texts)


def test_renamed_plates_are_reported(tmp_path):
    noise_bench = load_script()
    texts = [noise_bench.held_phase(None), HIERARCHICAL]
    devices = ["n.xres1.xbsp.xm1.nsg13_lv_nmos", "n.xres1.xmt2p.nsg13_lv_nmos"]
    assert noise_bench.missing_plates(devices, texts) == ["xres1.bn", "xres1.gn", "xres1.gp", "xres1.tn"]

    every = HIERARCHICAL.replace("xota vdd", "xmt2n tn g_p2e sp vss sg13_lv_nmos w=2u l=0.13u\n"
                                 "xmdnn bn aa vrefn vss sg13_lv_nmos w=2u l=0.13u\n"
                                 "xmg2p gp g_p2 vcm vss sg13_lv_nmos w=0.5u l=0.13u\n"
                                 "xmg2n gn g_p2 vcm vss sg13_lv_nmos w=0.5u l=0.13u\nxota vdd")
    texts = [noise_bench.held_phase(None), every]
    devices += [f"n.xres1.{name}.nsg13_lv_nmos" for name in ("xmt2n", "xmdnn", "xmg2p", "xmg2n")]
    assert noise_bench.missing_plates(devices, texts) == []
