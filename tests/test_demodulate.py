import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import budget
import loop
from demodulate import demodulate

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "demodulate.py"
FS = 400e3


def write_bits(path, values):
    times = np.arange(len(values)) / FS
    path.write_text("".join(f" {t:.12e}  {v:.12e}\n" for t, v in zip(times, values)))
    return path


def run(path, amplitude=0.3, *extra):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), "--amplitude", str(amplitude),
                             "--full-scale", "0.6", *extra], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, {name: float(number) for name, number in figures.items()}


def carrier(amplitude, phase_deg, periods=160):
    return amplitude * np.cos(np.pi * np.arange(periods) / 2 + np.radians(phase_deg))


def test_known_sine():
    amplitude, phase = demodulate(carrier(0.37, 25.0), 32, 128)
    assert abs(amplitude - 0.37) < 1e-9
    assert abs(phase - 25.0) < 1e-9


def test_known_sine_from_file(tmp_path):
    result, figures = run(write_bits(tmp_path / "bits.txt", carrier(0.5, -40.0)), 0.3)
    assert result.returncode == 0, result.stderr
    assert figures["amplitude_v"] == pytest.approx(0.3, abs=1e-6)
    assert figures["amplitude_error_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["phase_deg"] == pytest.approx(-40.0, abs=1e-3)


def test_doubled_amplitude(tmp_path):
    assert demodulate(carrier(0.74, 25.0), 32, 128)[0] == pytest.approx(0.74, abs=1e-9)
    result, figures = run(write_bits(tmp_path / "bits.txt", carrier(1.0, 10.0)), 0.3)
    assert figures["amplitude_v"] == pytest.approx(0.6, abs=1e-6)
    assert figures["amplitude_error_pct"] == pytest.approx(100.0, abs=1e-3)


def test_error_is_never_negative(tmp_path):
    result, figures = run(write_bits(tmp_path / "bits.txt", carrier(0.4, 0.0)), 0.3)
    assert figures["amplitude_error_pct"] == pytest.approx(20.0, abs=1e-3)


def test_cosine_and_sine():
    n = np.arange(160)
    cosine = demodulate(0.25 * np.cos(np.pi * n / 2), 32, 128)
    sine = demodulate(0.25 * np.sin(np.pi * n / 2), 32, 128)
    assert cosine[0] == pytest.approx(sine[0], abs=1e-12)
    assert cosine[0] == pytest.approx(0.25, abs=1e-9)
    assert cosine[1] == pytest.approx(0.0, abs=1e-9)
    assert sine[1] == pytest.approx(-90.0, abs=1e-9)


def test_ideal_modulator_at_minus_6_dbfs(tmp_path):
    coefficients = budget.coefficients(budget.design(4096)["caps"])
    for phase in (0.0, 37.0, 90.0):
        bits, _, _ = loop.simulate(carrier(0.5, phase), *coefficients)
        assert set(np.unique(bits)) == {-1.0, 1.0}
        result, figures = run(write_bits(tmp_path / "bits.txt", bits), 0.3)
        assert result.returncode == 0, result.stderr
        assert figures["amplitude_error_pct"] < 2
        assert figures["phase_deg"] == pytest.approx(phase, abs=2)


def test_truncated_file(tmp_path):
    result, _ = run(write_bits(tmp_path / "bits.txt", carrier(0.5, 0.0, 159)))
    assert result.returncode != 0
    assert "159 rows, 160 needed" in result.stderr


def test_garbled_file(tmp_path):
    path = write_bits(tmp_path / "bits.txt", carrier(0.5, 0.0))
    lines = path.read_text().splitlines()
    lines[70] = "1.75e-04 x1"
    path.write_text("\n".join(lines) + "\n")
    result, _ = run(path)
    assert result.returncode != 0
    assert "line 71: not a number" in result.stderr


def test_nan_value(tmp_path):
    values = carrier(0.5, 0.0)
    values[100] = np.nan
    result, _ = run(write_bits(tmp_path / "bits.txt", values))
    assert result.returncode != 0
    assert "NaN" in result.stderr


def test_wrongly_shaped_file(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("".join(f"{n / FS:e} 1 -1\n" for n in range(160)))
    result, _ = run(path)
    assert result.returncode != 0
    assert "expected 2 columns" in result.stderr


def test_rows_not_one_period_apart(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("".join(f"{n / FS / 10:e} 1\n" for n in range(160)))
    result, _ = run(path)
    assert result.returncode != 0
    assert "one clock period" in result.stderr


def test_missing_file(tmp_path):
    result, _ = run(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "cannot read" in result.stderr and "absent.txt" in result.stderr


def test_empty_file(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("")
    result, _ = run(path)
    assert result.returncode != 0
    assert "0 rows" in result.stderr
