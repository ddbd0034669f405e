#!/usr/bin/env python3
"""Bench runs while designing"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/postcoilregulator.toml"
ROW = re.compile(r"^row ([A-Za-z0-9_]+), ([a-z ]+?)(?: on the [a-z ]+)?: ")
KNOWN = {"met", "missed", "measured", "not measured"}


def pending_rows(path):
    """Names of the spec rows that signoff/pending lists."""
    names = set()
    for line in path.read_text().splitlines():
        key = line.split(None, 1)[0] if line.strip() and not line.startswith("#") else ""
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            names.add(parts[2])
    return names


def verdict(output, pending):
    """Rows missed off the pending list, rows with no figure, and rows missed but pending."""
    failed, unmeasured, waived = [], [], []
    seen = 0
    for line in output.splitlines():
        found = ROW.match(line)
        if not found:
            continue
        seen += 1
        name, status = found.groups()
        if status not in KNOWN:
            raise ValueError(f"unknown row status in: {line}")
        if status == "not measured":
            unmeasured.append(name)
        elif status == "missed":
            (waived if name in pending else failed).append(name)
    if seen == 0:
        raise ValueError("signoff sim printed no row")
    return failed, unmeasured, waived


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
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr, end="", flush=True)

    # Print the table signoff left
    table = out / "spec" / "table.md"
    if table.exists():
        print(table.read_text())

    # Judge as the sign-off does: a missed row passes only while it is pending
    try:
        failed, unmeasured, waived = verdict(result.stdout, pending_rows(ROOT / "signoff" / "pending"))
    except ValueError as error:
        sys.exit(f"simulate: {error} (signoff sim exit {result.returncode})")
    if waived:
        print(f"simulate: missed and pending: {', '.join(waived)}")
    if unmeasured:
        sys.exit(f"simulate: not measured: {', '.join(unmeasured)}")
    if failed:
        sys.exit(f"simulate: missed: {', '.join(failed)}")
    print("simulate: every row measured; each missed row is on the pending list")


if __name__ == "__main__":
    main()
