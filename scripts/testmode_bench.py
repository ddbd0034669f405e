#!/usr/bin/env python3
"""Test-mode bench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from postcoil import bench, figures  # noqa: E402
from postcoil.waves import read_wrdata  # noqa: E402

import loop_bench  # noqa: E402

# The tester holds VOUT at 0.8 V until the ramp starts
RAMP_START = 2e-6


def main():
    folder = Path(bench.environment("SIGNOFF_DIR"))

    # Closed loop first: its lowest VOUT after settling
    result, waves = loop_bench.settle(folder)
    start = result["window_start_us"] * 1e-6
    keep = (waves["time"] >= start) & (waves["time"] <= start + result["window_us"] * 1e-6)
    loop_minimum = float(np.min(waves["vout"][keep]))
    print(f"testmode: closed-loop VOUT minimum {loop_minimum:.4f} V", flush=True)

    # Then test mode: TRIP as the tester ramps VOUT
    text = bench.render("benches/testmode.sp", {"vrect_start": f"{result['vrect_mean_v']:.4f}"},
                        {"WAVES": "testmode.txt"})
    bench.run(text, folder, "testmode")
    ramp = read_wrdata(folder / "testmode.txt", ["vout", "trip", "ph1", "lx"])
    vdd = bench.condition("vdd")
    edges = [t for t in figures.crossings(ramp["time"], ramp["ph1"], vdd / 2, "rise") if t >= RAMP_START]
    high = [bool(np.interp(t + 50e-9, ramp["time"], ramp["trip"]) > 0.5 * np.interp(t, ramp["time"], ramp["vout"]))
            for t in edges]

    # Take TRIP's first rise from low in the ramp; the core settles from its start in the first cycles
    rise = figures.first_rise(high)
    if rise is None:
        sys.exit("testmode: TRIP never rose from low during the ramp")
    trip = float(np.interp(edges[rise], ramp["time"], ramp["vout"]))
    switching = float(np.max(np.abs(ramp["lx"] - np.median(ramp["lx"]))))
    print(f"test_trip_v = {trip:.6g}")
    print(f"loop_minimum_v = {loop_minimum:.6g}")
    print(f"lx_swing_in_test_v = {switching:.6g}")
    print(f"trip_error_mv = {abs(trip - loop_minimum) * 1e3:.6g}")


if __name__ == "__main__":
    bench.main("testmode", main)
