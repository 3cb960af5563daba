import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import modulator_bench as mb
from model_parameters import SimulationError, read_waveforms
from test_model_parameters import PERIOD, gate, write_waves

ROOT = Path(__file__).resolve().parents[1]
START = 22.5e-9
PERIODS = 7
BITS = [1, -1, -1, 1, 1, -1, 1]


def waves(first_select=1, periods=PERIODS):
    """Waveforms of a run whose values at every edge are known: ramps in time, and a bit that follows the decisions."""
    time = np.linspace(0, periods * PERIOD + 0.2e-6, 300001)
    n = np.arange(periods)
    p1e_fall = START + (n + 0.5) * PERIOD - 3e-9
    p2e_fall = START + (n + 1) * PERIOD - 7e-9
    bit = np.zeros_like(time)
    for k, value in enumerate(BITS[:periods]):
        bit[(time > p1e_fall[k] + 12e-9) & (time <= (p1e_fall[k + 1] if k + 1 < periods else time[-1]) + 12e-9)] = \
            1.2 if value > 0 else 0.0
    found = {
        "time": time,
        "replay_u": 1e4 * time - 0.1,
        "replay_y1": 0.3 - 2e4 * time,
        "v(xdut.y2p)": 0.6 + 1e3 * time,
        "v(xdut.y2n)": 0.6 - 3e3 * time,
        "v(bit)": bit,
        "v(vdd)": np.full_like(time, 1.2),
        "v(clk)": 1.2 * np.clip((time - START) / 5e-9 + 0.5, 0, 1),
        "v(xdut.g_p1e)": gate(time, START + n * PERIOD + 20e-9, p1e_fall),
        "v(xdut.g_p2e)": gate(time, START + (n + 0.5) * PERIOD + 30e-9, p2e_fall),
    }
    for k, state in enumerate(mb.STATES):
        periods_on = np.arange(first_select + k, periods, 4)
        found[f"v(xdut.g_{state})"] = gate(time, START + periods_on * PERIOD + 25e-9,
                                           START + (periods_on + 1) * PERIOD)
    return found, p1e_fall, p2e_fall


def test_samples_at_the_edges():
    found, p1e, p2e = waves()
    rows, filled, counter_start = mb.replay_samples(found, 1.2, 0.6)
    assert filled == 0 and counter_start == 1
    assert [row["period"] for row in rows] == list(range(PERIODS))
    assert [row["state"] for row in rows] == [3, 0, 1, 2, 3, 0, 1]
    assert [row["bit"] for row in rows] == BITS
    assert [row["u"] for row in rows] == pytest.approx(1e4 * p1e - 0.1, abs=1e-9)
    assert [row["y2p"] for row in rows] == pytest.approx(0.6 + 1e3 * p1e, abs=1e-9)
    assert [row["y2n"] for row in rows] == pytest.approx(0.6 - 3e3 * p1e, abs=1e-9)
    assert [row["y1_p1"] for row in rows] == pytest.approx(0.3 - 2e4 * p1e, abs=1e-9)
    assert [row["y1_p2"] for row in rows] == pytest.approx(0.3 - 2e4 * p2e, abs=1e-9)


def test_a_select_missing_after_the_counter_started_fails():
    found, _, _ = waves()
    found["v(xdut.g_ax)"][:] = 0
    with pytest.raises(SimulationError, match="no single pair select"):
        mb.replay_samples(found, 1.2, 0.6)


def test_a_missing_period_fails():
    found, p1e, _ = waves()
    late = found["time"] > p1e[3] - 0.5e-6
    found["v(xdut.g_p1e)"][late & (found["time"] < p1e[3] + 0.5e-6)] = 0
    with pytest.raises(SimulationError):
        mb.replay_samples(found, 1.2, 0.6)


def test_sample_file_reads_back(tmp_path):
    found, _, _ = waves()
    rows, _, _ = mb.replay_samples(found, 1.2, 0.6)
    path = tmp_path / "samples.txt"
    mb.write_samples(path, rows)
    lines = path.read_text().splitlines()
    assert lines[0] == "# period state u y2p y2n bit y1_p1 y1_p2"
    assert len(lines) == PERIODS + 1
    fields = lines[2].split()
    assert fields[:2] == ["1", "0"] and fields[5] == "-1"
    assert float(fields[7]) == pytest.approx(rows[1]["y1_p2"], rel=1e-8)


def test_waveform_file_round_trip_and_garbled(tmp_path):
    found, _, _ = waves()
    path = tmp_path / "replay_waves.txt"
    rows = np.column_stack([found["time"][::50]] + [found[name][::50] for name in mb.WAVES])
    write_waves(path, mb.WAVES, rows)
    assert read_waveforms(path, mb.WAVES)["v(bit)"] == pytest.approx(found["v(bit)"][::50])
    path.write_text(path.read_text().replace("replay_u", "replay_y"))
    with pytest.raises(SimulationError, match="columns"):
        read_waveforms(path, mb.WAVES)


def test_periods_must_leave_an_even_window(tmp_path):
    for periods in ("35", "34"):
        done = subprocess.run([sys.executable, str(ROOT / "scripts" / "modulator_bench.py"), "--periods", periods,
                               "--out", str(tmp_path)], capture_output=True, text=True)
        assert done.returncode != 0
        assert "--periods" in done.stderr


def test_outside_a_command_bench_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "modulator_bench.py"), "--periods", "36",
                           "--out", str(tmp_path)], capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert "SIGNOFF_" in done.stderr
    assert not (tmp_path / "modulator.sp").exists()
