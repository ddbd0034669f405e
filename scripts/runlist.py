#!/usr/bin/env python3
"""Run list of a sign-off run"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# CPU budget of one run of each bench, in CPU-s
BUDGET = {
    "loop": 12 * 60,
    "testmode": 15 * 60,
    "startup": 30 * 60,
    "coldstart": 40 * 60,
    "rectifier": 60,
    "rectstart": 10 * 60,
    "buck": 60,
    "control": 60,
    "setpoint": 15,
    "logic": 10 * 60,
}

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)")
SIMULATED = re.compile(r"^run: simulated ([0-9.eE+-]+) us")


def from_python(folder):
    """Simulated us and CPU-s from a command bench's run list."""
    simulated = cpu = 0.0
    for line in (folder / "runlist.txt").read_text().splitlines():
        name, run_us, run_s = line.split()
        simulated += float(run_us)
        cpu += float(run_s)
    return simulated, cpu


def from_log(log):
    """Simulated us and CPU-s from a deck bench's ngspice log."""
    simulated = 0.0
    cpu = None
    for line in log.read_text(errors="replace").splitlines():
        found = SIMULATED.match(line)
        if found:
            simulated += float(found.group(1))
        found = ANALYSIS.match(line)
        if found:
            cpu = float(found.group(1))
    if cpu is None or simulated == 0.0:
        return None
    return simulated, cpu


def report(folder):
    """Simulated us and CPU-s of one run folder, or None where nothing was reported."""
    if (folder / "runlist.txt").is_file():
        return from_python(folder)
    if (folder / "run.log").is_file():
        return from_log(folder / "run.log")
    return None


def runs(output):
    """(bench, point, simulated us, CPU-s of the worst run, runs) for every point.

    Mismatch samples of one point make one line, with their worst run.
    """
    points = {}
    for folder in sorted((output / "spec").glob("*/*")):
        if folder.is_dir():
            point = re.sub(r"_sample_[0-9]+$", "", folder.name)
            points.setdefault((folder.parent.name, point), []).append(report(folder))
    for (bench, point), reports in sorted(points.items()):
        if any(found is None for found in reports):
            yield bench, point, None, None, len(reports), 0.0
            continue
        worst = max(reports, key=lambda found: found[1])
        yield bench, point, worst[0], worst[1], len(reports), sum(found[1] for found in reports)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: runlist.py SIGNOFF_OUTPUT WALL_SECONDS")
    output, wall = Path(sys.argv[1]), float(sys.argv[2])
    if not (output / "spec").is_dir():
        sys.exit(f"runlist: no run folders in {output}")

    # List every run against its budget; samples show their worst run
    print(f"{'bench':10} {'point':40} {'runs':>4} {'sim us':>7} {'CPU-s':>7} {'budget':>7}  note")
    total = 0.0
    over = []
    unreported = []
    for bench, point, simulated, cpu, count, spent in runs(output):
        budget = BUDGET.get(bench)
        if cpu is None:
            unreported.append(f"{bench}/{point}")
            print(f"{bench:10} {point:40} {count:4} {'-':>7} {'-':>7} {budget or '-':>7}  no run report")
            continue
        total += spent
        note = ""
        if budget and cpu > budget:
            note = "over budget"
            over.append(f"{bench}/{point}")
        print(f"{bench:10} {point:40} {count:4} {simulated:7.1f} {cpu:7.0f} {budget or '-':>7}  {note}")

    # Sum up against the aim and the cap
    print(f"runlist: {total / 60:.0f} CPU-min in the reported runs, {wall / 60:.0f} min wall")
    print(f"runlist: over budget: {', '.join(over) if over else 'none'}")
    if unreported:
        print(f"runlist: no run report (event-driven, or ended early) from: {', '.join(unreported)}")


if __name__ == "__main__":
    main()
