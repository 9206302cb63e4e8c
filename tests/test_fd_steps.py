import numpy as np
import pytest

from conftest import run_post, write_raw
from measure import load_plot


def run_steps(folder):
    return run_post("../fd/post/steps.py", folder)


def first_order(time, moves, tau, bumps):
    """Level from zero, each move (time, volts) first order with `tau`, plus a bump past its end.

    A bump of b is a Gaussian b times the move 100 ns after it, when the exponential has died out.
    """
    level = np.zeros_like(time)
    for (begin, volts), bump in zip(moves, bumps):
        since = np.clip(time - begin, 0.0, None)
        level += volts * (1.0 - np.exp(-since / tau)) * (time >= begin)
        level += bump * volts * np.exp(-(((since - 100e-9) / 15e-9) ** 2)) * (time >= begin)
    return level


def write_steps(folder, bumps_p=(0.0,) * 4, bumps_n=(0.0,) * 4, bumps_common=(0.0, 0.0), common_step=0.01):
    """Buffer steps at 0.5, 1.0, 2.0 and 2.5 us with a move to the top or bottom at 1.5 us, and the
    common level's step at 0.5 us and back at 2.0 us."""
    time = np.linspace(0.0, 3.5e-6, 35001)
    edges = (0.5e-6, 1.0e-6, 1.5e-6, 2.0e-6, 2.5e-6)
    outp = 0.75 + first_order(time, zip(edges, (0.01, -0.01, 0.125, -0.01, 0.01)), 10e-9, insert_zero(bumps_p))
    outn = 0.75 + first_order(time, zip(edges, (0.01, -0.01, -0.125, 0.01, -0.01)), 10e-9, insert_zero(bumps_n))
    common = 0.39 + first_order(time, zip((0.5e-6, 2.0e-6), (common_step, -common_step)), 10e-9, bumps_common)
    write_raw(folder / "stability_steps.raw", {
        "time": time, "ota_common": common, "v(step_outp)": outp, "v(step_outn)": outn,
    })


def insert_zero(bumps):
    """The move to the top or bottom is not measured and has no bump."""
    return (*bumps[:2], 0.0, *bumps[2:])


def test_clean_steps_do_not_overshoot(tmp_path):
    write_steps(tmp_path)
    code, figures, errors = run_steps(tmp_path)
    assert code == 0, errors
    assert figures["buffer_overshoot_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["vref_step_overshoot_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize(
    "bumps",
    [
        {"bumps_p": (0.0, 0.0, 0.18, 0.0), "bumps_n": (0.0, 0.07, 0.0, 0.0)},
        {"bumps_p": (0.07, 0.0, 0.0, 0.0), "bumps_n": (0.0, 0.0, 0.0, 0.18)},
    ],
)
def test_worst_buffer_edge(tmp_path, bumps):
    write_steps(tmp_path, bumps_common=(0.0, 0.04), **bumps)
    code, figures, errors = run_steps(tmp_path)
    assert code == 0, errors
    assert figures["buffer_overshoot_pct"] == pytest.approx(18.0, abs=0.1)
    assert figures["vref_step_overshoot_pct"] == pytest.approx(4.0, abs=0.1)


def test_vref_step_that_is_not_followed_fails(tmp_path):
    write_steps(tmp_path, common_step=0.001)
    code, figures, errors = run_steps(tmp_path)
    assert code != 0
    assert set(figures) == {"buffer_overshoot_pct"}
    assert "ota_common moves only" in errors


def test_inverted_buffer_fails(tmp_path):
    write_steps(tmp_path)
    plot = load_plot(tmp_path / "stability_steps.raw")
    write_raw(tmp_path / "stability_steps.raw", {
        "time": plot.scale,
        "ota_common": plot.real("ota_common"),
        "v(step_outp)": 1.5 - plot.real("v(step_outp)"),
        "v(step_outn)": plot.real("v(step_outn)"),
    })
    code, figures, errors = run_steps(tmp_path)
    assert code != 0
    assert "buffer_overshoot_pct" not in figures
    assert "v(step_outp) should rise" in errors


def test_missing_record_fails(tmp_path):
    code, figures, errors = run_steps(tmp_path)
    assert code != 0 and not figures
    assert "stability_steps.raw" in errors


def test_missing_vector_fails(tmp_path):
    time = np.linspace(0.0, 3.5e-6, 35001)
    write_raw(tmp_path / "stability_steps.raw", {"time": time, "v(step_outp)": np.full_like(time, 0.75)})
    code, figures, errors = run_steps(tmp_path)
    assert code != 0 and not figures
    assert "no vector" in errors
