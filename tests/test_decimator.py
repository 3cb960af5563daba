import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import budget
import decimator_bench as bench
import loop
from decimator_reset import reset_test
from demodulate import decimate

ROOT = Path(__file__).resolve().parent.parent
GAIN = 50 ** 4


def square(samples, pattern=(1, 1, -1, -1)):
    return np.array(pattern, dtype=float)[np.arange(samples) % 4]


def tone_bits(amplitude=0.5, phase_deg=30.0, samples=6400):
    n = np.arange(samples)
    coefficients = budget.coefficients(budget.design(4096)["caps"])
    bits, _, _ = loop.simulate(amplitude * np.cos(np.pi * n / 2 + np.radians(phase_deg)), *coefficients)
    return bits


def direct(values, ratio=50, order=4):
    """The mixer and the CIC as one FIR, the boxcar convolved with itself, in unbounded integers."""
    n = np.arange(len(values))
    level = np.asarray(values).astype(np.int64)
    response = np.ones(1, dtype=np.int64)
    for _ in range(order):
        response = np.convolve(response, np.ones(ratio, dtype=np.int64))
    ends = np.arange(ratio - 1, len(values), ratio) - order
    words = []
    for sequence in ([1, 0, -1, 0], [0, 1, 0, -1]):
        filtered = np.convolve(level * np.array(sequence)[n % 4], response)
        words.append(filtered[ends])
    return words


# reference

def test_square_carrier_is_half_scale():
    in_phase, quadrature = decimate(square(2000))
    assert len(in_phase) == len(quadrature) == 40
    assert np.all(in_phase[4:] == GAIN // 2)
    assert np.all(quadrature[4:] == GAIN // 2)


def test_shifted_square_carrier_sets_signs():
    in_phase, quadrature = decimate(square(2000, (-1, 1, 1, -1)))
    assert np.all(in_phase[4:] == -GAIN // 2)
    assert np.all(quadrature[4:] == GAIN // 2)


def test_reference_matches_direct_filter():
    values = np.where(np.random.default_rng(3).random(3000) < 0.8, 1.0, -1.0)
    in_phase, quadrature = decimate(values)
    expected_i, expected_q = direct(values)
    assert len(in_phase) == 60
    assert np.array_equal(in_phase, expected_i)
    assert np.array_equal(quadrature, expected_q)


def test_known_tone():
    in_phase, quadrature = decimate(tone_bits(0.5, 30.0))
    assert bench.tone_failures(in_phase, quadrature, 0.5, 30.0) == 0
    amplitude, phase = bench.tone(in_phase[4:].mean(), quadrature[4:].mean())
    assert amplitude == pytest.approx(0.5, rel=2e-3)
    assert phase == pytest.approx(30.0, abs=0.1)


def test_tone_wrong_amplitude_phase_or_swap_fails():
    in_phase, quadrature = decimate(tone_bits(0.5, 30.0))
    settled = len(in_phase) - 4
    assert bench.tone_failures(in_phase, quadrature, 0.25, 30.0) == settled
    assert bench.tone_failures(2 * in_phase, 2 * quadrature, 0.5, 30.0) == settled
    assert bench.tone_failures(in_phase, quadrature, 0.5, -30.0) == settled
    assert bench.tone_failures(quadrature, in_phase, 0.5, 30.0) == settled
    assert bench.tone_failures(in_phase, -quadrature, 0.5, 30.0) == settled


def test_sign_sequence_one_sample_late_fails():
    # mixing with I 0 -1 0 +1 and Q +1 0 -1 0 gives the words (-Q, I)
    in_phase, quadrature = decimate(tone_bits(0.5, 30.0))
    late_i, late_q = -quadrature, in_phase
    assert bench.tone_failures(late_i, late_q, 0.5, 30.0) == len(in_phase) - 4
    assert np.count_nonzero((late_i != in_phase) | (late_q != quadrature)) > 100


def test_reference_rejects_garbled_input():
    with pytest.raises(ValueError):
        decimate([1, -1, 0.5, 1])
    with pytest.raises(ValueError):
        decimate([1, -1, np.nan, 1])
    with pytest.raises(ValueError):
        decimate(np.ones((4, 2)))


def test_short_stream_has_no_word():
    assert len(decimate(square(49))[0]) == 0
    assert len(decimate(square(50))[0]) == 1


# parsing

def test_figures_parsed():
    text = "model_words = 128\nnoise\nmodel_mismatches = 0\n"
    assert bench.parse_figures(text, ["model_words", "model_mismatches"]) == {"model_words": 128,
                                                                              "model_mismatches": 0}


def test_missing_garbled_or_repeated_figure_fails():
    with pytest.raises(ValueError, match="not printed: b"):
        bench.parse_figures("a = 1\n", ["a", "b"])
    with pytest.raises(ValueError, match="not an integer"):
        bench.parse_figures("a = x1\n", ["a"])
    with pytest.raises(ValueError, match="twice"):
        bench.parse_figures("a = 1\na = 2\n", ["a"])


def test_words_file(tmp_path):
    path = tmp_path / "words.txt"
    path.write_text("3 -4\n-5 6\n")
    in_phase, quadrature = bench.read_words(path)
    assert list(in_phase) == [3, -5] and list(quadrature) == [-4, 6]
    path.write_text("3 -4\n-5\n")
    with pytest.raises(ValueError, match="line 2"):
        bench.read_words(path)
    path.write_text("3 x\n")
    with pytest.raises(ValueError, match="not an integer"):
        bench.read_words(path)


def test_too_few_words_fail():
    with pytest.raises(ValueError):
        bench.tone_failures(np.zeros(4), np.zeros(4), 0.5, 30.0)


# logic

def test_logic_matches_reference_and_counts_a_wrong_word(tmp_path):
    streams = {"tone": tone_bits(0.5, 30.0, 1000), "square": square(1000)}
    figures, words = bench.bench(tmp_path, streams)
    assert figures == {"failures": 0, "words_compared": 40}
    assert np.array_equal(words["square"][0][4:], np.full(16, GAIN // 2))

    expected = tmp_path / "tone.expected"
    lines = expected.read_text().splitlines()
    first, second = lines[7].split()
    lines[7] = f"{first} {int(second) + 1}"
    expected.write_text("\n".join(lines[:-1]) + "\n")
    text = bench.run([str(tmp_path / "obj" / "Vdecimator_bench"), "+name=tone", f"+bits={tmp_path / 'tone.bits'}",
                      f"+expected={expected}", f"+words={tmp_path / 'again.words'}"], tmp_path / "again.log")
    counts = bench.parse_figures(text, ["tone_words", "tone_mismatches", "tone_missing_words", "tone_extra_words"])
    assert counts == {"tone_words": 20, "tone_mismatches": 1, "tone_missing_words": 0, "tone_extra_words": 1}


def test_reset_leaves_no_unknown_output(tmp_path):
    figures = reset_test(tmp_path)
    assert figures["unknown_outputs"] == 0
    assert figures["words"] > 10


def test_reset_test_catches_an_unreset_register(tmp_path):
    design = tmp_path / "decimator.sv"
    source = (ROOT / "rtl" / "decimator.sv").read_text()
    design.write_text(source.replace("                delay[k] <= '0;\n", ""))
    assert design.read_text() != source
    assert reset_test(tmp_path, design)["unknown_outputs"] > 0


def test_reset_command_without_folder_fails():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "decimator_reset.py")], capture_output=True,
                            text=True, cwd=ROOT, env={"PATH": "/usr/bin:/bin:/usr/local/bin"})
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
