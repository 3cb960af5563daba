import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from noisefold import (contributors, device_densities, fold, inband_power, read_raw, refer_from_branch, refer_to_input,
                       referred_contributors, sampling_ktc)

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "noisefold.py"
FS = 400e3
S0 = 4e-16


def flat(bandwidth, points=4001):
    freq = np.concatenate([np.geomspace(1, bandwidth, points), [bandwidth * 1.000001]])
    psd = np.where(freq <= bandwidth, S0, 0.0)
    return freq, psd


def test_flat_psd_folds_to_2_s0_b_over_fs():
    bandwidth = 60.3 * FS
    _, folded = fold(*flat(bandwidth), FS)
    assert folded == pytest.approx(2 * S0 * bandwidth / FS, rel=0.01)
    assert inband_power(*flat(bandwidth)) == pytest.approx(2 * S0 * bandwidth / FS * 4e3, rel=0.01)


def test_folding_keeps_the_power():
    freq = np.geomspace(1, 1e9, 20001)
    psd = S0 / (1 + (freq / 3e6) ** 2)
    grid = np.linspace(0, FS / 2, 2001)
    _, folded = fold(freq, psd, FS, grid)
    assert np.trapezoid(folded, grid) == pytest.approx(np.trapezoid(psd, freq), rel=0.01)


def test_input_referral_with_known_beta():
    beta, cp, cs = 0.6, 0.2e-12, 1e-12
    assert refer_to_input(S0, beta, cp, cs) == pytest.approx(S0 * 0.36 * 1.44, rel=1e-12)

    # the same through the folding, against a hand value that holds beta^2 = 0.36
    bandwidth = 20.5 * FS
    freq, psd = flat(bandwidth)
    expected = 2 * S0 * bandwidth / FS * 4e3 * 0.36 * 1.44
    assert inband_power(freq, refer_to_input(psd, beta, cp, cs)) == pytest.approx(expected, rel=0.01)


def test_ktc_at_358_k_and_1_pf():
    assert np.sqrt(sampling_ktc(1e-12, 358.0)) == pytest.approx(14.06e-6, rel=0.005)


def test_command_line(tmp_path):
    freq, psd = flat(20.5 * FS)
    path = tmp_path / "onoise.txt"
    np.savetxt(path, np.column_stack([freq, psd]))
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), "--beta", "0.6", "--cp", "0.2e-12",
                             "--cs", "1e-12", "--temperature", "358"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = {name: float(number) for name, number in (line.split(" = ") for line in result.stdout.splitlines())}
    ota = np.sqrt(2 * S0 * 20.5 * 4e3 * 0.36 * 1.44) * 1e6
    assert figures["ota_noise_uvrms"] == pytest.approx(ota, rel=0.01)
    assert figures["ktc_noise_uvrms"] == pytest.approx(14.06, rel=0.005)
    assert figures["input_noise_uvrms"] == pytest.approx(np.hypot(ota, 14.06), rel=0.01)


def test_command_line_rejects_a_bad_file(tmp_path):
    path = tmp_path / "onoise.txt"
    path.write_text("1e3 1e-16\n2e3 nan\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), "--beta", "0.6", "--cp", "0",
                             "--cs", "1e-12", "--temperature", "300"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "noisefold:" in result.stderr


def write_raw(path, names, rows):
    lines = ["Title: noise", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.9e}")
        lines += [f"\t{value:.9e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_contributors_keep_device_totals_and_their_sum(tmp_path):
    freq = np.geomspace(1e3, 50e6, 801)
    load, pair = np.sqrt(3 * S0) * np.ones_like(freq), np.sqrt(S0) * np.ones_like(freq)
    names = ["frequency", "onoise_spectrum", "onoise_n.x.xm5.nsg13_lv_pmos", "onoise_n.x.xm5.nsg13_lv_pmos_flicker",
             "onoise_n.x.xm5.nsg13_lv_pmos_idid", "onoise_n.x.xm1.nsg13_lv_nmos", "onoise_rz"]
    rows = np.column_stack([freq, 2 * pair, load, np.sqrt(2 * S0) * np.ones_like(freq), pair, pair, 0 * freq])
    write_raw(tmp_path / "noise.raw", names, rows)

    read, values = read_raw(tmp_path / "noise.raw")
    assert read == names
    densities = device_densities(read, values)
    assert sorted(densities) == ["n.x.xm1.nsg13_lv_nmos", "n.x.xm5.nsg13_lv_pmos", "rz"]

    ranked = contributors(freq, densities, lambda psd: refer_to_input(psd, 0.5, 0, 1))
    assert [device for device, _ in ranked] == ["n.x.xm5.nsg13_lv_pmos", "n.x.xm1.nsg13_lv_nmos", "rz"]
    assert ranked[0][1] == pytest.approx(3 * ranked[1][1], rel=1e-9)
    total = inband_power(freq, refer_to_input(values[:, 1] ** 2, 0.5, 0, 1))
    assert sum(power for _, power in ranked) == pytest.approx(total, rel=1e-6)

    flicker = dict(contributors(freq, device_densities(read, values, generator="_flicker"), lambda psd: psd))
    assert list(flicker) == ["n.x.xm5.nsg13_lv_pmos"]


def test_branch_and_summing_sources_take_their_own_gain():
    cr, cs, cg, cp = 2.2e-12, 1e-12, 0.05e-12, 0.3e-12
    beta = cr / (cr + cs + cg + cp)
    bandwidth = 20.5 * FS
    freq, psd = flat(bandwidth)
    density = np.sqrt(psd)
    densities = {"xres1.xmt2p": density, "xres1.xota.xm1": density}
    ranked = referred_contributors(freq, densities, {"xres1.xmt2p"},
                                   lambda out: refer_to_input(out, beta, cp, cs), lambda out: refer_from_branch(out, cr, cs))
    folded = 2 * S0 * bandwidth / FS * 4e3

    # a top-plate switch reaches y1 with Cs/Cr, so it comes back with (Cr/Cs)^2 = 4.84
    assert dict(ranked)["xres1.xmt2p"] == pytest.approx(folded * 4.84, rel=0.01)
    assert dict(ranked)["xres1.xota.xm1"] == pytest.approx(folded * beta**2 * 1.69, rel=0.01)
    assert [device for device, _ in ranked] == ["xres1.xmt2p", "xres1.xota.xm1"]


def test_ranking_follows_the_referred_power_in_both_orders():
    freq = np.geomspace(1e3, 50e6, 801)
    small, large = np.sqrt(S0) * np.ones_like(freq), np.sqrt(4 * S0) * np.ones_like(freq)
    unity, half = (lambda out: out), (lambda out: out / 16)

    ranked = referred_contributors(freq, {"a": small, "b": large}, {"b"}, unity, half)
    assert [device for device, _ in ranked] == ["a", "b"]
    assert ranked[0][1] == pytest.approx(4 * ranked[1][1], rel=1e-9)

    ranked = referred_contributors(freq, {"a": small, "b": large}, {"a"}, unity, half)
    assert [device for device, _ in ranked] == ["b", "a"]
    assert ranked[0][1] == pytest.approx(64 * ranked[1][1], rel=1e-9)
