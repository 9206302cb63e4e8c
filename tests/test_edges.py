import numpy as np
import pytest

from measure import MeasureError, settling_time, slew_rate, step_overshoot


def ramps(rise, fall, rise_first=True, low=0.45, high=0.70, delay=5e-9):
    """Piecewise-linear record with edges at 1 us and 3 us, ending at 5 us; rates in V/us."""
    swing = high - low
    first, second = (rise, fall) if rise_first else (fall, rise)
    start, middle = (low, high) if rise_first else (high, low)
    one = 1e-6 + delay
    two = 3e-6 + delay
    corners = [
        (0.0, start),
        (one, start),
        (one + swing / first * 1e-6, middle),
        (two, middle),
        (two + swing / second * 1e-6, start),
        (5e-6, start),
    ]
    time = np.linspace(0.0, 5e-6, 5001)
    points_time, points_value = zip(*corners)
    return time, np.interp(time, points_time, points_value)


def test_linear_edges_in_both_orders():
    for rise_first in (True, False):
        time, signal = ramps(20.0, 10.0, rise_first)
        first, second = ("rise", "fall") if rise_first else ("fall", "rise")
        measured = {
            first: slew_rate(time, signal, 1e-6, 3e-6, first),
            second: slew_rate(time, signal, 3e-6, 5e-6, second),
        }
        assert measured["rise"] == pytest.approx(20.0, rel=0.01)
        assert measured["fall"] == pytest.approx(10.0, rel=0.01)


def test_exponential_edge():
    time = np.linspace(0.0, 3e-6, 30001)
    tau = 20e-9
    signal = 0.45 + 0.25 * np.where(time > 1e-6, 1.0 - np.exp(-(time - 1e-6) / tau), 0.0)
    expected = 0.6 * 0.25 / (tau * np.log(4.0)) * 1e-6
    assert slew_rate(time, signal, 1e-6, 3e-6, "rise") == pytest.approx(expected, rel=0.01)


def test_edge_in_the_wrong_direction_raises():
    time, signal = ramps(20.0, 10.0, rise_first=True)
    with pytest.raises(MeasureError, match="should fall"):
        slew_rate(time, signal, 1e-6, 3e-6, "fall")
    with pytest.raises(MeasureError, match="should rise"):
        slew_rate(time, signal, 3e-6, 5e-6, "rise")


def test_unsettled_level_raises():
    time, signal = ramps(20.0, 10.0)
    ringing = 0.02 * np.sin(2 * np.pi * 20e6 * time) * (time > 1e-6) * (time < 3e-6)
    with pytest.raises(MeasureError, match="not settled"):
        slew_rate(time, signal + ringing, 1e-6, 3e-6, "rise")


def test_missing_edge_raises():
    time = np.linspace(0.0, 5e-6, 501)
    with pytest.raises(MeasureError, match="no edge"):
        slew_rate(time, np.full_like(time, 0.5), 1e-6, 3e-6, "rise")


def exponential_step(tau=100e-9, event=1e-6, stop=3e-6, before=0.30, after=0.55):
    time = np.linspace(0.0, stop, 15001)
    rising = np.where(time > event, 1.0 - np.exp(-(time - event) / tau), 0.0)
    return time, before + (after - before) * rising


def test_settling_to_a_fraction():
    time, signal = exponential_step()
    expected = 100e-9 * np.log(100.0)
    assert settling_time(time, signal, 1e-6, fraction=0.01) == pytest.approx(expected, rel=0.01)


def test_settling_to_a_voltage_after_a_bump():
    time = np.linspace(0.0, 3e-6, 15001)
    tau = 200e-9
    bump = np.where(time > 1e-6, 0.05 * np.exp(-(time - 1e-6) / tau), 0.0)
    signal = 0.6 + bump * np.cos(2 * np.pi * 3e6 * (time - 1e-6))
    settled = settling_time(time, signal, 1e-6, tolerance=0.005)
    # the last excursion beyond 5 mV lies within one half-cycle before tau ln 10
    assert tau * np.log(10.0) - 1 / 6e6 < settled <= tau * np.log(10.0)
    outside = np.abs(signal - signal[-1]) > 0.005
    assert not np.any(outside[time > 1e-6 + settled + 1e-9])


def test_no_disturbance_settles_at_once():
    time = np.linspace(0.0, 3e-6, 301)
    assert settling_time(time, np.full_like(time, 0.6), 1e-6, tolerance=0.005) == 0.0


def test_record_too_short_to_settle_raises():
    time, signal = exponential_step(tau=400e-9)
    with pytest.raises(MeasureError, match="still moves"):
        settling_time(time, signal, 1e-6, fraction=0.01)


def test_settling_band_arguments():
    time, signal = exponential_step()
    with pytest.raises(MeasureError, match="exactly one"):
        settling_time(time, signal, 1e-6, tolerance=0.005, fraction=0.01)
    with pytest.raises(MeasureError, match="no step"):
        settling_time(time, np.full_like(time, 0.4), 1e-6, fraction=0.01)


def test_settling_after_the_record_tail_raises():
    time, signal = exponential_step(tau=100e-9)
    late = exponential_step(tau=5e-9, event=2.85e-6, before=0.0, after=0.002)[1]
    with pytest.raises(MeasureError, match="still moves"):
        settling_time(time, signal + late, 1e-6, tolerance=0.001)


def test_step_overshoot_is_a_fraction_of_its_own_step():
    time = np.linspace(0.0, 2e-6, 2001)
    signal = np.where(time < 1e-6, 0.0, 0.2 + 0.05 * np.exp(-(time - 1e-6) / 50e-9))
    signal[time >= 1e-6] -= 0.05 * np.exp(-(time[time >= 1e-6] - 1e-6) / 10e-9)
    # 0.2 V step; the bump peaks 20.1 ns after it at 0.05 (exp(-0.402) - exp(-2.012)) = 26.8 mV
    assert step_overshoot(time, signal, 0.9e-6, 2e-6, "rise", 0.05, "OUT") == pytest.approx(0.1338, rel=0.01)
    with pytest.raises(MeasureError, match="OUT should fall"):
        step_overshoot(time, signal, 0.9e-6, 2e-6, "fall", 0.05, "OUT")
    with pytest.raises(MeasureError, match="OUT moves only 200 mV"):
        step_overshoot(time, signal, 0.9e-6, 2e-6, "rise", 0.3, "OUT")
