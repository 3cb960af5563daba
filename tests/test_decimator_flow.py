import subprocess
import tempfile
from pathlib import Path

import pytest

FIGURES = Path(__file__).resolve().parent.parent / "flow" / "decimator_figures.tcl"
SLACK = "cells = 5400\nflip_flops = 459\nsetup_slack_slow = {}\nsetup_slack_fast = {}\n" \
        "hold_slack_slow = {}\nhold_slack_fast = {}\n"


def tcl(body):
    # tclsh does not stop on an error in a script read from its standard input
    with tempfile.NamedTemporaryFile("w", suffix=".tcl") as script:
        script.write(f"source {FIGURES}\n{body}\n")
        script.flush()
        result = subprocess.run(["tclsh", script.name], capture_output=True, text=True)
    return result.returncode, result.stdout.strip(), result.stderr


def figures(text):
    status, output, error = tcl(f"puts [slack_figures {{{text}}}]")
    assert status == 0, error
    values = output.split()
    return dict(zip(values[::2], values[1::2]))


def test_worst_slack_in_both_orders():
    first = figures(SLACK.format(12.5, 31.0, 0.4, 0.2))
    assert float(first["setup_slack"]) == 12.5 and float(first["hold_slack"]) == 0.2
    second = figures(SLACK.format(31.0, 12.5, 0.2, 0.4))
    assert float(second["setup_slack"]) == 12.5 and float(second["hold_slack"]) == 0.2


def test_negative_slack_is_the_worst():
    values = figures(SLACK.format(-0.3, 12.0, 0.1, -0.02))
    assert float(values["setup_slack"]) == -0.3 and float(values["hold_slack"]) == -0.02


@pytest.mark.parametrize("text", [
    SLACK.format(12.5, 31.0, 0.4, 0.2).replace("hold_slack_fast = 0.2\n", ""),
    SLACK.format(12.5, "x", 0.4, 0.2),
    SLACK.format(12.5, 31.0, "1e+30", 0.2),
    SLACK.format(12.5, 31.0, "NaN", 0.2),
    SLACK.format(12.5, 31.0, 0.4, 0.2) + "setup_slack_slow = 3.0\n",
    SLACK.format(12.5, 31.0, 0.4, 0.2).replace("cells = 5400", "cells = 5.4e3"),
])
def test_missing_garbled_or_repeated_figure_fails(text):
    status, _, error = tcl(f"slack_figures {{{text}}}")
    assert status != 0
    assert "slack" in error or "cells" in error


def test_route_violations(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert tcl(f"puts [route_violations {report}]")[1] == "0"
    report.write_text("violation type: Short\n  srcs: net1 net2\nviolation type: Metal2 spacing\n  srcs: net3\n")
    assert tcl(f"puts [route_violations {report}]")[1] == "2"


def test_missing_route_report_fails(tmp_path):
    status, _, error = tcl(f"route_violations {tmp_path / 'absent.rpt'}")
    assert status != 0
    assert "missing" in error
