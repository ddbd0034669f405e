#!/usr/bin/env python3
"""Closed-loop bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from postcoil import bench, loop  # noqa: E402
from postcoil.waves import read_wrdata  # noqa: E402

VECTORS = ["vout", "vrect", "coilp", "coiln", "isense", "lx", "hsg", "lsg", "ph1", "gate_p", "gate_n"]
DEVICES = [("hsg", "vrect", "lx"), ("lsg", "0", "lx"),
           ("gate_p", "vrect", "coilp"), ("gate_n", "vrect", "coiln"),
           ("coiln", "0", "coilp"), ("coilp", "0", "coiln")]
SETTLE = 10e-6
STOP = 22e-6
LIMIT_PCT = 2.0
ATTEMPTS = 1
R_GUESS = 400.0


def attempt(folder, number, vrect_start, vout_start):
    waves_file = folder / f"loop{number}.txt"
    text = bench.render("benches/loop.sp", {"vrect_start": f"{vrect_start:.4f}", "vout_start": f"{vout_start:.4f}"},
                        {"TSTOP": f"{STOP:g}", "WAVES": waves_file.name})
    bench.run(text, folder, f"loop{number}")
    return read_wrdata(waves_file, VECTORS)


def crossing(folder):
    """The set-point's static crossing at this corner, from a DC sweep."""
    text = bench.run(bench.render("benches/crossing.sp", {}, {}), folder, "crossing")
    for line in text.splitlines():
        if line.startswith("crossing_v = "):
            return float(line.split("=")[1])
    raise bench.BenchError("the set-point has no static crossing")


def settle(folder, check_rect=True):
    """Run the loop until the capacitors are settled; return its figures and waves.

    The test-mode bench only needs VOUT's minimum, which VRECT's slow drift
    does not move, so it may leave VRECT unchecked.
    """
    peak = bench.condition("coil_peak")
    load = bench.condition("load_ma") * 1e-3

    # Start near the loaded rectifier level and the set-point
    vrect_start = 0.93 * peak - 300.0 * load
    vout_start = crossing(folder)
    history = []
    for number in range(1, ATTEMPTS + 1):
        print(f"loop: attempt {number}, VRECT from {vrect_start:.4f} V, VOUT from {vout_start:.4f} V", flush=True)
        waves = attempt(folder, number, vrect_start, vout_start)
        result = loop.measure(waves, load, SETTLE, DEVICES)
        print(f"loop: capacitor currents {result['rect_cap_pct']:+.2f} % (VRECT), "
              f"{result['out_cap_pct']:+.2f} % (VOUT) of the load", flush=True)
        rect_settled = abs(result["rect_cap_pct"]) <= LIMIT_PCT or not check_rect
        if rect_settled and abs(result["out_cap_pct"]) <= LIMIT_PCT:
            return result, waves

        # Restart from corrected levels: secant on the VRECT net current
        current = result["rect_cap_pct"] * load / 100
        history.append((vrect_start, current))
        if len(history) >= 2 and history[-1][1] != history[-2][1]:
            (v1, i1), (v2, i2) = history[-2], history[-1]
            vrect_start = v2 - i2 * (v2 - v1) / (i2 - i1)
        else:
            vrect_start = result["vrect_mean_v"] + current * R_GUESS
        vout_start = result["vout_mean_v"]
    print(f"loop: capacitor currents still above {LIMIT_PCT} % of the load after {ATTEMPTS} attempts", flush=True)
    return result, waves


def main():
    result, _ = settle(Path(bench.environment("SIGNOFF_DIR")))
    result["cap_current_pct"] = max(abs(result["rect_cap_pct"]), abs(result["out_cap_pct"]))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
