#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

from model import ModelError, build, run

COLUMNS = ["period", "state", "u", "y2p", "y2n", "bit", "y1_p1", "y1_p2"]


def read_samples(path):
    """Rows of a replay sample file as dicts, checked for order, states, bits and numbers."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}")
    if not text.endswith("\n"):
        raise ValueError(f"{path}: the last row does not end, so the file is cut short")
    lines = text.splitlines()
    if not lines[0].startswith("#"):
        raise ValueError(f"{path}: the first line must be a header starting with #")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path} line {number}: expected {len(COLUMNS)} columns ({' '.join(COLUMNS)}), "
                             f"found {len(fields)}")
        try:
            row = {"period": int(fields[0]), "state": int(fields[1]), "bit": int(fields[5])}
            row.update((name, float(fields[index])) for index, name in enumerate(COLUMNS)
                       if name not in row)
        except ValueError:
            raise ValueError(f"{path} line {number}: not a number: {line.strip()!r}")
        if not all(math.isfinite(value) for value in row.values()):
            raise ValueError(f"{path} line {number}: NaN or infinite value")
        if row["period"] != len(rows):
            raise ValueError(f"{path} line {number}: period {row['period']} where {len(rows)} was due")
        if row["state"] not in range(4) or (rows and row["state"] != (rows[-1]["state"] + 1) % 4):
            raise ValueError(f"{path} line {number}: pair state {row['state']} out of sequence")
        if row["bit"] not in (1, -1):
            raise ValueError(f"{path} line {number}: bit must be +1 or -1")
        rows.append(row)
    return rows


def late_y2(rows, index):
    """y2 at the end of a period's p2, taken as the same pair's next p1 sample mirrored."""
    if index + 2 >= len(rows):
        return rows[index]["y2p"], rows[index]["y2n"]
    later = rows[index + 2]
    middle = (later["y2p"] + later["y2n"]) / 2
    return 2 * middle - later["y2p"], 2 * middle - later["y2n"]


def write_stimulus(rows, path):
    with open(path, "w") as handle:
        for index, row in enumerate(rows):
            y2p_late, y2n_late = late_y2(rows, index)
            handle.write(f"{row['state']} {row['u']!r} {row['y2p']!r} {row['y2n']!r} {y2p_late!r} {y2n_late!r} "
                         f"{row['bit']} {row['y1_p2']!r}\n")


def read_result(path, count):
    rows = {}
    for line in Path(path).read_text().splitlines():
        period, early, late = line.split()
        rows[int(period)] = (float(early), float(late))
    if not rows or max(rows) != count - 1:
        raise ModelError(f"{path}: the replay stopped before period {count - 1}")
    return rows


def peak(values):
    return max(max(abs(early), abs(late)) for early, late in values)


def replay(parameters, samples, work, start=30, compare_from=32, binary=None):
    """Replay the model's first resonator on a sample file, preset at start and from empty pairs."""
    rows = read_samples(samples)
    if start < 0 or compare_from < start + 2:
        raise ValueError("--start must be >= 0 and --compare-from at least start + 2")
    if len(rows) <= compare_from:
        raise ValueError(f"{samples}: {len(rows)} periods, more than {compare_from} needed")

    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    stimulus = work / "stimulus.txt"
    write_stimulus(rows, stimulus)
    if binary is None:
        binary = build("replay_bench", work, ["replay_bench.sv"])

    circuit = peak((row["y1_p1"], row["y1_p2"]) for row in rows[compare_from:])
    if circuit <= 0:
        raise ValueError(f"{samples}: y1 is zero over the compared periods")
    figures = {"resonator1_peak_circuit_v": circuit}
    for label, first in (("", start), ("_whole", -1)):
        result = work / f"result{label}.txt"
        run(binary, [f"+parameters={Path(parameters).resolve()}", f"+stimulus={stimulus}", f"+result={result}",
                     f"+start={first}"])
        model = peak(value for period, value in read_result(result, len(rows)).items() if period >= compare_from)
        figures[f"resonator1_peak_model{label}_v"] = model
        figures[f"resonator1_peak_error{label}_pct"] = abs(model / circuit - 1) * 100
    return figures


def main():
    parser = argparse.ArgumentParser(description="Replay the model's first resonator on sampled circuit values.")
    parser.add_argument("--parameters", required=True)
    parser.add_argument("--samples", required=True, help="replay sample file (period state u y2p y2n bit y1_p1 y1_p2)")
    parser.add_argument("--work", required=True)
    parser.add_argument("--start", type=int, default=30)
    parser.add_argument("--compare-from", type=int, default=32)
    args = parser.parse_args()
    try:
        figures = replay(args.parameters, args.samples, args.work, args.start, args.compare_from)
    except (ModelError, ValueError, OSError) as error:
        sys.exit(f"replay: {error}")
    for name in ("resonator1_peak_circuit_v", "resonator1_peak_model_v", "resonator1_peak_model_whole_v",
                 "resonator1_peak_error_pct", "resonator1_peak_error_whole_pct"):
        print(f"{name} = {figures[name]:.6f}")


if __name__ == "__main__":
    main()
