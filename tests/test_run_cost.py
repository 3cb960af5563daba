import subprocess
import sys
from pathlib import Path

import pytest

from run_cost import read_cost

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "run_cost.py"


def write_cost(path, iterations=5120, points=1000, seconds=12.5):
    path.write_text(f"Transient iterations = {iterations}\n\nTransient timepoints = {points}\n\n"
                    f"Transient analysis time = {seconds}\n")
    return path


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_known_figures(tmp_path):
    figures = read_cost(write_cost(tmp_path / "cost.txt"))
    assert figures == {"newton_iterations": 5120, "time_points": 1000, "cpu_s": 12.5}


def test_printed_ratio(tmp_path):
    result = run(write_cost(tmp_path / "cost.txt", iterations=2000, points=500))
    assert result.returncode == 0
    assert "iterations_per_point = 4.000" in result.stdout
    assert "time_points = 500" in result.stdout


def test_points_and_iterations_not_swapped(tmp_path):
    figures = read_cost(write_cost(tmp_path / "cost.txt", iterations=300, points=100))
    assert figures["newton_iterations"] / figures["time_points"] == 3


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("text", [
    "Transient iterations = 10\nTransient timepoints = 5\n",
    "Transient iterations = 10\nTransient timepoints = five\nTransient analysis time = 1\n",
    "Transient iterations = 10\nTransient timepoints = 0\nTransient analysis time = 1\n",
    "Error: no such vector\n",
    "",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "cost.txt"
    path.write_text(text)
    result = run(path)
    assert result.returncode != 0
    assert result.stderr.startswith("run_cost:")
