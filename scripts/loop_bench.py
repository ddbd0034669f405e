#!/usr/bin/env python3
"""Closed-loop bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from postcoil import bench, loop  # noqa: E402

VECTORS = {"vout": "v(vout)", "vrect": "v(vrect)", "coilp": "v(coilp)", "coiln": "v(coiln)",
           "isense": "i(vsense)", "lx": "v(lx)", "hsg": "v(xdut.xbuck.hsg)", "lsg": "v(xdut.xbuck.lsg)",
           "ph1": "v(ph1)", "gate_p": "v(xdut.xrect.gate_p)", "gate_n": "v(xdut.xrect.gate_n)",
           "damp_n": "v(xdut.xbuck.xpwr.dmp)", "damp_p": "v(xdut.xbuck.xpwr.dmpb)",
           "gate_p_b": "v(xdut.xrect.gate_p_b)", "gate_n_b": "v(xdut.xrect.gate_n_b)"}
DEVICES = [("hsg", "vrect", "lx"), ("lsg", "0", "lx"),
           ("gate_p", "vrect", "coilp"), ("gate_n", "vrect", "coiln"),
           ("gate_p_b", "vrect", "coilp"), ("gate_n_b", "vrect", "coiln"),
           ("coiln", "0", "coilp"), ("coilp", "0", "coiln"),
           ("damp_n", "vout", "lx"), ("damp_p", "vout", "lx")]
SETTLE = 4e-6
WINDOW = 6e-6
STEP = 1e-6
STOP = 34e-6
BUCK_EFFICIENCY = 0.85
PH2_HIGH_NS = 780


def window_from():
    """Earliest window start: the settling time, or later where a row sets window_from_us."""
    later = bench.optional_condition("window_from_us")
    return SETTLE if later is None else later * 1e-6


def attempt(folder, vrect_start, vout_start, start):
    def enough(waves):
        # two whole pulse periods after the window's earliest start
        try:
            loop.period_window(loop.cycle_flags(waves, start - loop.PERIOD, waves["time"][-1]))
        except ValueError:
            return False
        return True

    stop = STOP - SETTLE + start
    ph2_high = bench.optional_condition("ph2_high_ns") or PH2_HIGH_NS
    text = bench.render("benches/loop.sp", {"vrect_start": f"{vrect_start:.4f}", "vout_start": f"{vout_start:.4f}",
                                            "ph2_high": f"{ph2_high:g}n"},
                        {"TSTOP": f"{stop:g}", "FIRST": f"{start + WINDOW:g}"})
    return bench.run_until(text, folder, "loop", VECTORS, enough, STEP, stop, ["vrect", "hsg", "lsg"])


def static_trip(folder):
    """VOUT where the core's decision flips with VOUT held still, at this corner."""
    text = bench.run(bench.render("benches/setpoint.sp", {}, {}), folder, "static_trip")
    return bench.figure(text, "trip_v")


def settle(folder):
    """Run the loop from settled starting levels; return its figures and waves."""
    peak = bench.condition("coil_peak")
    load = bench.condition("load_ma") * 1e-3

    # Start VOUT where the load brings it to the static trip at the end of the settling time,
    # and VRECT where the rectifier carries the buck's mean input current, unless
    # a row gives VRECT's start (its level in a longer run)
    trip = static_trip(folder)
    vout_start = trip + load * SETTLE / loop.C_OUT
    vrect_start = bench.optional_condition("vrect_start")
    if vrect_start is None:
        sink = load * trip / (BUCK_EFFICIENCY * 0.9 * peak)
        vrect_start, residue = bench.rectifier_level(folder, sink)
        print(f"loop: rectifier at {sink * 1e3:.4f} mA settles at {vrect_start:.4f} V "
              f"({residue:.2f} % net capacitor current)", flush=True)

    # Run the loop and take its figures over whole pulse periods
    print(f"loop: VRECT from {vrect_start:.4f} V, VOUT from {vout_start:.4f} V", flush=True)
    start = window_from()
    waves = attempt(folder, vrect_start, vout_start, start)
    result = loop.measure(waves, load, start, DEVICES)
    print(f"loop: capacitor currents {result['rect_cap_pct']:+.2f} % (VRECT), "
          f"{result['out_cap_pct']:+.2f} % (VOUT) of the load over {result['window_us']:.2f} us", flush=True)
    return result, waves


def main():
    result, _ = settle(Path(bench.environment("SIGNOFF_DIR")))
    result["cap_current_pct"] = max(abs(result["rect_cap_pct"]), abs(result["out_cap_pct"]))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    bench.main("loop", main)
