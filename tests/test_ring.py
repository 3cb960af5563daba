import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ring import ring

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "ring.py"


def stored(pattern, packet=8, periods=30):
    values = np.zeros(periods)
    for use, value in enumerate(pattern):
        values[packet + 2 * use] = value
    return values


def test_alternating_ring_has_no_errors():
    errors, error_pct, packet = ring(stored([0.1, -0.1, 0.1, -0.1, 0.1]), 8, 4)
    assert errors == 0
    assert error_pct == pytest.approx(0, abs=1e-9)
    assert packet == pytest.approx(0.1)


def test_same_sign_return_is_counted():
    # the fault of a pair that returns in the wiring it was stored in
    errors, _, _ = ring(stored([0.1, 0.1, 0.1, 0.1, 0.1]), 8, 4)
    assert errors == 4


def test_decay_gives_the_magnitude_error():
    pattern = [0.1 * (-0.99) ** use for use in range(5)]
    _, error_pct, _ = ring(stored(pattern), 8, 4)
    assert error_pct == pytest.approx(1.0, rel=1e-6)


def test_worst_use_is_picked_in_either_order():
    late = ring(stored([0.1, -0.1, 0.1, -0.098, 0.098]), 8, 4)[1]
    early = ring(stored([0.1, -0.098, 0.098, -0.098, 0.098]), 8, 4)[1]
    assert late == pytest.approx(2.0, rel=1e-6)
    assert early == pytest.approx(2.0, rel=1e-6)


def run(tmp_path, text, *extra):
    path = tmp_path / "ring.txt"
    path.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(path), "--packet", "8", "--limit-pct", "0.33", *extra],
                          capture_output=True, text=True)


def rows(values):
    return "".join(f"{n * 2.5e-6:.6e} {value:.6e}\n" for n, value in enumerate(values))


def test_wrong_sequence_exits_non_zero(tmp_path):
    done = run(tmp_path, rows(stored([0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1])))
    assert done.returncode != 0
    assert "ring_sign_errors = 8" in done.stdout


def test_good_sequence_prints_figures(tmp_path):
    done = run(tmp_path, rows(stored([0.1 * (-1) ** use for use in range(9)])))
    assert done.returncode == 0, done.stderr
    assert "ring_sign_errors = 0" in done.stdout


@pytest.mark.parametrize("text", ["", "0 1\n2.5e-6\n", "0 x\n"])
def test_short_or_garbled_file_fails(tmp_path, text):
    done = run(tmp_path, text)
    assert done.returncode != 0
    assert "ring:" in done.stderr
