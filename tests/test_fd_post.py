import numpy as np
import pytest

from conftest import run_post, write_raw


# ac.py on a differential vector

def write_ranges(folder, vector, corners=(1.6e6, 8e6)):
    frequency = np.logspace(2, 9, 71)
    for name, resistance, corner in (("ac_100k.raw", 1e5, corners[0]), ("ac_10k.raw", 1e4, corners[1])):
        response = resistance / (1.0 + 1j * frequency / corner)
        write_raw(folder / name, {"frequency": frequency, vector: response}, "AC Analysis")


def test_ac_reads_the_named_vector(tmp_path):
    write_ranges(tmp_path, "out_diff", corners=(1.8e6, 7.5e6))
    code, figures, errors = run_post("ac.py", tmp_path, "--vector", "out_diff")
    assert code == 0, errors
    assert figures["bw_100k_mhz"] == pytest.approx(1.8, rel=0.01)
    assert figures["bw_10k_mhz"] == pytest.approx(7.5, rel=0.01)
    assert figures["gain_ratio"] == pytest.approx(10.0, rel=0.001)


def test_ac_default_vector_is_the_single_ended_output(tmp_path):
    write_ranges(tmp_path, "out_diff")
    code, figures, errors = run_post("ac.py", tmp_path)
    assert code != 0 and not figures
    assert "no vector 'v(out)'" in errors


# thd.py on a differential vector

def write_sines(folder, vector, second, third):
    time = np.arange(0.0, 70e-6 + 5e-9, 10e-9)
    phase = 2.0 * np.pi * 100e3 * time
    for name, amplitude in (("thd_100k.raw", 0.1), ("thd_10k.raw", 0.1)):
        signal = amplitude * (np.sin(phase) + second * np.sin(2 * phase) + third * np.sin(3 * phase + 0.3))
        write_raw(folder / name, {"time": time, vector: signal})


def test_thd_reads_the_named_vector(tmp_path):
    # harmonics at 1% and 0.5% of the fundamental: 10 log10(1e-4 + 2.5e-5) = -39.03 dBc
    write_sines(tmp_path, "out_diff", 0.01, 0.005)
    code, figures, errors = run_post("thd.py", tmp_path, "--vector", "out_diff")
    assert code == 0, errors
    assert figures["thd_100k_dbc"] == pytest.approx(-39.03, abs=0.05)
    assert figures["thd_10k_dbc"] == pytest.approx(-39.03, abs=0.05)


def test_thd_with_a_missing_vector_fails(tmp_path):
    write_sines(tmp_path, "v(outp)", 0.01, 0.0)
    code, figures, errors = run_post("thd.py", tmp_path, "--vector", "out_diff")
    assert code != 0 and not figures
    assert "no vector 'out_diff'" in errors


# pulse.py on differential vectors

def first_order_pulse(time, tau, step, bump=0.0):
    up = np.clip(time - 1e-6, 0.0, None)
    down = np.clip(time - 3e-6, 0.0, None)
    level = step * (1.0 - np.exp(-up / tau)) * (time >= 1e-6)
    level -= step * (1.0 - np.exp(-down / tau)) * (time >= 3e-6)
    level += bump * step * np.exp(-(((up - 200e-9) / 20e-9) ** 2)) * (time >= 1e-6) * (time < 3e-6)
    return level


def write_pulses(folder, bump_10k=0.0, sense_bump_10k=0.0):
    time = np.linspace(0.0, 5e-6, 50001)
    for name, tau, bump, sense_bump in (
        ("pulse_100k.raw", 100e-9, 0.0, 0.0),
        ("pulse_10k.raw", 20e-9, bump_10k, sense_bump_10k),
    ):
        write_raw(folder / name, {
            "time": time,
            "out_diff": first_order_pulse(time, tau, 0.25, bump),
            "sense_diff": first_order_pulse(time, tau, 0.25, sense_bump),
        })


def test_pulse_reads_the_named_vectors(tmp_path):
    write_pulses(tmp_path, bump_10k=0.08, sense_bump_10k=0.03)
    arguments = ["--vector", "out_diff", "--sense-vector", "sense_diff"]
    code, figures, errors = run_post("pulse.py", tmp_path, *arguments)
    assert code == 0, errors
    assert figures["settle_us_100k"] == pytest.approx(0.4605, rel=0.01)
    assert figures["overshoot_pct_100k"] == pytest.approx(0.0, abs=1e-6)
    assert figures["overshoot_pct_10k"] == pytest.approx(8.0, rel=0.01)
    assert figures["sense_overshoot_pct_10k"] == pytest.approx(3.0, rel=0.01)


def test_pulse_with_inverted_differential_fails(tmp_path):
    time = np.linspace(0.0, 5e-6, 50001)
    for name in ("pulse_100k.raw", "pulse_10k.raw"):
        inverted = -first_order_pulse(time, 20e-9, 0.25)
        write_raw(tmp_path / name, {"time": time, "out_diff": inverted, "sense_diff": inverted})
    arguments = ["--vector", "out_diff", "--sense-vector", "sense_diff"]
    code, figures, errors = run_post("pulse.py", tmp_path, *arguments)
    assert code != 0 and not figures
    assert "not up by a full scale" in errors


def test_pulse_default_vectors_are_the_single_ended_ones(tmp_path):
    write_pulses(tmp_path)
    code, figures, errors = run_post("pulse.py", tmp_path)
    assert code != 0 and not figures
    assert "no vector 'v(out)'" in errors
    assert "no vector 'v(xdut.sense)'" in errors
