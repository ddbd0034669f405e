"""Pulse-period window of the loop bench"""

import pytest

from postcoil import loop


def flags(pattern):
    return [(index * 1e-6, bool(hs), bool(hs)) for index, hs in enumerate(pattern)]


def test_window_runs_between_burst_starts():
    # Bursts start at cycles 1, 4 and 7; cycle 2 follows a pulse and is no start
    start, stop = loop.period_window(flags([0, 1, 1, 0, 1, 0, 0, 1, 1, 0]))
    assert start == pytest.approx(1e-6)
    assert stop == pytest.approx(7e-6)


def test_window_of_continuous_delivery():
    # The first cycle comes before the window and only marks the next as no start
    start, stop = loop.period_window(flags([1] * 13))
    assert start == pytest.approx(1e-6)
    assert stop == pytest.approx(12e-6)


def test_window_waits_for_continuous_delivery():
    # A first burst of a few cycles is the approach, not regulation
    with pytest.raises(ValueError):
        loop.period_window(flags([0, 1, 1, 1, 1, 1]))


def test_window_needs_two_periods():
    with pytest.raises(ValueError):
        loop.period_window(flags([0, 1, 0, 0, 1, 0, 0]))


def test_window_needs_three_pulses():
    with pytest.raises(ValueError):
        loop.period_window(flags([1, 1, 0, 0]))
