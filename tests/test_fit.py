import sys

import numpy as np
import pytest
from conftest import ROOT, write_raw

from measure import MeasureError
from model.records import RecordError, simulate
from model.fit import (
    band_pass_parameters,
    biquad_parameters,
    capacitance,
    ota_parameters,
    rational_fit,
    second_order_parameters,
)

sys.path.insert(0, str(ROOT / "bench"))
import fit_model  # noqa: E402

FREQUENCY = np.logspace(0, 9, 181)


def s_of(frequency):
    return 2j * np.pi * frequency


def ota_response(frequency, a0, fp1, fp2, q2, fz):
    s = s_of(frequency)
    w1, w2, wz = (2 * np.pi * f for f in (fp1, fp2, fz))
    return a0 / (1 + s / w1) * (1 + s / wz) / (1 + s / (w2 * q2) + (s / w2) ** 2)


# single pole


def test_single_pole_gives_back_gain_and_corner():
    gain = 5000.0 / (1 + s_of(FREQUENCY) / (2 * np.pi * 4e3))
    numerator, denominator, error = rational_fit(FREQUENCY, gain, 0, 1)
    assert numerator[0] == pytest.approx(5000.0, rel=1e-6)
    assert 1 / (2 * np.pi * denominator[1]) == pytest.approx(4e3, rel=1e-6)
    assert error < 1e-6


def test_single_pole_inverting_keeps_its_sign():
    gain = -0.002 / (1 + s_of(FREQUENCY) / (2 * np.pi * 1e6))
    numerator, denominator, _ = rational_fit(FREQUENCY, gain, 0, 1)
    assert numerator[0] == pytest.approx(-0.002, rel=1e-6)
    assert 1 / (2 * np.pi * denominator[1]) == pytest.approx(1e6, rel=1e-6)


# OTA form, both a real and a complex upper pair


@pytest.mark.parametrize("q2", [0.4, 0.8])
def test_ota_parameters_recovered(q2):
    known = {"a0": 6000.0, "fp1": 4.5e3, "fp2": 65e6, "q2": q2, "fz": 25e6}
    fitted = ota_parameters(FREQUENCY, ota_response(FREQUENCY, **known), 50e6)
    for name, value in known.items():
        assert fitted[name] == pytest.approx(value, rel=0.01), name
    assert fitted["error"] < 0.01


def test_ota_band_limit_is_respected():
    # a third pole far above the band must not disturb the fit below it
    known = {"a0": 6000.0, "fp1": 4.5e3, "fp2": 65e6, "q2": 0.6, "fz": 25e6}
    gain = ota_response(FREQUENCY, **known) / (1 + s_of(FREQUENCY) / (2 * np.pi * 2e9))
    fitted = ota_parameters(FREQUENCY, gain, 50e6)
    assert fitted["fp2"] == pytest.approx(65e6, rel=0.03)


def test_ota_right_half_plane_zero_fails():
    s = s_of(FREQUENCY)
    gain = 6000 / (1 + s / (2 * np.pi * 4.5e3)) * (1 - s / (2 * np.pi * 25e6)) / (1 + s / (2 * np.pi * 80e6)) ** 2
    with pytest.raises(MeasureError, match="right-half-plane"):
        ota_parameters(FREQUENCY, gain, 1e9)


def test_unfittable_response_fails():
    # one pole cannot follow two
    gain = 1.0 / (1 + s_of(FREQUENCY) / 1e6) ** 2
    with pytest.raises(MeasureError, match="misses"):
        rational_fit(FREQUENCY, gain, 0, 1)


# buffer and supply forms


def test_second_order_recovered():
    s = s_of(FREQUENCY)
    w0 = 2 * np.pi * 80e6
    gain = 0.99 / (1 + s / (w0 * 0.6) + (s / w0) ** 2)
    fitted = second_order_parameters(FREQUENCY, gain, 300e6)
    assert fitted["gbuf"] == pytest.approx(0.99, rel=1e-4)
    assert fitted["fbuf"] == pytest.approx(80e6, rel=1e-3)
    assert fitted["qbuf"] == pytest.approx(0.6, rel=1e-3)


def test_biquad_recovered_with_sign():
    s = s_of(FREQUENCY)
    h0, wz, wp = -0.0019, 2 * np.pi * 2e6, 2 * np.pi * 20e6
    gain = h0 * (1 + s / wz) / (1 + s / wp) ** 2
    fitted = biquad_parameters(FREQUENCY, gain, 1e3, 10e6, "supply")
    assert fitted["h0"] == pytest.approx(h0, rel=1e-4)
    assert fitted["h1"] == pytest.approx(h0 / wz, rel=1e-3)
    assert fitted["d1"] == pytest.approx(2 / wp, rel=1e-3)
    assert fitted["d2"] == pytest.approx(1 / wp**2, rel=1e-3)


def test_band_pass_recovered_and_sign_checked():
    s = s_of(FREQUENCY)
    wh, wp = 2 * np.pi * 6e6, 2 * np.pi * 40e6
    gain = 0.13 * s / (s + wh) / (1 + s / wp)
    fitted = band_pass_parameters(FREQUENCY, gain, 300e3, 30e6, "boost")
    assert fitted["k"] == pytest.approx(0.13, rel=1e-4)
    assert fitted["fh"] == pytest.approx(6e6, rel=1e-3)
    assert fitted["fp"] == pytest.approx(40e6, rel=1e-3)
    # a corner twice as high is read as such
    fitted = band_pass_parameters(FREQUENCY, 0.13 * s / (s + 2 * wh) / (1 + s / wp), 300e3, 30e6, "boost")
    assert fitted["fh"] == pytest.approx(12e6, rel=1e-3)
    with pytest.raises(MeasureError, match="not positive"):
        band_pass_parameters(FREQUENCY, -gain, 300e3, 30e6, "boost")


def test_band_pass_with_complex_poles_fails():
    s = s_of(FREQUENCY)
    w0 = 2 * np.pi * 10e6
    gain = 0.1 * s / w0 / (1 + s / (w0 * 2.0) + (s / w0) ** 2)
    with pytest.raises(MeasureError, match="complex poles"):
        band_pass_parameters(FREQUENCY, gain, 300e3, 30e6, "boost")


def test_capacitance_and_its_sign():
    admittance = 2j * np.pi * FREQUENCY * 0.3e-12 + 1e-6
    assert capacitance(FREQUENCY, admittance, 1e6, "node") == pytest.approx(0.3e-12, rel=1e-6)
    with pytest.raises(MeasureError, match="not capacitive"):
        capacitance(FREQUENCY, -admittance, 1e6, "node")


# bad input


def test_too_few_points_fail():
    with pytest.raises(MeasureError, match="fewer than 8"):
        rational_fit(FREQUENCY[:5], np.ones(5), 0, 1)


def test_nan_fails():
    gain = 1.0 / (1 + s_of(FREQUENCY) / 1e4)
    gain[10] = np.nan
    with pytest.raises(MeasureError):
        rational_fit(FREQUENCY, gain, 0, 1)


# the bench's OTA runs, written as ngspice raw files


OTA_KNOWN = {"a0": 6000.0, "fp1": 4.5e3, "fp2": 65e6, "q2": 0.6, "fz": 25e6}


def write_ota_runs(folder):
    gain = ota_response(FREQUENCY, **OTA_KNOWN)
    write_raw(
        folder / "ota_gain.raw",
        {"frequency": FREQUENCY.astype(complex), "v(ota_out)": gain, "v(inp)": np.ones_like(gain), "v(inn)": np.zeros_like(gain)},
        "AC Analysis",
    )
    supply = FREQUENCY[FREQUENCY >= 100]
    input_referred = -0.0019 * (1 + s_of(supply) / (2 * np.pi * 2e6)) / (1 + s_of(supply) / (2 * np.pi * 20e6)) ** 2
    write_raw(
        folder / "ota_supply.raw",
        {
            "frequency": supply.astype(complex),
            "v(ota_out)": input_referred * ota_response(supply, **OTA_KNOWN),
            "v(vdd)": np.ones_like(supply, dtype=complex),
        },
        "AC Analysis",
    )
    write_raw(
        folder / "ota_input.raw",
        {"frequency": np.array([1e6 + 0j]), "i(vinn)": np.array([-2j * np.pi * 1e6 * 0.15e-12]), "v(inn)": np.array([1 + 0j])},
        "AC Analysis",
    )
    write_raw(
        folder / "ota_op.raw",
        {
            "v(iref)": np.array([0.62]),
            "i(vbias_supply)": np.array([40e-6]),
            "i(vota_supply)": np.array([100e-6]),
            "i(vsource)": np.array([70e-6]),
            "i(vsink)": np.array([-1.2e-3]),
        },
        "Operating Point",
    )


def test_bench_fits_ota_runs(tmp_path):
    write_ota_runs(tmp_path)
    fitted = fit_model.fit_ota(tmp_path)
    for name, value in OTA_KNOWN.items():
        assert fitted[name] == pytest.approx(value, rel=0.01), name
    assert fitted["sh0"] == pytest.approx(-0.0019, rel=1e-3)
    assert fitted["cin_ota"] == pytest.approx(0.15e-12, rel=1e-3)
    assert fitted["isource"] == pytest.approx(70e-6)
    assert fitted["isink"] == pytest.approx(1.2e-3)


def test_bench_missing_run_fails(tmp_path):
    write_ota_runs(tmp_path)
    (tmp_path / "ota_supply.raw").unlink()
    with pytest.raises(MeasureError):
        fit_model.fit_ota(tmp_path)


def test_bench_truncated_run_fails(tmp_path):
    write_ota_runs(tmp_path)
    path = tmp_path / "ota_gain.raw"
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(MeasureError):
        fit_model.fit_ota(tmp_path)


def test_bench_source_limit_sign_checked(tmp_path):
    write_ota_runs(tmp_path)
    write_raw(
        tmp_path / "ota_op.raw",
        {
            "v(iref)": np.array([0.62]),
            "i(vbias_supply)": np.array([40e-6]),
            "i(vota_supply)": np.array([100e-6]),
            "i(vsource)": np.array([-70e-6]),
            "i(vsink)": np.array([-1.2e-3]),
        },
        "Operating Point",
    )
    with pytest.raises(MeasureError, match="wrong sign"):
        fit_model.fit_ota(tmp_path)


# failed simulations


def test_simulation_error_fails(tmp_path):
    deck = "broken\nR1 a 0 1k\nX1 a 0 missing_subcircuit\n.control\nop\nwrite broken.raw v(a)\n.endc\n.end\n"
    with pytest.raises(RecordError):
        simulate(deck, tmp_path, "broken", ["broken.raw"])


def test_simulation_without_its_raw_fails(tmp_path):
    deck = "quiet\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(RecordError, match="wrote no"):
        simulate(deck, tmp_path, "quiet", ["quiet.raw"])


def test_stale_raw_is_not_taken(tmp_path):
    (tmp_path / "quiet.raw").write_text("from an earlier run")
    deck = "quiet\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(RecordError, match="wrote no"):
        simulate(deck, tmp_path, "quiet", ["quiet.raw"])
