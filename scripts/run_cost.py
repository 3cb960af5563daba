#!/usr/bin/env python3
import argparse
import sys

FIELDS = {
    "Transient iterations": "newton_iterations",
    "Transient timepoints": "time_points",
    "Transient analysis time": "cpu_s",
}


def read_cost(path):
    """Newton iterations, time points and CPU seconds from ngspice's rusage output."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}")

    figures = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        name, separator, value = line.partition("=")
        if not separator or name.strip() not in FIELDS:
            raise ValueError(f"{path} line {number}: unexpected line {line.strip()!r}")
        try:
            figures[FIELDS[name.strip()]] = float(value)
        except ValueError:
            raise ValueError(f"{path} line {number}: not a number: {value.strip()!r}")

    missing = [figure for figure in FIELDS.values() if figure not in figures]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    if figures["time_points"] <= 0:
        raise ValueError(f"{path}: no time point was taken")
    return figures


def main():
    parser = argparse.ArgumentParser(description="Print the cost of an ngspice transient run.")
    parser.add_argument("cost", help="output of 'rusage traniter tranpoints trantime'")
    args = parser.parse_args()
    try:
        figures = read_cost(args.cost)
    except ValueError as error:
        sys.exit(f"run_cost: {error}")

    print(f"cpu_s = {figures['cpu_s']:.2f}")
    print(f"time_points = {figures['time_points']:.0f}")
    print(f"newton_iterations = {figures['newton_iterations']:.0f}")
    print(f"iterations_per_point = {figures['newton_iterations'] / figures['time_points']:.3f}")


if __name__ == "__main__":
    main()
