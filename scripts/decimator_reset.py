#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from pathlib import Path

from decimator_bench import parse_figures

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("checked_cycles", "words", "unknown_outputs")


def reset_test(folder, design="rtl/decimator.sv"):
    """Builds and runs the Icarus reset testbench on design in folder and returns its figures."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "decimator_reset.vvp"
    steps = (["iverilog", "-g2012", "-o", str(binary), str(design), "benches/decimator_reset.sv"],
             ["vvp", "-n", str(binary)])
    for command in steps:
        result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
        (folder / f"{command[0]}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise RuntimeError(f"{command[0]} exited with {result.returncode}:\n{result.stdout}{result.stderr}")

    figures = parse_figures(result.stdout, FIGURES)
    # a run with no words never reached the output registers' later states
    if figures["checked_cycles"] == 0 or figures["words"] == 0:
        raise ValueError(f"{figures['checked_cycles']} cycles and {figures['words']} words checked")
    return figures


def main():
    parser = argparse.ArgumentParser(description="Decimator outputs that stay unknown after reset, in Icarus.")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()
    if not args.out:
        sys.exit("decimator_reset: give --out or set SIGNOFF_DIR")

    try:
        figures = reset_test(args.out)
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"decimator_reset: {error}")
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
