#!/usr/bin/env python3
"""Start-up and cold-start benches"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from postcoil import bench, startup  # noqa: E402

# VRECT's own draw with the buck idle: three level shifters and leakage
IDLE = 5e-6

VECTORS = {"vout": "v(vout)", "vrect": "v(vrect)", "above": "v(xdut.above)"}
STEP = 1e-6

# Deck, first look, end and figure names of each bench
BENCHES = {
    "startup": ("benches/startup.sp", 15e-6, 60e-6, "startup_us", "vrect_unloaded_v"),
    "cold": ("benches/coldstart.sp", 40e-6, 150e-6, "cold_start_us", None),
}


def main():
    kind = sys.argv[1] if len(sys.argv) > 1 else "startup"
    if kind not in BENCHES:
        sys.exit(f"usage: startup_bench.py [{' | '.join(BENCHES)}]")
    deck, first, stop, time_name, vrect_name = BENCHES[kind]
    folder = Path(bench.environment("SIGNOFF_DIR"))

    # Find the unloaded rectifier level; the cold start begins at 0 V instead
    params = {}
    if vrect_name:
        level, residue = bench.rectifier_level(folder, IDLE)
        print(f"{kind}: unloaded VRECT {level:.4f} V ({residue:.2f} % net capacitor current)", flush=True)
        params["vrect_start"] = f"{level:.4f}"

    # Run past the first skip decision
    text = bench.render(deck, params, {"TSTOP": f"{stop:g}", "FIRST": f"{first:g}"})
    waves = bench.run_until(text, folder, kind, VECTORS, startup.done, STEP, stop, ["vout", "above"])
    decision = startup.first_decision(waves)
    if decision is None:
        print(f"{kind}: no skip decision in {waves['time'][-1] * 1e6:.1f} us", flush=True)
    else:
        print(f"{kind}: first skip decision at {decision * 1e6:.2f} us", flush=True)

    # Print the figures; a run that never reached the level has none
    try:
        found = startup.measure(waves, startup.PHASES_START if vrect_name else 0.0)
    except ValueError as error:
        sys.exit(f"{kind}: {error}")
    print(f"{time_name} = {found['time_us']:.6g}")
    print(f"vout_peak_v = {found['vout_peak_v']:.6g}")
    if vrect_name:
        print(f"{vrect_name} = {found['vrect_start_v']:.6g}")


if __name__ == "__main__":
    bench.main(sys.argv[1] if len(sys.argv) > 1 else "startup", main)
