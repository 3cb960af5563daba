import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from budget import capacitor_zeros, capacitors_from_netlists, cmim, coefficients, design, ktc_corners, \
    leaks, peak_sqnr, picofarads, value, without_cg, worst
from loop import CARRIER, FS, out_of_band_gain, realized_ntf, to_bandpass

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "capacitors.spice"
UNIT = 1.5e-3 * 64 + 40e-6 * 32
CORNERS = [{"name": "ff_hot", "temp": 85, "cap": "bcs"}, {"name": "ss_cold", "temp": -40, "cap": "wcs"}]


@pytest.fixture(scope="module")
def loop_design():
    return design(4096)


def synthesized_zeros(d):
    zeros = to_bandpass(d["zeros"])
    return np.sort(np.angle(zeros[np.angle(zeros) > 0])) / (2 * np.pi) * FS


def test_zeros_from_capacitor_ratios_equal_synthesized(loop_design):
    frequencies, radius = capacitor_zeros(loop_design["caps"])
    assert frequencies == pytest.approx(synthesized_zeros(loop_design), abs=0.05)
    assert frequencies - CARRIER == pytest.approx([-1154.7, 1154.7], abs=0.1)

    # two delaying resonators put the zeros just outside the unit circle, at (1 + g)^(1/4)
    assert radius == pytest.approx((1 + loop_design["g"]) ** 0.25, abs=1e-5)
    assert radius - 1 < 5e-4


def test_out_of_band_gain(loop_design):
    assert out_of_band_gain(loop_design["zeros"], loop_design["poles"]) == pytest.approx(1.55, abs=1e-6)
    assert out_of_band_gain(*realized_ntf(*coefficients(loop_design["caps"]))) < 1.6


def test_removing_cg_moves_zeros_to_carrier_and_costs_sqnr(loop_design):
    caps = without_cg(loop_design["caps"])
    assert capacitor_zeros(caps)[0] == pytest.approx([CARRIER, CARRIER], abs=1e-6)
    with_cg = peak_sqnr(loop_design["caps"], 16384)[0]
    assert with_cg > 66
    assert peak_sqnr(caps, 16384)[0] < with_cg - 2


def test_swings_hold_near_target(loop_design):
    _, _, swing1, swing2 = peak_sqnr(loop_design["caps"], 8192)
    assert swing1 == pytest.approx(0.4, abs=0.03)
    assert swing2 == pytest.approx(0.4, abs=0.03)


def test_worst_in_both_orders():
    assert worst({"tt": 13.0, "ff_hot": 15.0}) == ("ff_hot", 15.0)
    assert worst({"ff_hot": 15.0, "tt": 13.0}) == ("ff_hot", 15.0)


def test_ktc_takes_the_smaller_side_in_both_orders(tmp_path):
    straight = capacitors_from_netlists([CASE])
    swapped_path = tmp_path / "swapped.spice"
    swapped_path.write_text(CASE.read_text().replace("xcs_p inp", "xcs_q inp").replace("xcs_n inn", "xcs_p inn")
                            .replace("xcs_q inp", "xcs_n inp"))
    swapped = capacitors_from_netlists([swapped_path])
    assert picofarads(swapped["cs1"]["p"]) == pytest.approx(9 * UNIT)

    smaller = {"cs1": {"p": cmim(8, 8, 9)}}
    expected = ktc_corners(smaller, CORNERS)
    assert ktc_corners(straight, CORNERS) == pytest.approx(expected)
    assert ktc_corners(swapped, CORNERS) == pytest.approx(expected)
    assert worst(expected)[0] == "ff_hot"


def test_ktc_at_ff_hot():
    noise = ktc_corners({"cs1": {"p": cmim(8, 8, 10)}}, CORNERS)
    cs = (0.9 * 1.5e-3 * 640 + 40e-6 * 320) * 1e-12
    assert noise["ff_hot"] == pytest.approx(1e6 * np.sqrt(2 * 1.380649e-23 * 358.15 / (cs * 50)), rel=1e-9)


def test_netlist_parser():
    caps = capacitors_from_netlists([CASE])
    assert set(caps) == {"cs1", "cr1", "cg", "cs2", "cr2", "cu", "c1", "c2"}
    assert value(caps, "cs1") == pytest.approx(9.5 * UNIT)
    assert value(caps, "cr1") == pytest.approx(23 * UNIT)
    assert value(caps, "cs2") == pytest.approx(3 * UNIT)
    assert value(caps, "cr2") == pytest.approx(5 * UNIT)
    cg = 1.5e-3 * 1.655 * 1.865 + 40e-6 * 2 * (1.655 + 1.865)
    assert value(caps, "cg") == pytest.approx(cg)
    assert value(caps, "c2") == pytest.approx(1.5e-3 * 7.805 * 7.86 + 80e-6 * (7.805 + 7.86))


def test_netlist_matches_design_ratios(loop_design):
    caps = capacitors_from_netlists([CASE])
    caps["cs1"] = {side: cmim(8, 8, 10) for side in "pn"}
    k1, k2, b1, b2, gp = coefficients(caps)
    assert (k1, k2) == pytest.approx((loop_design["k1"], loop_design["k2"]))
    assert (b1, b2) == pytest.approx((loop_design["b1"], loop_design["b2"]), rel=1e-3)


def test_netlist_without_numbers_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text("xcs_p a b cap_cmim w={wunit} l=8u\n")
    with pytest.raises(ValueError, match="line 1"):
        capacitors_from_netlists([path])


def test_finite_gain_moves_the_pole_about_0_3_over_a(loop_design):
    leak1, _ = leaks(loop_design["caps"], 60)
    assert (1 - np.sqrt(1 - leak1)) * 1e3 == pytest.approx(0.3, abs=0.05)


def run_budget(*extra):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "budget.py"), "--samples", "2048", *extra],
                          capture_output=True, text=True)


def test_command_line_with_netlist():
    result = run_budget("--netlist", str(CASE))
    assert result.returncode == 0, result.stderr
    assert "from netlist" in result.stdout
    assert "input_noise: max 40 uVrms" in result.stdout


def test_command_line_fails_without_limits(tmp_path):
    result = run_budget("--limits", str(tmp_path / "absent.toml"))
    assert result.returncode != 0
    assert "budget:" in result.stderr


def test_command_line_fails_on_a_netlist_without_capacitors(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing here\n")
    result = run_budget("--netlist", str(path))
    assert result.returncode != 0
    assert "no capacitor" in result.stderr


def test_command_line_with_a_noise_file(tmp_path):
    path = tmp_path / "onoise.txt"
    np.savetxt(path, [[1.0, 1e-15], [1e8, 1e-15]])
    result = run_budget("--ota-noise", str(path))
    assert result.returncode == 0, result.stderr
    line = next(line for line in result.stdout.splitlines() if "OTA1" in line)
    assert "folded .noise estimate" in line


def test_extracted_units_grouped_by_plates():
    caps = capacitors_from_netlists([ROOT / "tests" / "cases" / "extracted_resonator1.spice"])
    assert set(caps) == {"cs1", "cr1", "cg"}
    assert value(caps, "cs1") == pytest.approx(2 * UNIT)
    cg = 1.5e-3 * 1.655 * 1.865 + 40e-6 * 2 * (1.655 + 1.865)
    assert caps["cg"]["p"].wiring == pytest.approx(1e-3)
    assert caps["cg"]["n"].wiring == pytest.approx(2e-3)
    assert value(caps, "cg") == pytest.approx(cg + 1.5e-3)
    assert caps["cr1"]["p"].wiring == pytest.approx(0.2e-3)
    assert value(caps, "cr1") == pytest.approx(UNIT + 0.1e-3)
