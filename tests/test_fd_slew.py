import shutil

import numpy as np
import pytest

from conftest import run_post, write_raw
from measure import load_plot

DARK_P, DARK_N = 0.75, 0.75
SIDE_STEP = 0.125
EDGES = (0.5e-6, 1.5e-6)


def run_slew(folder):
    return run_post("../fd/post/slew.py", folder)


def side_record(time, start, moves):
    """Level from `start`, each move a (time, volts, V/us) ramp, with an optional bump past its end.

    A bump of b adds a Gaussian b times the move, 40 ns after the ramp ends, in the move's direction.
    """
    level = np.full_like(time, start)
    for begin, volts, rate, *bump in moves:
        duration = abs(volts) / rate * 1e-6
        level += volts * np.clip((time - begin) / duration, 0.0, 1.0)
        if bump:
            centre = begin + duration + 40e-9
            level += bump[0] * volts * np.exp(-(((time - centre) / 10e-9) ** 2))
    return level


def write_order(path, rise_first, rates_p, rates_n, bumps_p=(0.0, 0.0), bumps_n=(0.0, 0.0)):
    """OUTP moves with OUTP - OUTN and OUTN against it; rates are V/us on the first and second edge."""
    time = np.linspace(0.0, 2.5e-6, 25001)
    sign = 1.0 if rise_first else -1.0
    start_p = DARK_P if rise_first else DARK_P + SIDE_STEP
    start_n = DARK_N if rise_first else DARK_N - SIDE_STEP
    outp = side_record(time, start_p, [
        (EDGES[0], sign * SIDE_STEP, rates_p[0], bumps_p[0]),
        (EDGES[1], -sign * SIDE_STEP, rates_p[1], bumps_p[1]),
    ])
    outn = side_record(time, start_n, [
        (EDGES[0], -sign * SIDE_STEP, rates_n[0], bumps_n[0]),
        (EDGES[1], sign * SIDE_STEP, rates_n[1], bumps_n[1]),
    ])
    write_raw(path, {"time": time, "v(outp)": outp, "v(outn)": outn})


def write_both(folder, rise_first_rates, fall_first_rates):
    write_order(folder / "slew_rise_first.raw", True, *rise_first_rates)
    write_order(folder / "slew_fall_first.raw", False, *fall_first_rates)


# rise first: OUTP up 8 then down 6, OUTN down 8 then up 6 (differential 16 up, 12 down);
# fall first: OUTP down 5 then up 7, OUTN up 5 then down 7 (differential 10 down, 14 up)
RISE_FIRST = ((8.0, 6.0), (8.0, 6.0))
FALL_FIRST = ((5.0, 7.0), (5.0, 7.0))


def test_equal_sides_add(tmp_path):
    write_both(tmp_path, RISE_FIRST, FALL_FIRST)
    code, figures, errors = run_slew(tmp_path)
    assert code == 0, errors
    assert figures["rise_v_per_us"] == pytest.approx(14.0, rel=0.005)
    assert figures["fall_v_per_us"] == pytest.approx(10.0, rel=0.005)
    assert figures["rise_to_fall"] == pytest.approx(1.4, rel=0.005)
    assert figures["rise_p_v_per_us"] == pytest.approx(7.0, rel=0.005)
    assert figures["fall_p_v_per_us"] == pytest.approx(5.0, rel=0.005)
    assert figures["rise_n_v_per_us"] == pytest.approx(5.0, rel=0.005)
    assert figures["fall_n_v_per_us"] == pytest.approx(7.0, rel=0.005)
    # OUTP rises over falls at 8/6 and 7/5, OUTN at 6/8 and 5/7: the furthest from one of each
    assert figures["buffer_ratio_min"] == pytest.approx(5.0 / 7.0, rel=0.005)
    assert figures["buffer_ratio_max"] == pytest.approx(1.4, rel=0.005)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=1e-6)


def test_worst_taken_from_either_order(tmp_path):
    write_both(tmp_path, ((5.0, 7.0), (5.0, 7.0)), ((8.0, 6.0), (8.0, 6.0)))
    # now rise first gives 10 up and 14 down, fall first 16 down and 12 up
    code, figures, errors = run_slew(tmp_path)
    assert code == 0, errors
    assert figures["rise_v_per_us"] == pytest.approx(10.0, rel=0.005)
    assert figures["fall_v_per_us"] == pytest.approx(14.0, rel=0.005)
    assert figures["rise_to_fall"] == pytest.approx(10.0 / 14.0, rel=0.005)
    assert figures["rise_p_v_per_us"] == pytest.approx(5.0, rel=0.005)
    assert figures["fall_n_v_per_us"] == pytest.approx(5.0, rel=0.005)


def test_unequal_sides(tmp_path):
    # OUTP up at 10 and OUTN down at 5 V/us: 15 V/us until OUTP arrives at 12.5 ns (187.5 mV),
    # then 5 V/us, so 20% (50 mV) at 3.333 ns and 80% (200 mV) at 15 ns: 150 mV in 11.667 ns
    write_both(tmp_path, ((10.0, 10.0), (5.0, 5.0)), ((10.0, 10.0), (5.0, 5.0)))
    code, figures, errors = run_slew(tmp_path)
    assert code == 0, errors
    assert figures["rise_v_per_us"] == pytest.approx(0.15 / 11.6667e-3, rel=0.005)
    assert figures["fall_v_per_us"] == pytest.approx(0.15 / 11.6667e-3, rel=0.005)
    assert figures["rise_p_v_per_us"] == pytest.approx(10.0, rel=0.005)
    assert figures["fall_p_v_per_us"] == pytest.approx(10.0, rel=0.005)
    assert figures["rise_n_v_per_us"] == pytest.approx(5.0, rel=0.005)
    assert figures["fall_n_v_per_us"] == pytest.approx(5.0, rel=0.005)
    assert figures["buffer_ratio_min"] == pytest.approx(1.0, rel=0.005)
    assert figures["buffer_ratio_max"] == pytest.approx(1.0, rel=0.005)


@pytest.mark.parametrize("side", ["p", "n"])
def test_overshoot_of_either_side(tmp_path, side):
    bumps = {f"bumps_{side}": (0.0, 0.12)}
    write_order(tmp_path / "slew_rise_first.raw", True, (8.0, 8.0), (8.0, 8.0), **bumps)
    write_order(tmp_path / "slew_fall_first.raw", False, (8.0, 8.0), (8.0, 8.0))
    code, figures, errors = run_slew(tmp_path)
    assert code == 0, errors
    assert figures["overshoot_pct"] == pytest.approx(12.0, abs=0.05)


def test_swapped_outputs_fail(tmp_path):
    write_both(tmp_path, RISE_FIRST, FALL_FIRST)
    for name in ("slew_rise_first.raw", "slew_fall_first.raw"):
        path = tmp_path / name
        plot = load_plot(path)
        write_raw(path, {"time": plot.scale, "v(outp)": plot.real("v(outn)"), "v(outn)": plot.real("v(outp)")})
    code, figures, errors = run_slew(tmp_path)
    assert code != 0 and not figures
    assert "should rise" in errors or "should fall" in errors


def test_swapped_orders_fail(tmp_path):
    write_order(tmp_path / "slew_rise_first.raw", False, *FALL_FIRST)
    write_order(tmp_path / "slew_fall_first.raw", True, *RISE_FIRST)
    code, figures, errors = run_slew(tmp_path)
    assert code != 0
    assert not {"rise_v_per_us", "fall_v_per_us", "rise_to_fall"} & set(figures)
    assert "should rise" in errors or "should fall" in errors


def test_buffer_that_does_not_follow_fails(tmp_path):
    write_both(tmp_path, RISE_FIRST, FALL_FIRST)
    time = np.linspace(0.0, 2.5e-6, 25001)
    outp = side_record(time, DARK_P, [(EDGES[0], SIDE_STEP, 8.0), (EDGES[1], -SIDE_STEP, 6.0)])
    write_raw(tmp_path / "slew_rise_first.raw", {"time": time, "v(outp)": outp, "v(outn)": np.full_like(time, DARK_N)})
    code, figures, errors = run_slew(tmp_path)
    assert code != 0
    assert "rise_n_v_per_us" not in figures and "buffer_ratio_min" not in figures
    assert "overshoot_pct" not in figures


def test_missing_order_fails(tmp_path):
    write_both(tmp_path, RISE_FIRST, FALL_FIRST)
    (tmp_path / "slew_fall_first.raw").unlink()
    code, figures, errors = run_slew(tmp_path)
    assert code != 0 and not figures
    assert "slew_fall_first.raw" in errors


def test_truncated_record_fails(tmp_path):
    write_both(tmp_path, RISE_FIRST, FALL_FIRST)
    path = tmp_path / "slew_rise_first.raw"
    path.write_bytes(path.read_bytes()[:-4000])
    code, figures, errors = run_slew(tmp_path)
    assert code != 0 and not figures
    assert "truncated" in errors


def test_missing_vector_fails(tmp_path):
    write_both(tmp_path, RISE_FIRST, FALL_FIRST)
    time = np.linspace(0.0, 2.5e-6, 25001)
    write_raw(tmp_path / "slew_fall_first.raw", {"time": time, "v(out)": np.full_like(time, DARK_P)})
    code, figures, errors = run_slew(tmp_path)
    assert code != 0 and not figures
    assert "no vector 'v(outp)'" in errors
