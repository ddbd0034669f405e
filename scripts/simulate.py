#!/usr/bin/env python3
"""Bench runs while designing"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/postcoilregulator.toml"


def main():
    parser = argparse.ArgumentParser(description="Run benches through signoff sim and print their table.")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--samples", type=int)
    parser.add_argument("--at", action="append", default=[])
    parser.add_argument("--out", required=True, help="folder for the runs, below build/")
    arguments = parser.parse_args()

    # Run the benches, one ngspice thread each, on every core
    out = ROOT / "build" / arguments.out
    command = ["signoff", "sim", CONFIG, *arguments.benches, "--corner", arguments.corner,
               "--out", str(out), "-j", str(os.cpu_count() or 2)]
    if arguments.seed is not None:
        command += ["--seed", str(arguments.seed)]
    if arguments.samples is not None:
        command += ["--samples", str(arguments.samples)]
    for setting in arguments.at:
        command += ["--at", setting]
    print("simulate:", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT)

    # Print the table signoff left
    table = out / "spec" / "table.md"
    if table.exists():
        print(table.read_text())
    if result.returncode != 0:
        sys.exit(f"simulate: signoff sim failed with exit {result.returncode}")


if __name__ == "__main__":
    main()
