import shutil

import numpy as np
import pytest

from conftest import run_post, write_raw


# good runs on the case folders

def test_ac(cases):
    code, figures, errors = run_post("ac.py", cases / "ac")
    assert code == 0, errors
    assert figures["bw_100k_mhz"] == pytest.approx(1.5915, rel=0.01)
    assert figures["bw_10k_mhz"] == pytest.approx(7.8018, rel=0.01)
    assert figures["gain_ratio"] == pytest.approx(100.0 / 10.2, rel=0.001)


def test_thd(cases):
    code, figures, errors = run_post("thd.py", cases / "thd")
    assert code == 0, errors
    assert figures["thd_100k_dbc"] == pytest.approx(-46.0, abs=0.5)
    assert figures["thd_10k_dbc"] == pytest.approx(-51.36, abs=0.5)


def test_slew_worst_of_both_orders(cases):
    code, figures, errors = run_post("slew.py", cases / "slew")
    assert code == 0, errors
    assert figures["rise_v_per_us"] == pytest.approx(16.0, rel=0.01)
    assert figures["fall_v_per_us"] == pytest.approx(10.0, rel=0.01)
    assert figures["rise_to_fall"] == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize(
    "file, vector, band, expected",
    [
        ("range_switch.raw", "v(out)", ["--tol-frac", "0.01"], 0.461),
        ("supply_step.raw", "v(out)", ["--tol-v", "0.005"], 0.461),
    ],
)
def test_settle(cases, file, vector, band, expected):
    arguments = ["--file", file, "--vector", vector, "--event-us", "1", "--name", "settle_us", *band]
    code, figures, errors = run_post("settle.py", cases / "settle", *arguments)
    assert code == 0, errors
    assert figures["settle_us"] == pytest.approx(expected, rel=0.01)


def test_settle_takes_the_longest_file(cases):
    # within 2.5 mV, range_switch settles after 0.461 us and supply_step after 0.600 us
    for files in (["range_switch.raw", "supply_step.raw"], ["supply_step.raw", "range_switch.raw"]):
        arguments = ["--name", "settle_us", "--event-us", "1", "--tol-v", "0.0025",
                     "--vector", "v(out)", "--file", files[0], "--file", files[1]]
        code, figures, errors = run_post("settle.py", cases / "settle", *arguments)
        assert code == 0, errors
        assert figures["settle_us"] == pytest.approx(0.600, rel=0.01)


def test_settle_fails_when_any_file_fails(cases, tmp_path):
    shutil.copy(cases / "settle" / "range_switch.raw", tmp_path)
    arguments = ["--name", "settle_us", "--event-us", "1", "--tol-frac", "0.01", "--vector", "v(out)",
                 "--file", "range_switch.raw", "--file", "supply_step.raw"]
    code, figures, errors = run_post("settle.py", tmp_path, *arguments)
    assert code != 0 and not figures
    assert "supply_step.raw" in errors


# slew with the worse ratio below one

def slew_record(path, first, second, rise_first):
    """Edges at 0.5 us and 1.5 us between 0.45 V and 0.70 V, at the given rates in V/us."""
    low, high = 0.45, 0.70
    start, middle = (low, high) if rise_first else (high, low)
    corners_time = [0.0, 0.5e-6, 0.5e-6 + 0.25 / first * 1e-6, 1.5e-6, 1.5e-6 + 0.25 / second * 1e-6, 2.5e-6]
    corners_value = [start, start, middle, middle, start, start]
    time = np.linspace(0.0, 2.5e-6, 2001)
    write_raw(path, {"time": time, "v(out)": np.interp(time, corners_time, corners_value)})


def test_slew_ratio_below_one(tmp_path):
    # rise first: 10 up, 20 down (0.5); fall first: 16 down, 12 up (0.75)
    slew_record(tmp_path / "slew_rise_first.raw", 10.0, 20.0, rise_first=True)
    slew_record(tmp_path / "slew_fall_first.raw", 16.0, 12.0, rise_first=False)
    code, figures, errors = run_post("slew.py", tmp_path)
    assert code == 0, errors
    assert figures["rise_v_per_us"] == pytest.approx(10.0, rel=0.01)
    assert figures["fall_v_per_us"] == pytest.approx(16.0, rel=0.01)
    assert figures["rise_to_fall"] == pytest.approx(0.5, rel=0.01)


def test_slew_orders_swapped_fail(cases, tmp_path):
    shutil.copy(cases / "slew" / "slew_rise_first.raw", tmp_path / "slew_fall_first.raw")
    shutil.copy(cases / "slew" / "slew_fall_first.raw", tmp_path / "slew_rise_first.raw")
    code, figures, errors = run_post("slew.py", tmp_path)
    assert code != 0
    assert not figures
    assert "should rise" in errors or "should fall" in errors


# broken inputs

def test_truncated_file_fails_its_figures(cases, tmp_path):
    for name in ("ac_100k.raw", "ac_10k.raw"):
        shutil.copy(cases / "ac" / name, tmp_path / name)
    blob = (tmp_path / "ac_10k.raw").read_bytes()
    (tmp_path / "ac_10k.raw").write_bytes(blob[:-200])
    code, figures, errors = run_post("ac.py", tmp_path)
    assert code != 0
    assert set(figures) == {"bw_100k_mhz"}
    assert "truncated" in errors


def write_single_pole_ranges(folder, frequency):
    for name, resistance, corner in (("ac_100k.raw", 1e5, 1.6e6), ("ac_10k.raw", 1e4, 8e6)):
        response = resistance / (1.0 + 1j * frequency / corner)
        write_raw(folder / name, {"frequency": frequency, "v(out)": response}, "AC Analysis")


def test_ac_sweep_must_start_in_the_passband(tmp_path):
    write_single_pole_ranges(tmp_path, np.logspace(4, 9, 51))
    code, figures, errors = run_post("ac.py", tmp_path)
    assert code != 0 and not figures
    assert "sweep starts at 1e+04 Hz" in errors


def test_synthesised_ac_passes(tmp_path):
    write_single_pole_ranges(tmp_path, np.logspace(2, 9, 71))
    code, figures, errors = run_post("ac.py", tmp_path)
    assert code == 0, errors
    assert figures["bw_100k_mhz"] == pytest.approx(1.6, rel=0.01)
    assert figures["bw_10k_mhz"] == pytest.approx(8.0, rel=0.01)
    assert figures["gain_ratio"] == pytest.approx(10.0, rel=0.001)


def test_missing_vector_fails(cases):
    arguments = ["--file", "range_switch.raw", "--vector", "v(sense)", "--event-us", "1",
                 "--name", "settle_us", "--tol-v", "0.005"]
    code, figures, errors = run_post("settle.py", cases / "settle", *arguments)
    assert code != 0 and not figures
    assert "no vector 'v(sense)'" in errors


def test_missing_files_fail(tmp_path):
    for script in ("ac.py", "thd.py", "slew.py"):
        code, figures, _ = run_post(script, tmp_path)
        assert code != 0 and not figures


def test_unset_run_folder_fails():
    code, figures, errors = run_post("thd.py", None)
    assert code != 0 and not figures
    assert "SIGNOFF_DIR" in errors


def test_settle_needs_a_band(cases):
    arguments = ["--file", "range_switch.raw", "--vector", "v(out)", "--event-us", "1",
                 "--name", "settle_us"]
    code, figures, _ = run_post("settle.py", cases / "settle", *arguments)
    assert code != 0 and not figures
