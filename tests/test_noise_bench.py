import os
import subprocess
import sys
from pathlib import Path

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
