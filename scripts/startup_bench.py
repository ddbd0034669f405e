#!/usr/bin/env python3
"""Start-up bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from postcoil import bench  # noqa: E402

# VRECT's own draw with the buck idle: three level shifters and leakage
IDLE = 5e-6


def main():
    folder = Path(bench.environment("SIGNOFF_DIR"))

    # Find the unloaded rectifier level
    level, residue = bench.rectifier_level(folder, IDLE)
    print(f"startup: unloaded VRECT {level:.4f} V ({residue:.2f} % net capacitor current)", flush=True)

    # Start the phases with VRECT there and VOUT at 0 V
    text = bench.run(bench.render("benches/startup.sp", {"vrect_start": f"{level:.4f}"}, {}), folder, "startup")
    for name in ("startup_us", "vout_peak_v", "vrect_unloaded_v"):
        print(f"{name} = {bench.figure(text, name):.6g}")


if __name__ == "__main__":
    main()
