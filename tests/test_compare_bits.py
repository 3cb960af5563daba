import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from compare_bits import compare

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "compare_bits.py"


def write_bits(path, values, period=2.5e-6):
    path.write_text("".join(f"{index * period:.10e} {value:.1f}\n" for index, value in enumerate(values)))
    return path


def run(*paths, window=()):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths), *window], capture_output=True, text=True)


def test_same_bits_pass(tmp_path):
    values = np.sign(np.sin(np.arange(160) * 1.3) + 0.1)
    result = run(write_bits(tmp_path / "a.txt", values), write_bits(tmp_path / "b.txt", values))
    assert result.returncode == 0
    assert "window_bits_differing = 0" in result.stdout
    assert "first_differing_period = none" in result.stdout


def test_flip_inside_window_counts(tmp_path):
    values = np.ones(160)
    other = values.copy()
    other[[40, 41, 90]] = -1
    differing, first, length = compare(values, other, 32, 40)
    assert (differing, first, length) == (2, 40, 160)


def test_flip_outside_window_reported_not_counted(tmp_path):
    values = np.ones(160)
    other = values.copy()
    other[5] = -1
    result = run(write_bits(tmp_path / "a.txt", values), write_bits(tmp_path / "b.txt", other))
    assert result.returncode == 0
    assert "first_differing_period = 5 (of 160)" in result.stdout


def test_either_order_same_count():
    values = np.ones(100)
    other = values.copy()
    other[50] = -1
    assert compare(values, other, 32, 40)[:2] == compare(other, values, 32, 40)[:2] == (1, 50)


def test_short_run_fails(tmp_path):
    result = run(write_bits(tmp_path / "a.txt", np.ones(160)), write_bits(tmp_path / "b.txt", np.ones(60)))
    assert result.returncode != 0
    assert "needed" in result.stderr


def test_missing_and_garbled_fail(tmp_path):
    good = write_bits(tmp_path / "a.txt", np.ones(160))
    assert run(good, tmp_path / "absent.txt").returncode != 0
    garbled = tmp_path / "g.txt"
    garbled.write_text("0.0 1.0\n2.5e-6 one\n")
    assert run(good, garbled).returncode != 0
