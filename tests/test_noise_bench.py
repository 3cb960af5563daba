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
