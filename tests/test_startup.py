"""Start-up figures"""

import numpy as np
import pytest

from postcoil import startup


def waves(stop_us, decision_us):
    # VOUT rises 0.05 V/us from the phases' start and crosses 0.84 V at 17.8 us
    time = np.arange(0, stop_us + 0.05, 0.1) * 1e-6
    vout = np.clip((time - 1e-6) * 0.05e6, 0, 1.05)
    above = np.where((time >= decision_us * 1e-6) & (time < decision_us * 1e-6 + 0.2e-6), 1.0, 0.0)
    return {"time": time, "vout": vout, "vrect": np.full_like(time, 1.6), "above": above}


def test_crossing_and_peak():
    figures = startup.measure(waves(40, 22))
    assert figures["time_us"] == pytest.approx(16.8, abs=1e-6)
    assert figures["vout_peak_v"] == pytest.approx(1.05)
    assert figures["vrect_start_v"] == pytest.approx(1.6)


def test_cold_start_counts_from_zero():
    assert startup.measure(waves(40, 22), 0.0)["time_us"] == pytest.approx(17.8, abs=1e-6)


def test_done_only_five_us_after_the_decision():
    assert not startup.done(waves(26.9, 22))
    assert startup.done(waves(27.1, 22))


def test_decision_before_the_crossing_does_not_count():
    # ABOVE high at 10 us, before VOUT reaches 0.84 V, is an unpowered latch
    assert startup.first_decision(waves(40, 10)) is None
    assert not startup.done(waves(40, 10))


def test_no_crossing_fails():
    short = waves(15, 22)
    with pytest.raises(ValueError):
        startup.measure(short)
