"""Rational fits of block AC responses, and the model parameters read from them."""

import numpy as np

from measure.arrays import paired_arrays
from measure.errors import MeasureError

ITERATIONS = 40

# a fit that misses by more than this has not converged; smaller misses are reported, not refused
DIVERGED = 0.25


def _band(frequency, response, low, high, kind):
    frequency, response = paired_arrays(frequency, response, kind)
    if frequency[0] <= 0.0 or np.any(np.diff(frequency) <= 0.0):
        raise MeasureError(f"{kind}: frequencies must be positive and strictly increasing")
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 8:
        raise MeasureError(f"{kind}: fewer than 8 points between {low:.4g} and {high:.4g} Hz")
    response = np.asarray(response, dtype=complex)[inside]
    if np.any(response == 0.0):
        raise MeasureError(f"{kind}: response is exactly zero at some frequency")
    return frequency[inside], response


def rational_fit(frequency, response, zeros, poles, low=0.0, high=np.inf, kind="response"):
    """N(s) / D(s) with D(0) = 1 fitted to the response between low and high, on relative error.

    Sanathanan-Koerner iteration: each pass solves the linearised problem weighted by the last
    denominator. Coefficients are returned in ascending powers of s (rad/s).
    """
    frequency, response = _band(frequency, response, low, high, kind)
    if len(frequency) < 2 * (zeros + poles + 1):
        raise MeasureError(f"{kind}: too few points for {zeros} zeros and {poles} poles")

    # normalised frequency keeps the columns of one size
    omega_scale = 2.0 * np.pi * np.sqrt(frequency[0] * frequency[-1])
    s = 1j * 2.0 * np.pi * frequency / omega_scale
    weight = 1.0 / np.abs(response)
    denominator = np.ones_like(s)

    for _ in range(ITERATIONS):
        row_weight = weight / np.abs(denominator)
        columns = [s**k for k in range(zeros + 1)] + [-response * s**k for k in range(1, poles + 1)]
        matrix = np.array(columns).T * row_weight[:, None]
        target = response * row_weight
        stacked = np.vstack([matrix.real, matrix.imag])
        solution = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)[0]
        numerator = solution[: zeros + 1]
        denominator_coefficients = np.concatenate([[1.0], solution[zeros + 1 :]])
        denominator = np.polyval(denominator_coefficients[::-1], s)

    fitted = np.polyval(numerator[::-1], s) / denominator
    error = float(np.max(np.abs(fitted / response - 1.0)))
    if not error <= DIVERGED:
        raise MeasureError(f"{kind}: the fit misses the response by {error:.0%}")
    scale = omega_scale ** -np.arange(max(zeros, poles) + 1)
    return numerator * scale[: zeros + 1], denominator_coefficients * scale[: poles + 1], error


def _real_roots_hz(coefficients, kind, what):
    """Corner frequencies in Hz of the left-half-plane real roots of an ascending polynomial."""
    roots = np.roots(coefficients[::-1])
    if np.any(np.abs(roots.imag) > 1e-6 * np.abs(roots)):
        raise MeasureError(f"{kind}: the fit gives complex {what} {roots}")
    roots = roots.real
    if np.any(roots >= 0.0):
        raise MeasureError(f"{kind}: the fit gives a right-half-plane {what[:-1]} {roots}")
    return np.sort(-roots / (2.0 * np.pi))


def ota_parameters(frequency, gain, high):
    """a0 / (1 + s/wp1) * (1 + s/wz) / (1 + s/(wp2 q2) + s^2/wp2^2) fitted up to `high` Hz, and the fit's worst error.

    The pole pair may be real or complex, so one form serves an OTA whose compensation zero
    leads its second pole and one where the two nearly cancel.
    """
    kind = "OTA gain"
    numerator, denominator, error = rational_fit(frequency, gain, 1, 3, high=high, kind=kind)
    if numerator[0] <= 0.0:
        raise MeasureError(f"{kind}: DC gain {numerator[0]:.4g} is not positive")
    roots = np.roots(denominator[::-1])
    dominant = np.argmin(np.abs(roots))
    first = roots[dominant]
    if abs(first.imag) > 1e-6 * abs(first) or first.real >= 0.0:
        raise MeasureError(f"{kind}: the dominant pole {first} is not real and stable")
    pair = np.delete(roots, dominant)
    product = (pair[0] * pair[1]).real
    damping = -(pair[0] + pair[1]).real / product
    if not (product > 0.0 and damping > 0.0):
        raise MeasureError(f"{kind}: the upper poles {pair} are not stable")
    omega = np.sqrt(product)
    (zero,) = _real_roots_hz(numerator, kind, "zeros")
    return {
        "a0": float(numerator[0]),
        "fp1": float(-first.real / (2.0 * np.pi)),
        "fp2": float(omega / (2.0 * np.pi)),
        "q2": float(1.0 / (omega * damping)),
        "fz": float(zero),
        "error": error,
    }


def second_order_parameters(frequency, gain, high):
    """Gain, natural frequency and Q of a response fitted by two poles up to `high` Hz, and the fit's worst error."""
    kind = "buffer gain"
    numerator, denominator, error = rational_fit(frequency, gain, 0, 2, high=high, kind=kind)
    _, first, second = denominator
    if numerator[0] <= 0.0 or first <= 0.0 or second <= 0.0:
        raise MeasureError(f"{kind}: the fit is not a stable low-pass ({numerator}, {denominator})")
    omega = 1.0 / np.sqrt(second)
    return {
        "gbuf": float(numerator[0]),
        "fbuf": float(omega / (2.0 * np.pi)),
        "qbuf": float(np.sqrt(second) / first),
        "error": error,
    }


def band_pass_parameters(frequency, gain, low, high, kind):
    """k s / (s + wh) / (1 + s/wp) fitted between low and high Hz, as two real poles of gain / s.

    Returns k, the high-pass corner fh, the upper pole fp (both Hz) and the fit's worst error.
    """
    frequency, gain = paired_arrays(frequency, gain, kind)
    numerator, denominator, error = rational_fit(
        frequency, np.asarray(gain, dtype=complex) / (2j * np.pi * frequency), 0, 2, low=low, high=high, kind=kind
    )
    corners = _real_roots_hz(denominator, kind, "poles")
    if not numerator[0] > 0.0:
        raise MeasureError(f"{kind}: the fitted gain {numerator[0]:.4g} is not positive")
    return {
        "k": float(numerator[0] * 2.0 * np.pi * corners[0]),
        "fh": float(corners[0]),
        "fp": float(corners[1]),
        "error": error,
    }


def biquad_parameters(frequency, gain, low, high, kind):
    """(h0 + h1 s + h2 s^2) / (1 + d1 s + d2 s^2) fitted between low and high Hz, and the fit's worst error."""
    numerator, denominator, error = rational_fit(frequency, gain, 2, 2, low=low, high=high, kind=kind)
    if not (denominator[1] > 0.0 and denominator[2] > 0.0):
        raise MeasureError(f"{kind}: the fitted denominator {denominator} is unstable")
    h0, h1, h2 = (float(value) for value in numerator)
    return {"h0": h0, "h1": h1, "h2": h2, "d1": float(denominator[1]), "d2": float(denominator[2]), "error": error}


def value_at(frequency, values, at, kind):
    """Complex value at `at` Hz, interpolated in log frequency."""
    frequency, values = paired_arrays(frequency, values, kind)
    # sweep ends differ in their last digit between analyses
    if not frequency[0] * (1 - 1e-9) <= at <= frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"{kind}: {at:.4g} Hz lies outside {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    position = np.clip(np.log10(at), np.log10(frequency[0]), np.log10(frequency[-1]))
    scale = np.log10(frequency)
    values = np.asarray(values, dtype=complex)
    return complex(np.interp(position, scale, values.real) + 1j * np.interp(position, scale, values.imag))


def capacitance(frequency, admittance, at, kind):
    """Capacitance of an admittance at `at` Hz; it must be capacitive."""
    value = value_at(frequency, admittance, at, kind).imag / (2.0 * np.pi * at)
    if not value > 0.0:
        raise MeasureError(f"{kind}: admittance at {at:.4g} Hz is not capacitive ({value:.4g} F)")
    return value
