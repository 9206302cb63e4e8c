import numpy as np
import pytest

from conftest import run_post, write_raw

DARK = 0.65
STEP = 0.25


def pulse_record(time, tau, rise_bump=0.0, fall_bump=0.0, bump_at=200e-9, bump_width=20e-9):
    """First-order edges at 1 us (up) and 3 us (down), each with a Gaussian bump past its final level.

    A bump of b overshoots by b times the step, since the exponential has died out by then.
    """
    up = np.clip(time - 1e-6, 0.0, None)
    down = np.clip(time - 3e-6, 0.0, None)
    level = DARK + STEP * (1.0 - np.exp(-up / tau)) * (time >= 1e-6)
    level -= STEP * (1.0 - np.exp(-down / tau)) * (time >= 3e-6)
    bump = lambda since: np.exp(-(((since - bump_at) / bump_width) ** 2))
    level += rise_bump * STEP * bump(up) * (time >= 1e-6) * (time < 3e-6)
    level -= fall_bump * STEP * bump(down) * (time >= 3e-6)
    return level


def write_pulses(folder, tau_100k=100e-9, tau_10k=20e-9, bumps_10k=(0.0, 0.0), sense_bumps_10k=(0.0, 0.0)):
    time = np.linspace(0.0, 5e-6, 50001)
    for name, tau, bumps, sense_bumps in (
        ("pulse_100k.raw", tau_100k, (0.0, 0.0), (0.0, 0.0)),
        ("pulse_10k.raw", tau_10k, bumps_10k, sense_bumps_10k),
    ):
        out = pulse_record(time, tau, *bumps)
        sense = pulse_record(time, tau, *sense_bumps) - DARK + 0.3
        write_raw(folder / name, {"time": time, "v(out)": out, "v(xdut.sense)": sense})


def test_first_order_pulses_settle_in_4_6_tau(tmp_path):
    write_pulses(tmp_path)
    code, figures, errors = run_post("pulse.py", tmp_path)
    assert code == 0, errors
    assert figures["settle_us_100k"] == pytest.approx(0.4605, rel=0.01)
    assert figures["settle_us_10k"] == pytest.approx(0.0921, rel=0.01)
    assert figures["overshoot_pct_100k"] == pytest.approx(0.0, abs=1e-6)
    assert figures["overshoot_pct_10k"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("bumps", [(0.05, 0.12), (0.12, 0.05)])
def test_pulse_takes_the_worse_edge(tmp_path, bumps):
    write_pulses(tmp_path, bumps_10k=bumps, sense_bumps_10k=(0.03, 0.0))
    code, figures, errors = run_post("pulse.py", tmp_path)
    assert code == 0, errors
    assert figures["overshoot_pct_10k"] == pytest.approx(12.0, rel=0.01)
    assert figures["sense_overshoot_pct_10k"] == pytest.approx(3.0, rel=0.01)
    assert figures["overshoot_pct_100k"] == pytest.approx(0.0, abs=1e-6)


def test_inverted_pulse_fails(tmp_path):
    time = np.linspace(0.0, 5e-6, 50001)
    for name in ("pulse_100k.raw", "pulse_10k.raw"):
        out = 2 * DARK + STEP - pulse_record(time, 20e-9)
        write_raw(tmp_path / name, {"time": time, "v(out)": out, "v(xdut.sense)": out})
    code, figures, errors = run_post("pulse.py", tmp_path)
    assert code != 0 and not figures
    assert "not up by a full scale" in errors


def test_missing_range_fails_its_figures(tmp_path):
    write_pulses(tmp_path)
    (tmp_path / "pulse_10k.raw").unlink()
    code, figures, errors = run_post("pulse.py", tmp_path)
    assert code != 0
    assert set(figures) == {"overshoot_pct_100k", "settle_us_100k", "sense_overshoot_pct_100k"}


def test_unsettled_pulse_fails(tmp_path):
    write_pulses(tmp_path, tau_10k=1e-6)
    code, figures, errors = run_post("pulse.py", tmp_path)
    assert code != 0
    assert "settle_us_10k" not in figures


# the slew bench's overshoot, both step orders

def slew_steps(path, rise_first, rise_bump, fall_bump):
    """250 mV steps at 0.5 us and 1.5 us with 20 ns edges, each with a bump past its final level."""
    time = np.linspace(0.0, 2.5e-6, 25001)
    low, high = 0.45, 0.70
    ramp = lambda since: np.clip(since / 20e-9, 0.0, 1.0)
    bump = lambda since: np.exp(-(((since - 60e-9) / 10e-9) ** 2)) * (since >= 0.0)
    first, second = time - 0.5e-6, time - 1.5e-6
    if rise_first:
        out = low + (high - low) * (ramp(first) - ramp(second))
        out += 0.25 * (rise_bump * bump(first) * (time < 1.5e-6) - fall_bump * bump(second))
    else:
        out = high - (high - low) * (ramp(first) - ramp(second))
        out += 0.25 * (-fall_bump * bump(first) * (time < 1.5e-6) + rise_bump * bump(second))
    write_raw(path, {"time": time, "v(out)": out})


@pytest.mark.parametrize("rise_bump, fall_bump, expected", [(0.08, 0.03, 8.0), (0.03, 0.08, 8.0), (0.0, 0.0, 0.0)])
def test_slew_overshoot_worst_edge(tmp_path, rise_bump, fall_bump, expected):
    slew_steps(tmp_path / "slew_rise_first.raw", True, rise_bump, fall_bump)
    slew_steps(tmp_path / "slew_fall_first.raw", False, rise_bump / 2, fall_bump / 2)
    code, figures, errors = run_post("slew.py", tmp_path)
    assert code == 0, errors
    assert figures["overshoot_pct"] == pytest.approx(expected, abs=0.05)
    assert figures["rise_v_per_us"] == pytest.approx(12.5, rel=0.01)
