#!/usr/bin/env python3
"""Rectifier start bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from postcoil import bench  # noqa: E402

# VRECT's own draw with the buck idle: three level shifters and leakage
IDLE = 5e-6
SHARE = 0.95
STOP = 100e-6
FULL = 150e-6


def main():
    full = "--full" in sys.argv[1:]
    folder = Path(bench.environment("SIGNOFF_DIR"))

    # Find the unloaded level, then start from 0 V
    level, residue = bench.rectifier_level(folder, IDLE)
    finish = SHARE * level
    print(f"rectstart: unloaded VRECT {level:.4f} V ({residue:.2f} % net capacitor current), "
          f"finish at {finish:.4f} V", flush=True)
    tokens = {"FINISH": f"{finish:.4f}" if not full else "1e3", "TSTOP": f"{FULL if full else STOP:g}",
              "FULL": "1" if full else "0"}
    text = bench.run(bench.render("benches/rectstart.sp", {"idle_ua": f"{IDLE * 1e6:g}"}, tokens),
                     folder, "rectstart")

    # Print the figures; a start that never reached the level has no time
    reached = bench.figure(text, "finish_us")
    for name in ("vrect_end_v", "well_forward_v", "well_forward_late_v"):
        print(f"{name} = {bench.figure(text, name):.6g}")
    print(f"vrect_unloaded_v = {level:.6g}")
    if full:
        for line in text.splitlines():
            if line.startswith("vrect_") and "us" in line.split("=")[0]:
                print(f"rectstart: {line.strip()}")
    if reached < 1e5 and not full:
        print(f"rectstart_us = {reached:.6g}")
    elif not full:
        print(f"rectstart: VRECT did not reach {finish:.4f} V in {STOP * 1e6:.0f} us", flush=True)


if __name__ == "__main__":
    bench.main("rectstart", main)
