"""Figures of merit from sampled waveforms."""

import numpy as np


def window(time, values, start, stop):
    """Samples inside [start, stop], with both ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start}..{stop} outside {time[0]}..{time[-1]}")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return t, v


def mean(time, values, start, stop):
    """Time average over [start, stop] by the trapezoid rule."""
    t, v = window(time, values, start, stop)
    return float(np.trapezoid(v, t) / (stop - start))


def ripple(time, values, start, stop):
    """Peak-to-peak over [start, stop]."""
    _, v = window(time, values, start, stop)
    return float(v.max() - v.min())


def crossings(time, values, level, edge):
    """Times where values cross level, rising or falling, interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    above = values > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def efficiency(load_energy, input_energy, capacitor_energy_change):
    """Load energy over input energy less what the capacitors stored."""
    spent = input_energy - capacitor_energy_change
    if spent <= 0:
        raise ValueError(f"no net input energy ({spent:g} J)")
    return load_energy / spent


def capacitor_energy(capacitance, v_start, v_stop):
    """Energy stored between two voltages."""
    return 0.5 * capacitance * (v_stop ** 2 - v_start ** 2)


def worst(values, sense):
    """The worst of a list of (label, figure): sense 'min' or 'max' is the bound kept."""
    if not values:
        raise ValueError("nothing to pick from")
    if sense == "min":
        return min(values, key=lambda item: item[1])
    if sense == "max":
        return max(values, key=lambda item: item[1])
    raise ValueError(f"sense must be min or max, not {sense!r}")


def first_rise(flags):
    """Index of the first True that follows a False, or None.

    A decision that is already high at the first samples comes from a circuit
    still settling from its start, not from a crossing.
    """
    for index in range(1, len(flags)):
        if flags[index] and not flags[index - 1]:
            return index
    return None
