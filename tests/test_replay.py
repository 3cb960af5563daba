import functools
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

import model
import replay
from test_model import TYPICAL, modulator_binary

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "replay.py"
PERIODS = 160


@functools.cache
def replay_binary():
    return model.build("replay_bench", tempfile.mkdtemp(prefix="replay_"), ["replay_bench.sv"])


@functools.cache
def model_run(skew_ns=0.0):
    folder = Path(tempfile.mkdtemp(prefix="model_run_"))
    samples = folder / "samples.txt"
    model.simulate_bits(modulator_binary(), TYPICAL, -6.0, PERIODS, folder / "bits.txt", replay=samples,
                        skew_ns=skew_ns)
    return samples


def capacitor(name):
    for line in TYPICAL.read_text().splitlines():
        if line.startswith(name + " "):
            return float(line.split()[1])
    raise KeyError(name)


def test_replay_agrees_with_its_own_closed_loop(tmp_path):
    figures = replay.replay(TYPICAL, model_run(), tmp_path, binary=replay_binary())
    assert figures["resonator1_peak_error_pct"] < 0.1
    assert figures["resonator1_peak_error_whole_pct"] < 0.1
    assert figures["resonator1_peak_circuit_v"] > 0.2


def test_input_shift_moves_the_figure_as_predicted(tmp_path):
    plain = replay.read_samples(model_run())
    shifted = replay.read_samples(model_run(5.0))
    moved = replay.replay(TYPICAL, model_run(5.0), tmp_path, binary=replay_binary())

    # The replayed resonator is linear below its swing, so the shift adds the
    # ideal resonator's response (gain Cs1/Cr1 per transfer, a stored value
    # returning inverted) to the sample differences from period 32 on.
    k1 = capacitor("cs1_p") / capacitor("cr1_a_p")
    late = np.zeros(PERIODS)
    for n in range(32, PERIODS):
        late[n] = -late[n - 2] + k1 * (shifted[n]["u"] - plain[n]["u"])
    early = np.concatenate([[0.0, 0.0], -late[:-2]])
    peak = max(max(abs(plain[n]["y1_p1"] + early[n]), abs(plain[n]["y1_p2"] + late[n])) for n in range(32, PERIODS))
    predicted = abs(peak / moved["resonator1_peak_circuit_v"] - 1) * 100

    assert moved["resonator1_peak_error_pct"] > 1.0
    assert moved["resonator1_peak_error_pct"] == pytest.approx(predicted, rel=0.05)


def garble(path, change):
    lines = model_run().read_text().splitlines(keepends=True)
    path.write_text("".join(change(lines)))
    return path


@pytest.mark.parametrize("change", [
    lambda lines: lines[:-1] + [" ".join(lines[-1].split()[:5]) + "\n"],
    lambda lines: lines[:40] + [lines[40][:30]],
    lambda lines: lines[:20],
    lambda lines: lines[:50] + [lines[50].replace(lines[50].split()[2], "0.1.2")] + lines[51:],
    lambda lines: lines[:50] + lines[51:],
    lambda lines: lines[:50] + [lines[50].replace(" 1 ", " 0 ", 1) if " 1 " in lines[50] else "x\n"] + lines[51:],
    lambda lines: lines[1:],
    lambda lines: lines[:60] + [lines[60].replace(lines[60].split()[1], "9", 1)] + lines[61:],
])
def test_garbled_or_truncated_samples_fail(tmp_path, change):
    with pytest.raises(ValueError):
        replay.replay(TYPICAL, garble(tmp_path / "samples.txt", change), tmp_path, binary=replay_binary())


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--parameters", str(TYPICAL), "--samples",
                             str(tmp_path / "none.txt"), "--work", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
