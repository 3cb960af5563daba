#!/usr/bin/env python3
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

# name, process, vdd, temp, passives (None keeps the typical passives)
CORNERS = [
    ("ss_cold_hv", "ss", 1.32, -40, "wcs"),
    ("ff_hot_lv", "ff", 1.08, 85, "bcs"),
    ("ff_cold_wcs", "ff", 1.32, -40, "wcs"),
    ("ss_hot_bcs", "ss", 1.08, 85, "bcs"),
    ("sf_cold", "sf", 1.08, -40, None),
    ("sf_hot", "sf", 1.08, 85, None),
    ("fs_cold", "fs", 1.08, -40, None),
    ("fs_hot", "fs", 1.08, 85, None),
]

BENCHES = [
    "ota1_dc", "ota1_ac", "ota2_ac", "resonator1_step", "resonator1_p1step",
    "resonator1_loop", "resonator2_loop", "switch", "bootstrap", "booster",
    "comparator", "clock_gen", "clock_gen_start", "clock_tree",
]

# checks that a bench makes itself: figure and the value it must print
SELF_CHECKS = {
    "comparator": {"errors": 0, "decisions": 8},
    "clock_gen_start": {"sequence_errors": 0, "start_states": 4, "checked_periods": 28},
}

MORE = re.compile(r" and \d+ more$")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
FIGURE = re.compile(r"^(\w+)=([-+.\w]+)$")
ROW = re.compile(r"^row (\w+), ([^:]+): (\S+) (\S+) \(([^)]*)\) at (\S+)")


def write_config(path, include):
    lines = [f'include = "{include}"', ""]
    for name, process, vdd, temp, passives in CORNERS:
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}",
                  f"temp = {temp}"]
        if passives:
            lines += [f'res = "{passives}"', f'cap = "{passives}"', f'hbt = "{passives}"']
        lines += ["params = {vrefp = 0.9, vrefn = 0.3, vcm = 0.6}", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


def read_printed(path):
    """Every figure that the testbench printed, where signoff shortened its own line."""
    figures = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        return figures
    for line in lines:
        match = PRINTED.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def read_run(log_path, status_path, bench, corner):
    """Figures, row verdicts and failures of one signoff sim run."""
    run = {"figures": {}, "rows": [], "failures": []}
    try:
        text = Path(log_path).read_text()
        status = Path(status_path).read_text().strip()
    except OSError as error:
        run["failures"].append(f"no record of the run ({error.strerror})")
        return run

    head = f"{bench} {corner}: "
    messages = []
    for line in text.splitlines():
        if line.startswith(head):
            printed = line[len(head):]
            more = MORE.search(printed)
            if more:
                printed = printed[:more.start()]
                run["figures"].update(read_printed(Path(log_path).with_suffix("") / "spec" / bench / corner / "run.log"))
            items = [FIGURE.match(item) for item in printed.split(", ")]
            if all(items):
                for item in items:
                    try:
                        run["figures"][item.group(1)] = float(item.group(2))
                    except ValueError:
                        run["figures"][item.group(1)] = item.group(2)
            else:
                messages.append(line[len(head):])
        match = ROW.match(line)
        if match:
            row, verdict, value, unit, limit, where = match.groups()
            run["rows"].append((row, verdict, value, unit, limit))
            if not verdict.startswith("met"):
                run["failures"].append(f"row {row} {verdict}: {value} {unit} ({limit})")

    if messages:
        run["failures"].append(f"the run did not finish: {messages[0]}")
    elif status != "0" and not run["failures"]:
        run["failures"].append(f"the run did not finish (exit status {status})")
    elif not run["figures"]:
        run["failures"].append("the run printed no figure")
    for name, wanted in SELF_CHECKS.get(bench, {}).items():
        value = run["figures"].get(name)
        if value is None:
            run["failures"].append(f"{name} not printed")
        elif value != wanted:
            run["failures"].append(f"{name} = {number(value)}, expected {wanted}")
    return run


def number(value):
    if isinstance(value, str):
        return value
    if math.isnan(value):
        return "nan"
    return f"{value:.4g}"


def read_rows(limits_path):
    """Rows of the limits file that hold at every corner, by figure."""
    with open(limits_path, "rb") as handle:
        specification = tomllib.load(handle)
    rows = {}
    for row in specification.get("spec", []):
        if row.get("stretch") or row.get("corners") or row.get("samples"):
            continue
        bound = " and ".join(f"{word} {row[key]:g}" for key, word in (("min", "at least"), ("max", "at most"))
                             if key in row)
        rows[row["figure"]] = (row["name"], f"{bound} {row.get('unit', '')}".strip())
    return rows


def table(folder, benches, corners, rows):
    failures = []
    for bench in benches:
        runs = {corner: read_run(Path(folder) / f"{bench}-{corner}.log",
                                 Path(folder) / f"{bench}-{corner}.status", bench, corner)
                for corner in corners}
        names = []
        for run in runs.values():
            names += [name for name in run["figures"] if name not in names]

        # a row that signoff did not judge where its figure was printed is a failure too
        for corner, run in runs.items():
            judged = {row for row, *_ in run["rows"]}
            for name in run["figures"]:
                row = rows.get(f"{bench}.{name}")
                if row and row[0] not in judged:
                    run["failures"].append(f"row {row[0]} was not judged")

        print(f"\n{bench}\n")
        print("| figure | " + " | ".join(corners) + " | judged by |")
        print("|---|" + "---|" * len(corners) + "---|")
        for name in names:
            cells = [number(runs[c]["figures"][name]) if name in runs[c]["figures"] else "-"
                     for c in corners]
            judge = ""
            if f"{bench}.{name}" in rows:
                judge = "row {}, {}".format(*rows[f"{bench}.{name}"])
            if name in SELF_CHECKS.get(bench, {}):
                judge = f"testbench check, {SELF_CHECKS[bench][name]}"
            print(f"| {name} | " + " | ".join(cells) + f" | {judge} |")
        for corner in corners:
            failures += [f"{bench} at {corner}: {reason}" for reason in runs[corner]["failures"]]

    print()
    if failures:
        print(f"crossed: {len(failures)} failed")
        for failure in failures:
            print(f"  {failure}")
        return 1
    print(f"crossed: every run passed ({len(benches)} testbenches, {len(corners)} corners)")
    return 0


def main():
    parser = argparse.ArgumentParser(description="Crossed corners outside CI.")
    commands = parser.add_subparsers(dest="command", required=True)
    config = commands.add_parser("config", help="write the configuration with the crossed corners")
    config.add_argument("out")
    config.add_argument("--include", default="signoff/modulator.toml")
    commands.add_parser("corners", help="print the crossed corner names")
    commands.add_parser("benches", help="print the bench names")
    report = commands.add_parser("table", help="print the figures and exit non-zero on a failure")
    report.add_argument("folder")
    report.add_argument("--limits", default="signoff/modulator.limits.toml")
    report.add_argument("--benches", nargs="+", default=BENCHES)
    report.add_argument("--corners", nargs="+", default=[name for name, *_ in CORNERS])
    args = parser.parse_args()

    if args.command == "config":
        write_config(args.out, args.include)
    elif args.command == "corners":
        print(" ".join(name for name, *_ in CORNERS))
    elif args.command == "benches":
        print(" ".join(BENCHES))
    else:
        try:
            rows = read_rows(args.limits)
        except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
            sys.exit(f"crossed: cannot read the rows of {args.limits}: {error}")
        sys.exit(table(args.folder, args.benches, args.corners, rows))


if __name__ == "__main__":
    main()
