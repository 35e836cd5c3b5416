"""Closed-loop bandwidth and open-loop phase margin of a sampled loop."""
import numpy as np

from model.plant import REFERENCE

HALF_POWER = 2 ** -0.5
DC_TOLERANCE = 0.1


class ResponseError(ValueError):
    pass


def _checked(values, name, complex_ok=False):
    if values is None:
        raise ResponseError(f"no {name}")
    try:
        array = np.asarray(values, dtype=complex if complex_ok else float)
    except (TypeError, ValueError):
        raise ResponseError(f"the {name} holds a value that is not a number") from None
    if array.ndim != 1 or array.size < 8:
        raise ResponseError(f"the {name} needs at least 8 samples in one column")
    if not np.all(np.isfinite(array)):
        raise ResponseError(f"the {name} holds a value that is not finite")
    return array


def fit_bandwidth(frequencies, response):
    """-3 dB frequency of a closed-loop response whose DC gain is +1.

    The response must start at a gain of 1 within DC_TOLERANCE and in phase, since a loop with
    a swapped sign or a wrong gain does not follow its input. The -3 dB point is the first
    fall below 1/sqrt(2), interpolated on logarithmic axes.
    """
    frequencies = _checked(frequencies, "frequency list")
    response = _checked(response, "response", complex_ok=True)
    if frequencies.size != response.size:
        raise ResponseError("frequencies and response differ in length")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] < 0:
        raise ResponseError("frequencies must rise from zero or above")
    start = response[0]
    if abs(abs(start) - 1) > DC_TOLERANCE or start.real <= 0:
        raise ResponseError(f"the response starts at {start:.3f}, not at +1: wrong gain or sign")
    magnitude = np.abs(response)
    below = np.nonzero(magnitude < HALF_POWER)[0]
    if below.size == 0 or below[0] == 0:
        raise ResponseError("the response never falls below -3 dB")
    k = below[0]
    f0, f1 = frequencies[k - 1], frequencies[k]
    m0, m1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
    if f0 <= 0:
        return float(f1)
    fraction = (np.log(HALF_POWER) - m0) / (m1 - m0)
    return float(np.exp(np.log(f0) + fraction * (np.log(f1) - np.log(f0))))


def open_loop(alpha, prop_gain, int_gain):
    """Open loop of the PI filter and the DCO with a 1.5-cycle delay, as a function of z."""
    def transfer(z):
        return alpha * (prop_gain + int_gain * z / (z - 1)) * (z ** -1 + z ** -2) / (2 * (z - 1))
    return transfer


def closed_loop(transfer, frequencies, rate=REFERENCE):
    z = np.exp(2j * np.pi * np.asarray(frequencies) / rate)
    gain = transfer(z)
    return gain / (1 + gain)


def phase_margin(transfer, rate=REFERENCE, points=20000):
    """Phase margin in degrees at the highest crossing of unit gain below half the sample rate."""
    frequencies = np.linspace(rate * 1e-5, rate / 2 * 0.999, points)
    gain = transfer(np.exp(2j * np.pi * frequencies / rate))
    if not np.all(np.isfinite(gain)):
        raise ResponseError("the open loop is not finite")
    magnitude = np.abs(gain)
    crossing = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if crossing.size == 0:
        raise ResponseError("the open loop never crosses unit gain")
    k = crossing[-1]
    fraction = (np.log(magnitude[k])) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    frequency = frequencies[k] + fraction * (frequencies[k + 1] - frequencies[k])

    # Unwrap the phase from the lowest frequency, where a loop with integrators lies in (-360, 0]
    phase = np.angle(gain)
    if phase[0] > 0:
        phase[0] -= 2 * np.pi
    phase = np.degrees(np.unwrap(phase))
    at_crossing = phase[k] + fraction * (phase[k + 1] - phase[k])
    return float(180 + at_crossing), float(frequency)
