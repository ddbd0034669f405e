"""Closed-loop figures, taken over whole pulse periods."""

import numpy as np

from postcoil import figures

PERIOD = 1e-6
ON_PHASE = 100e-9
C_RECT = 200e-9
C_OUT = 100e-9
CONTINUOUS = 12


def cycle_flags(waves, start, stop):
    """For each cycle in [start, stop): (cycle start, HS conducted, LS switched)."""
    time = waves["time"]
    half = waves["vrect"] / 2
    hs_on = waves["hsg"] < half
    ls_on = waves["lsg"] > half
    flags = []
    first = int(np.ceil(start / PERIOD - 1e-9))
    last = int(np.floor(stop / PERIOD + 1e-9))
    for index in range(first, last):
        begin = index * PERIOD
        cycle = (time >= begin) & (time < begin + PERIOD)
        on_phase = (time >= begin) & (time < begin + ON_PHASE + 20e-9)
        flags.append((begin, bool(np.any(hs_on & on_phase)), bool(np.any(ls_on & cycle))))
    return flags


def hv_stress(waves, devices, start, stop):
    """Largest |Vgs| or |Vgd| of the listed (gate, source, drain) waves."""
    worst = 0.0
    keep = (waves["time"] >= start) & (waves["time"] <= stop)
    for gate, source, drain in devices:
        vg = waves[gate][keep]
        for other in (source, drain):
            vo = waves[other][keep] if other != "0" else 0.0
            worst = max(worst, float(np.max(np.abs(vg - vo))))
    return worst


def period_window(flags):
    """Start and end of the whole pulse periods in a list of cycle flags.

    A period runs from one delivery burst (a pulse after a skipped cycle) to
    the next, and the window holds at least two. Where every cycle delivers,
    the window runs from the first pulse to the last, over at least twelve.
    The first cycle only tells whether the second starts a burst.
    """
    pulses = [index for index, (_, hs, _) in enumerate(flags) if hs and index > 0]
    if len(pulses) < 3:
        raise ValueError(f"{len(pulses)} pulses: no two whole pulse periods")
    starts = [index for index in pulses if not flags[index - 1][1]]
    if len(starts) >= 3:
        return flags[starts[0]][0], flags[starts[-1]][0]
    if pulses[-1] - pulses[0] == len(pulses) - 1 and len(starts) <= 1 and len(pulses) >= CONTINUOUS:
        return flags[pulses[0]][0], flags[pulses[-1]][0]
    raise ValueError(f"{len(starts)} delivery bursts: no two whole pulse periods")


def measure(waves, load_a, settle, devices):
    """Loop figures over whole pulse periods after settle."""
    time = waves["time"]
    stop = time[-1]
    flags = cycle_flags(waves, settle - PERIOD, stop)
    t1, t2 = period_window(flags)
    span = t2 - t1

    def at(name, t):
        return float(np.interp(t, time, waves[name]))

    vout, vrect = waves["vout"], waves["vrect"]
    input_power = (waves["coilp"] - waves["coiln"]) * -waves["isense"]
    load_energy = load_a * figures.mean(time, vout, t1, t2) * span
    input_energy = figures.mean(time, input_power, t1, t2) * span
    stored = (figures.capacitor_energy(C_RECT, at("vrect", t1), at("vrect", t2))
              + figures.capacitor_energy(C_OUT, at("vout", t1), at("vout", t2)))
    return {
        "vout_mean_v": figures.mean(time, vout, t1, t2),
        "ripple_mv": figures.ripple(time, vout, t1, t2) * 1e3,
        "efficiency_pct": figures.efficiency(load_energy, input_energy, stored) * 100,
        "vrect_mean_v": figures.mean(time, vrect, t1, t2),
        "hs_pulses": sum(1 for begin, hs, _ in flags if hs and t1 <= begin < t2),
        "ls_without_hs": sum(1 for _, hs, ls in flags if ls and not hs),
        "hv_stress_v": hv_stress(waves, devices, settle, stop),
        "rect_cap_pct": 100 * C_RECT * (at("vrect", t2) - at("vrect", t1)) / span / load_a,
        "out_cap_pct": 100 * C_OUT * (at("vout", t2) - at("vout", t1)) / span / load_a,
        "window_start_us": t1 * 1e6,
        "window_us": span * 1e6,
    }
