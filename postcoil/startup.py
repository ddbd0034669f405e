"""Start-up figures: the first crossing of 0.84 V and the peak that follows."""

import numpy as np

from postcoil import figures

LEVEL = 0.84
PHASES_START = 1e-6
AFTER_DECISION = 5e-6
DECISION = 0.4


def first_decision(waves):
    """Time of the first skip decision after VOUT crossed LEVEL, or None."""
    rises = figures.crossings(waves["time"], waves["vout"], LEVEL, "rise")
    if len(rises) == 0:
        return None
    later = (waves["time"] >= rises[0]) & (waves["above"] > DECISION)
    if not np.any(later):
        return None
    return float(waves["time"][np.argmax(later)])


def done(waves):
    """True once the run holds AFTER_DECISION beyond the first skip decision."""
    decision = first_decision(waves)
    return decision is not None and waves["time"][-1] >= decision + AFTER_DECISION


def measure(waves, phases_start=PHASES_START):
    """Time from the phases' start to LEVEL in us, and the highest VOUT of the run."""
    rises = figures.crossings(waves["time"], waves["vout"], LEVEL, "rise")
    if len(rises) == 0:
        raise ValueError(f"VOUT never reached {LEVEL} V in {waves['time'][-1] * 1e6:.1f} us")
    return {"time_us": (float(rises[0]) - phases_start) * 1e6,
            "vout_peak_v": float(np.max(waves["vout"])),
            "vrect_start_v": float(np.interp(phases_start, waves["time"], waves["vrect"]))}
