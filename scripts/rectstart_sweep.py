#!/usr/bin/env python3
"""Rectifier start at the crossed corners"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
OUT = ROOT / "build" / "rectstart"

# Corner and coil peak of each run: the crossings at 1.8 V peak, then slow at the higher peaks
POINTS = [("slow_low", 1.8), ("fast_low", 1.8), ("ss_bcs_0", 1.8), ("ss_bcs_70", 1.8),
          ("ff_wcs_0", 1.8), ("ff_wcs_70", 1.8), ("slow", 2.2), ("slow", 3.0)]
SAMPLES = ["vrect_40us", "vrect_90us", "vrect_150us"]
FIGURE = re.compile(r"^(?:rectstart: )?([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)\s*$")


def simulate(point):
    corner, peak = point
    out = OUT / f"{corner}_{peak}"
    command = ["signoff", "sim", CONFIG, "rectstart", "--corner", corner, "--at", f"coil_peak={peak}",
               "--out", str(out), "-j", "1", "--samples", "0"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(f"rectstart: {corner} at {peak} V peak done, exit {result.returncode}", flush=True)
    return out


def figures(out):
    """Figures the bench printed, from its command log."""
    found = {}
    for log in out.glob("spec/rectstart/*/command.log"):
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def main():
    jobs = max(1, min(len(POINTS), (os.cpu_count() or 2) // 2))
    print(f"rectstart: {len(POINTS)} runs of 150 us, {jobs} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        outs = list(pool.map(simulate, POINTS))

    # Print VRECT at the sample times and the well bias
    print("| corner | coil peak (V) | unloaded (V) | 40 us (V) | 90 us (V) | 150 us (V) | well bias (V) |")
    print("|---|---|---|---|---|---|---|")
    missing = []
    for (corner, peak), out in zip(POINTS, outs):
        found = figures(out)
        names = ["vrect_unloaded_v", *SAMPLES, "well_forward_v"]
        if any(name not in found for name in names):
            missing.append(f"{corner} {peak} V")
        cells = " | ".join(f"{found[name]:.3f}" if name in found else "-" for name in names)
        print(f"| {corner} | {peak} | {cells} |")
    if missing:
        sys.exit(f"rectstart: no figures from {', '.join(missing)}")


if __name__ == "__main__":
    main()
