"""Figures of merit"""

import numpy as np
import pytest

from postcoil import figures


def ramp():
    time = np.linspace(0, 10e-6, 1001)
    return time, 0.8 + 0.04e6 * time


def test_crossing_rising_ramp():
    time, values = ramp()
    rising = figures.crossings(time, values, 1.0, "rise")
    assert rising == pytest.approx([5e-6], rel=1e-6)
    assert len(figures.crossings(time, values, 1.0, "fall")) == 0


def test_crossing_falling_ramp():
    time, values = ramp()
    falling = figures.crossings(time, values[::-1], 1.0, "fall")
    assert falling == pytest.approx([5e-6], rel=1e-6)
    assert len(figures.crossings(time, values[::-1], 1.0, "rise")) == 0


def test_crossing_bad_edge():
    time, values = ramp()
    with pytest.raises(ValueError):
        figures.crossings(time, values, 1.0, "up")


def test_mean_and_ripple_of_ramp():
    time, values = ramp()
    assert figures.mean(time, values, 0, 10e-6) == pytest.approx(1.0)
    assert figures.mean(time, values, 2.5e-6, 7.5e-6) == pytest.approx(1.0)
    assert figures.ripple(time, values, 0, 5e-6) == pytest.approx(0.2)


def test_mean_of_square_wave():
    time = np.array([0, 1e-6, 1e-6 + 1e-12, 4e-6])
    values = np.array([1.0, 1.0, 0.0, 0.0])
    assert figures.mean(time, values, 0, 4e-6) == pytest.approx(0.25, rel=1e-5)


def test_window_outside_fails():
    time, values = ramp()
    with pytest.raises(ValueError):
        figures.mean(time, values, 5e-6, 11e-6)


def test_efficiency_from_known_powers():
    # 0.5 mW to the load, 1.25 mW in, 0.25 mW of it into the capacitors
    period = 1e-3
    eta = figures.efficiency(0.5e-3 * period, 1.25e-3 * period, 0.25e-3 * period)
    assert eta == pytest.approx(0.5)


def test_efficiency_with_capacitors_giving_back():
    period = 1e-3
    eta = figures.efficiency(0.5e-3 * period, 0.75e-3 * period, -0.25e-3 * period)
    assert eta == pytest.approx(0.5)


def test_efficiency_without_input_fails():
    with pytest.raises(ValueError):
        figures.efficiency(1e-9, 1e-9, 2e-9)


def test_capacitor_energy():
    assert figures.capacitor_energy(100e-9, 1.0, 2.0) == pytest.approx(150e-9)
    assert figures.capacitor_energy(100e-9, 2.0, 1.0) == pytest.approx(-150e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pick_both_orders(order):
    values = [("slow", 0.91), ("fast", 0.86), ("tt", 0.98)][::order]
    assert figures.worst(values, "min") == ("fast", 0.86)
    assert figures.worst(values, "max") == ("tt", 0.98)


def test_worst_pick_empty_and_bad_sense():
    with pytest.raises(ValueError):
        figures.worst([], "min")
    with pytest.raises(ValueError):
        figures.worst([("tt", 1.0)], "largest")


def test_first_rise_skips_a_high_start():
    assert figures.first_rise([False, True, True, False, False, True, True]) == 1
    assert figures.first_rise([True, True, False, False, True]) == 4


def test_first_rise_absent():
    assert figures.first_rise([True, True, True]) is None
    assert figures.first_rise([False, False]) is None
