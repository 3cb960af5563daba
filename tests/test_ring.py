import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ring import coupled_ring, model_coefficients, ring, stored_values

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "ring.py"
NETLISTS = [str(ROOT / "blocks" / "resonator1.spice"), str(ROOT / "blocks" / "resonator2.spice")]


def placed(pattern, packet=9, periods=30):
    values = np.zeros(periods)
    for use, value in enumerate(pattern):
        values[packet + 2 * use] = value
    return values


def geometric(loss_pct, uses=8, first=0.1):
    return [first * (-(1 - loss_pct / 100)) ** use for use in range(uses + 1)]


def test_stored_values_take_every_second_row():
    values = placed(geometric(0.3))
    assert stored_values(values, 9, 8) == pytest.approx(geometric(0.3))


def test_lossless_ring():
    errors, per_use, loss = ring(np.array(geometric(0)))
    assert errors == 0
    assert per_use == pytest.approx(np.zeros(8), abs=1e-12)
    assert loss == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("loss_pct", [0.05, 0.38, 2.0])
def test_known_loss_is_found(loss_pct):
    # rel 1 % keeps a factor of two or a swapped sign far outside
    errors, per_use, loss = ring(np.array(geometric(loss_pct)))
    assert errors == 0
    assert per_use == pytest.approx(np.full(8, loss_pct), rel=1e-9)
    assert loss == pytest.approx(loss_pct, rel=0.01)


def test_growing_ring_gives_a_negative_loss():
    _, per_use, loss = ring(np.array(geometric(-0.3)))
    assert per_use == pytest.approx(np.full(8, -0.3), rel=1e-9)
    assert loss == pytest.approx(-0.3, rel=0.01)


def test_loss_that_grows_use_by_use_is_averaged():
    steps = 0.1 * np.arange(1, 9)
    values = [0.1]
    for step in steps:
        values.append(-values[-1] * (1 - step / 100))
    _, per_use, loss = ring(np.array(values))
    assert per_use == pytest.approx(steps, rel=1e-9)
    assert loss == pytest.approx(steps.mean(), rel=0.02)


def test_one_bad_use_does_not_set_the_figure():
    values = geometric(0.1)
    values[4:] = [value * 0.98 for value in values[4:]]
    _, per_use, loss = ring(np.array(values))
    assert per_use[3] == pytest.approx(2.098, rel=1e-3)
    assert 0.1 < loss < 0.6


def test_same_sign_return_is_counted():
    # the fault of a pair that returns in the wiring it was stored in
    errors, _, _ = ring(np.full(9, 0.1))
    assert errors == 8


def test_short_run_is_refused():
    with pytest.raises(ValueError, match="holds 4 uses"):
        stored_values(placed(geometric(0))[:18], 9, 8)


def test_empty_packet_is_refused():
    with pytest.raises(ValueError, match="stored nothing"):
        stored_values(np.zeros(30), 9, 8)


def test_uncoupled_model_keeps_its_value():
    y1 = coupled_ring(10 / 23, 0.6, 0.0, 30, 9)
    _, per_use, loss = ring(stored_values(y1, 9, 8))
    assert per_use == pytest.approx(np.zeros(8), abs=1e-12)
    assert y1[9] == pytest.approx(-1)


def test_coupled_model_loses_g_more_every_use():
    k1, k2, gp = model_coefficients(NETLISTS)
    assert (k1, k2) == pytest.approx((10 / 23, 0.6))
    assert gp == pytest.approx(0.00505, rel=0.01)
    _, per_use, _ = ring(stored_values(coupled_ring(k1, k2, gp, 30, 9), 9, 8))
    assert per_use[0] == pytest.approx(0, abs=1e-12)
    assert per_use[1] == pytest.approx(k1 * k2 * gp * 100, rel=1e-9)
    assert np.diff(per_use) == pytest.approx(np.full(7, 0.133), abs=0.01)


def test_model_leak_adds_to_the_coupled_loss():
    k1, k2, gp = model_coefficients(NETLISTS)
    plain = ring(stored_values(coupled_ring(k1, k2, gp, 30, 9), 9, 8))[2]
    leaky = ring(stored_values(coupled_ring(k1, k2, gp, 30, 9, leak1=0.001), 9, 8))[2]
    assert leaky - plain == pytest.approx(0.1, rel=0.05)


def rows(values, start=1.265e-6):
    return "".join(f"{start + n * 2.5e-6:.6e} {value:.6e}\n" for n, value in enumerate(values))


def run(tmp_path, text, *extra):
    path = tmp_path / "ring.txt"
    if text is not None:
        path.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(path), "--packet", "9", "--uses", "8",
                           "--limit-pct", "0.33", *extra], capture_output=True, text=True, cwd=ROOT)


def figures(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


def test_small_loss_passes_and_prints_each_use(tmp_path):
    done = run(tmp_path, rows(placed(geometric(0.05))))
    assert done.returncode == 0, done.stderr
    printed = figures(done.stdout)
    assert printed["ring_sign_errors"] == 0
    assert printed["ring_loss_pct"] == pytest.approx(0.05, abs=1e-4)
    assert [printed[f"ring_use{use}_pct"] for use in range(1, 9)] == pytest.approx(np.full(8, 0.05), abs=1e-4)
    assert printed["ring_packet_mv"] == pytest.approx(100)


@pytest.mark.parametrize("loss_pct", [0.38, -0.38])
def test_loss_or_growth_over_the_limit_fails(tmp_path, loss_pct):
    done = run(tmp_path, rows(placed(geometric(loss_pct))))
    assert done.returncode != 0
    assert f"ring_loss_pct = {loss_pct:.4f}" in done.stdout
    assert "the limit is 0.33 %" in done.stderr


def test_wrong_sequence_exits_non_zero(tmp_path):
    done = run(tmp_path, rows(placed([0.1] * 9)))
    assert done.returncode != 0
    assert "ring_sign_errors = 8" in done.stdout
    assert "kept its sign in 8 of 8 uses" in done.stderr


def test_coupled_run_is_judged_against_the_model(tmp_path):
    k1, k2, gp = model_coefficients(NETLISTS)
    values = 0.1 * coupled_ring(k1, k2, gp, 30, 9, leak1=0.0005)
    model = [f"--model={netlist}" for netlist in NETLISTS]
    done = run(tmp_path, rows(values), "--name", "pair_ring", *model)
    assert done.returncode == 0, done.stderr
    printed = figures(done.stdout)
    assert printed["pair_ring_excess_pct"] == pytest.approx(0.05, abs=0.005)
    assert printed["pair_ring_loss_pct"] == pytest.approx(printed["pair_ring_model_loss_pct"] + 0.05, abs=0.005)
    assert printed["pair_ring_model_use2_pct"] == pytest.approx(0.1317, abs=1e-3)

    # the same run without the model is over the limit
    alone = run(tmp_path, rows(values), "--name", "pair_ring")
    assert alone.returncode != 0


def test_missing_file_fails_clearly(tmp_path):
    done = run(tmp_path, None)
    assert done.returncode != 0
    assert done.stderr.startswith("ring: cannot read")


@pytest.mark.parametrize("text, message", [
    ("", "holds 0 uses"),
    ("0 1\n2.5e-6\n", "expected 2 columns"),
    ("0 x\n", "not a number"),
    ("0 1\n1e-6 2\n", "one clock period"),
    ("0 nan\n", "NaN"),
])
def test_garbled_file_fails_clearly(tmp_path, text, message):
    done = run(tmp_path, text)
    assert done.returncode != 0
    assert done.stderr.startswith("ring:")
    assert message in done.stderr


def test_missing_model_netlist_fails_clearly(tmp_path):
    done = run(tmp_path, rows(placed(geometric(0))), "--model", str(tmp_path / "none.spice"))
    assert done.returncode != 0
    assert done.stderr.startswith("ring:")
