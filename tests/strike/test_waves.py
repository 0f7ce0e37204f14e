import numpy as np
import pytest

from efset.strike import measures, waves


def test_integral_of_a_ramp_between_samples():
    time = np.array([0.0, 1.0, 2.0, 4.0])
    values = np.array([0.0, 1.0, 2.0, 4.0])
    # 0.5 to 3.0 lies off the samples at both ends
    assert measures.integral(time, values, 0.5, 3.0) == pytest.approx((9.0 - 0.25) / 2)


def test_falling_and_rising_crossings():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    falling = np.array([1.8, 1.8, 0.0, 0.0])
    assert measures.crossing(time, falling, 0.9, 0.0, falling=True) == pytest.approx(1.5)
    rising = falling[::-1].copy()
    assert measures.crossing(time, rising, 0.9, 0.0, falling=False) == pytest.approx(1.5)


def test_crossing_before_the_start_is_not_counted():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    volts = np.array([1.8, 0.0, 1.8, 1.8, 0.4])
    assert measures.crossing(time, volts, 0.9, 2.0, falling=True) == pytest.approx(3.0 + 0.9 / 1.4)


def test_no_crossing_gives_none():
    time = np.array([0.0, 1.0, 2.0])
    assert measures.crossing(time, np.array([1.8, 1.0, 1.7]), 0.9, 0.0, falling=True) is None


def test_trace_names_of_branch_currents():
    assert waves.trace_name("vc0_st#branch") == "i(vc0_st)"
    assert waves.trace_name("v(c0_Y)") == "v(c0_y)"
