import subprocess
import sys
import tomllib
from pathlib import Path

from crossed import CORNERS, read_rows, table, write_config

ROOT = Path(__file__).resolve().parent.parent
ROWS = {"ota1_dc.gain_db": ("ota1_gain", "at least 60 dB")}


def record(folder, bench, corner, text, status=0):
    (folder / f"{bench}-{corner}.log").write_text(text)
    (folder / f"{bench}-{corner}.status").write_text(f"{status}\n")


def test_passing_runs(tmp_path, capsys):
    record(tmp_path, "ota1_dc", "sf_cold",
           "ota1_dc sf_cold: supply_ua=30.1, gain_db=75.6\n"
           "row ota1_gain, met on the schematic: 75.6 dB (at least 60) at sf_cold\n")
    record(tmp_path, "comparator", "sf_cold", "comparator sf_cold: decisions=8, errors=0\n")
    assert table(tmp_path, ["ota1_dc", "comparator"], ["sf_cold"], ROWS) == 0
    output = capsys.readouterr().out
    assert "| gain_db | 75.6 | row ota1_gain, at least 60 dB |" in output
    assert "| errors | 0 | testbench check, 0 |" in output


def test_missed_row_fails(tmp_path, capsys):
    record(tmp_path, "ota1_dc", "fs_hot",
           "ota1_dc fs_hot: gain_db=58.2\n"
           "row ota1_gain, missed on the schematic: 58.2 dB (at least 60) at fs_hot\n", status=1)
    assert table(tmp_path, ["ota1_dc"], ["fs_hot"], ROWS) == 1
    assert "ota1_dc at fs_hot: row ota1_gain missed on the schematic" in capsys.readouterr().out


def test_row_not_judged_fails(tmp_path, capsys):
    record(tmp_path, "ota1_dc", "fs_hot", "ota1_dc fs_hot: gain_db=70\n")
    assert table(tmp_path, ["ota1_dc"], ["fs_hot"], ROWS) == 1
    assert "row ota1_gain was not judged" in capsys.readouterr().out


def test_bench_check_fails(tmp_path, capsys):
    record(tmp_path, "comparator", "sf_hot", "comparator sf_hot: decisions=8, errors=1\n")
    record(tmp_path, "clock_gen_start", "sf_hot",
           "clock_gen_start sf_hot: start_states=4, checked_periods=28\n")
    assert table(tmp_path, ["comparator", "clock_gen_start"], ["sf_hot"], ROWS) == 1
    output = capsys.readouterr().out
    assert "errors = 1, expected 0" in output
    assert "sequence_errors not printed" in output


def test_unfinished_run_fails(tmp_path, capsys):
    record(tmp_path, "switch", "ff_hot_lv",
           "switch ff_hot_lv: the measure vs1 found nothing, and other figures rest on it\n", status=1)
    assert table(tmp_path, ["switch"], ["ff_hot_lv"], ROWS) == 1
    assert "the run did not finish: the measure vs1 found nothing" in capsys.readouterr().out


def test_stop_message_is_no_figure(tmp_path, capsys):
    record(tmp_path, "resonator1_step", "fs_cold",
           "resonator1_step fs_cold: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.29945e-06, "
           "timestep = 1.25e-21: trouble with node \"vrefp\"\n", status=1)
    assert table(tmp_path, ["resonator1_step"], ["fs_cold"], ROWS) == 1
    output = capsys.readouterr().out
    assert "| time" not in output
    assert "resonator1_step at fs_cold: the run did not finish: ngspice: doAnalyses" in output


def test_shortened_line_read_from_the_run_log(tmp_path, capsys):
    record(tmp_path, "comparator", "fs_hot", "comparator fs_hot: vsupply=1.08, ts0=1.2475e-06 and 2 more\n")
    run_folder = tmp_path / "comparator-fs_hot" / "spec" / "comparator" / "fs_hot"
    run_folder.mkdir(parents=True)
    (run_folder / "run.log").write_text("ts0                 =  1.247501e-06\n"
                                        "decisions = 8.0000000000e+00\nerrors = 2.0000000000e+00\n")
    assert table(tmp_path, ["comparator"], ["fs_hot"], ROWS) == 1
    output = capsys.readouterr().out
    assert "| decisions | 8 |" in output
    assert "errors = 2, expected 0" in output


def test_missing_record_fails(tmp_path, capsys):
    assert table(tmp_path, ["booster"], ["ss_cold_hv"], ROWS) == 1
    assert "booster at ss_cold_hv: no record of the run" in capsys.readouterr().out


def test_rows_of_the_limits_file():
    rows = read_rows(ROOT / "signoff" / "modulator.limits.toml")
    assert rows["ota1_dc.gain_db"] == ("ota1_gain", "at least 60 dB")
    assert rows["resonator1_step.settle_ns"] == ("resonator1_settling", "at most 800 ns")
    assert "modulator.power_uw" not in rows


def test_config_has_every_corner(tmp_path):
    write_config(tmp_path / "crossed.toml", "signoff/modulator.toml")
    with open(tmp_path / "crossed.toml", "rb") as handle:
        config = tomllib.load(handle)
    assert config["include"] == "signoff/modulator.toml"
    assert [corner["name"] for corner in config["corner"]] == [name for name, *_ in CORNERS]
    ss_hot_bcs = next(corner for corner in config["corner"] if corner["name"] == "ss_hot_bcs")
    assert (ss_hot_bcs["process"], ss_hot_bcs["vdd"], ss_hot_bcs["temp"], ss_hot_bcs["cap"]) == ("ss", 1.08, 85, "bcs")


def test_garbled_limits_fail(tmp_path):
    (tmp_path / "limits.toml").write_text("[[spec]\nname = ")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "crossed.py"), "table", str(tmp_path),
                             "--limits", str(tmp_path / "limits.toml")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read the rows" in result.stderr
