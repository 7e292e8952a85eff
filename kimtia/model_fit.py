"""Fit of the behavioural model's transimpedance to block responses from ngspice."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from kimtia import spice

MIDBAND = 100e6
BAND_LOW = 0.25
BAND_HIGH = 1.5


class FitError(ValueError):
    pass


@dataclass
class PolePair:
    f0: float
    q: float
    delay: float
    error_pct: float
    band: tuple

    def poles(self):
        """The two pole frequencies in Hz, complex for q above 0.5."""
        root = np.sqrt(complex(1 - 4 * self.q ** 2))
        scale = self.f0 / (2 * self.q)
        return scale * (1 - root), scale * (1 + root)


def read_ac(path, vectors):
    """Frequency and complex vectors from an ngspice wrdata file of an ac run."""
    data = spice.read_columns(path, "frequency", 1 + 2 * vectors, FitError)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: a value is not finite")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise FitError(f"{path}: frequencies are not positive and rising")
    return frequency, [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(vectors)]


def value_at(frequency, response, at):
    """Complex response at one frequency, interpolated on a log frequency axis."""
    if not frequency[0] <= at <= frequency[-1]:
        raise FitError(f"{at:.4g} Hz is outside the sweep ({frequency[0]:.4g} to {frequency[-1]:.4g} Hz)")
    axis = np.log(frequency)
    return complex(np.interp(math.log(at), axis, response.real) + 1j * np.interp(math.log(at), axis, response.imag))


def _crossing(frequency, magnitude, level, index):
    """Frequency between points index and index + 1 where magnitude crosses level, in dB over log f."""
    low, high = 20 * np.log10(magnitude[index:index + 2])
    target = 20 * math.log10(level)
    share = (target - low) / (high - low)
    span = np.log(frequency[index:index + 2])
    return float(np.exp(span[0] + share * (span[1] - span[0])))


def bandwidth(frequency, response, reference=MIDBAND):
    """-3 dB frequency: the last fall through 1/sqrt(2) of the response at the reference."""
    magnitude = np.abs(response)
    level = abs(value_at(frequency, response, reference)) / math.sqrt(2)
    if level <= 0:
        raise FitError("the response is zero at the reference frequency")
    above = magnitude >= level
    falls = np.nonzero(above[:-1] & ~above[1:] & (frequency[1:] > reference))[0]
    if len(falls) == 0:
        raise FitError(f"the response does not fall 3 dB below its value at {reference:.4g} Hz")
    return _crossing(frequency, magnitude, level, falls[-1])


def highpass_corner(frequency, response, reference=MIDBAND):
    """Low -3 dB frequency: the first rise through 1/sqrt(2) of the response at the reference."""
    magnitude = np.abs(response)
    level = abs(value_at(frequency, response, reference)) / math.sqrt(2)
    below = magnitude < level
    rises = np.nonzero(below[:-1] & ~below[1:] & (frequency[1:] <= reference))[0]
    if len(rises) == 0:
        raise FitError(f"the response does not rise through -3 dB below {reference:.4g} Hz")
    return _crossing(frequency, magnitude, level, rises[0])


def pole_pair_response(frequency, zt0, f0, q, fhp=0.0):
    """Zt0 s/(s + whp) / (1 + s/(q w0) + s^2/w0^2) at the given frequencies."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    w0 = 2 * np.pi * f0
    highpass = s / (s + 2 * np.pi * fhp)
    return zt0 * highpass / (1 + s / (q * w0) + (s / w0) ** 2)


def midband(frequency, response, reference=MIDBAND):
    """Mid-band transimpedance, positive when the output rises with the input."""
    value = value_at(frequency, response, reference)
    if value.real <= 0:
        raise FitError(f"the response at {reference:.4g} Hz is {value:.4g}, not in phase with the input")
    return abs(value)


def fit_pole_pair(frequency, response, zt0, band=(BAND_LOW, BAND_HIGH)):
    """Natural frequency, q and delay of two poles fitted to a complex response.

    The fit matches Zt0 exp(-s delay) / (1 + s/(q w0) + s^2/w0^2) to the
    response by least squares on the complex difference relative to the
    response's magnitude, over band[0] to band[1] times the response's -3 dB
    frequency. The delay stands for the poles far above the band, whose phase
    two poles alone would otherwise trade against the magnitude. The error
    returned is the largest relative difference in the band.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if not (zt0 > 0 and math.isfinite(zt0)):
        raise FitError(f"mid-band transimpedance {zt0!r} is not positive")
    corner = bandwidth(frequency, response)
    low, high = band[0] * corner, band[1] * corner
    chosen = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(chosen) < 4:
        raise FitError(f"fewer than four frequencies from {low:.4g} to {high:.4g} Hz")
    f = frequency[chosen]
    h = response[chosen]

    def difference(parameters):
        f0, q = np.exp(parameters[:2])
        delay = parameters[2] * 1e-12
        shifted = pole_pair_response(f, zt0, f0, q) * np.exp(-2j * np.pi * f * delay)
        return (shifted - h) / np.abs(h)

    def residual(parameters):
        error = difference(parameters)
        return np.concatenate([error.real, error.imag])

    start = [math.log(corner), math.log(1 / math.sqrt(2)), 0.0]
    result = least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise FitError(f"the pole fit did not converge: {result.message}")
    f0, q = (float(value) for value in np.exp(result.x[:2]))
    delay = float(result.x[2]) * 1e-12
    if not all(math.isfinite(value) for value in (f0, q, delay)):
        raise FitError("the pole fit ended on a value that is not finite")
    error = np.abs(difference(result.x))
    return PolePair(f0=f0, q=q, delay=delay, error_pct=float(100 * error.max()),
                    band=(float(low), float(high)))


def highpass_from_loop(ota_gm, sink_gm, transimpedance, capacitance):
    """High-pass corner in Hz of the offset loop, Gm gm,sink RT / (2 pi C)."""
    values = (ota_gm, sink_gm, transimpedance, capacitance)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise FitError(f"loop values must be positive: Gm {ota_gm!r}, gm,sink {sink_gm!r}, "
                       f"RT {transimpedance!r}, C {capacitance!r}")
    return ota_gm * sink_gm * transimpedance / (2 * np.pi * capacitance)
