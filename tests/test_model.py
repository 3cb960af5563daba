import functools
import subprocess
import tempfile
from pathlib import Path

import numpy as np
import pytest

import loop
import model

TYPICAL = Path(__file__).resolve().parent / "cases" / "model_parameters_typical.txt"
FS = 400e3
SAMPLES = 65536


@functools.cache
def modulator_binary():
    return model.build("modulator", tempfile.mkdtemp(prefix="model_"), ["modulator.sv"])


def tone(amplitude, samples=SAMPLES):
    n = np.arange(samples)
    return amplitude * np.sin(2 * np.pi * model.tone_frequency(samples) * n / FS + 0.3)


def expected_sndr(amplitude, sigma, samples=SAMPLES):
    # Hann sums the tone over its five bins as A^2 N / 4 and each noise bin as sigma^2
    low = int(np.ceil(model.BAND[0] * samples / FS))
    high = int(np.floor(model.BAND[1] * samples / FS))
    return 10 * np.log10(amplitude ** 2 * samples / (4 * sigma ** 2 * (high - low + 1 - 5)))


def test_tone_in_white_noise():
    noise = np.random.default_rng(7).normal(0.0, 1e-3, SAMPLES)
    measured = model.sndr_db(tone(0.5) + noise, model.tone_frequency(SAMPLES))
    assert measured == pytest.approx(expected_sndr(0.5, 1e-3), abs=0.5)
    assert 10 * np.log10(0.5 ** 2 / 2 / (1e-3 ** 2 * 4e3 / 200e3)) == pytest.approx(measured, abs=0.5)


def test_doubled_amplitude_shows():
    noise = np.random.default_rng(8).normal(0.0, 1e-3, SAMPLES)
    single = model.sndr_db(tone(0.25) + noise, model.tone_frequency(SAMPLES))
    double = model.sndr_db(tone(0.5) + noise, model.tone_frequency(SAMPLES))
    assert double - single == pytest.approx(6.02, abs=0.1)
    assert single == pytest.approx(expected_sndr(0.25, 1e-3), abs=0.5)
    assert double != pytest.approx(expected_sndr(0.25, 1e-3), abs=0.5)


def test_tone_outside_band_and_bad_records_fail():
    with pytest.raises(model.ModelError):
        model.sndr_db(tone(0.5), 110e3)
    with pytest.raises(model.ModelError):
        model.sndr_db(np.full(SAMPLES, np.nan), model.tone_frequency(SAMPLES))
    with pytest.raises(model.ModelError):
        model.sndr_db(tone(0.5)[:16], model.tone_frequency(SAMPLES))


def test_worse_sign_in_both_orders():
    dbfs = np.array([-6.0, -4.0, -2.0])
    peaks, worse = model.worse_peak({1: np.array([60.0, 66.0, 65.0]), -1: np.array([61.0, 63.0, 64.0])}, dbfs)
    assert worse == -1 and peaks[-1] == (64.0, -2.0)
    peaks, worse = model.worse_peak({1: np.array([61.0, 63.0, 64.0]), -1: np.array([60.0, 66.0, 65.0])}, dbfs)
    assert worse == 1 and peaks[1] == (64.0, -2.0)


def test_bits_must_be_one_bit(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("".join(f"{n / FS:.9e} {0.5 if n == 3 else 1}\n" for n in range(8)))
    with pytest.raises(model.ModelError):
        model.read_values(path)


def tone_amplitude(values, samples):
    n = np.arange(samples)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * n / samples)
    mixed = np.sum(window * values[:samples] * np.exp(-2j * np.pi * model.tone_frequency(samples) * n / FS))
    return 2 * abs(mixed) / window.sum()


def test_model_bitstream_carries_the_input(tmp_path):
    out = tmp_path / "bits.txt"
    model.simulate_bits(modulator_binary(), TYPICAL, -6.0, 6400, out)
    assert tone_amplitude(model.read_values(out), 6400) == pytest.approx(10 ** (-6 / 20), rel=0.02)
    model.simulate_bits(modulator_binary(), TYPICAL, -12.0, 6400, out)
    assert tone_amplitude(model.read_values(out), 6400) == pytest.approx(10 ** (-12 / 20), rel=0.02)


def parameter_run(tmp_path, text):
    path = tmp_path / "parameters.txt"
    path.write_text(text)
    return subprocess.run([str(modulator_binary()), f"+parameters={path}", "+samples=8", "+dbfs=-6",
                           f"+frequency={model.tone_frequency(64)}", f"+bits={tmp_path / 'bits.txt'}"],
                          capture_output=True, text=True)


def test_parameter_reader_accepts_the_typical_file(tmp_path):
    result = parameter_run(tmp_path, TYPICAL.read_text())
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("\ncp1 3.0e-13", ""), "'cp1' is missing"),
    (lambda text: text.replace("ota1_gain 5309", "ota1_gain 5.3e3x"), "not a number"),
    (lambda text: text.replace("ota1_gain 5309", "ota1_gain 5309 dB"), "expected 'name value'"),
    (lambda text: text + "ota3_gain 100\n", "unknown name 'ota3_gain'"),
    (lambda text: text + "coupling_y2p_zz1 1e-15\n", "unknown name"),
    (lambda text: text.replace("cg_p_side -1", "cg_p_side 0"), "must be +1 or -1"),
])
def test_parameter_reader_rejects(tmp_path, change, message):
    result = parameter_run(tmp_path, change(TYPICAL.read_text()))
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def ideal_parameters(tmp_path, cg_sides=(-1, 1)):
    values = dict(line.split() for line in TYPICAL.read_text().splitlines() if line and not line.startswith("#"))
    values.update(ota1_gain="1e12", ota2_gain="1e12", comparator_offset="0", comparator_noise="0",
                  cg_p_side=str(cg_sides[0]), cg_n_side=str(cg_sides[1]))
    values.update({name: "0" for name in values if name.startswith("loss") or name.startswith("coupling")})
    path = tmp_path / "ideal.txt"
    path.write_text("".join(f"{name} {value}\n" for name, value in values.items()))
    return path, {name: float(value) for name, value in values.items()}


@pytest.mark.parametrize("cg_sides, sign", [((-1, 1), 1), ((1, -1), -1)])
def test_ideal_model_follows_the_loop_equations(tmp_path, cg_sides, sign):
    parameters, values = ideal_parameters(tmp_path, cg_sides)
    out = tmp_path / "bits.txt"
    model.simulate_bits(modulator_binary(), parameters, -3.0, SAMPLES, out)
    measured = model.sndr_db(model.read_values(out), model.tone_frequency(SAMPLES))

    n = np.arange(SAMPLES)
    u = 10 ** (-3 / 20) * np.sin(2 * np.pi * model.tone_frequency(SAMPLES) * (n + 0.5) / FS)
    coefficients = (values["cs1_p"] / values["cr1_a_p"], values["cs2"] / values["cr2"], values["c1"] / values["cu"],
                    values["c2"] / values["cu"], sign * values["cg_p"] / values["cs1_p"])
    bits, _, _ = loop.simulate(u[:, None], *coefficients)
    assert measured == pytest.approx(model.sndr_db(bits[:, 0], model.tone_frequency(SAMPLES)), abs=0.3)
