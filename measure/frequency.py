import numpy as np

from measure.waves import MeasureError


def unity_crossing(frequency, response):
    """First frequency where |response| falls through one, by log-log interpolation."""
    magnitude = np.abs(response)
    if magnitude[0] <= 1:
        raise MeasureError("the gain is below one at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("the gain never falls to one")
    index = below[0]
    x0, x1 = np.log10(frequency[index - 1]), np.log10(frequency[index])
    y0, y1 = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
    return float(10 ** (x0 + (0 - y0) * (x1 - x0) / (y1 - y0))), index


def phase_deg(response):
    """Phase in degrees, unwrapped from the lowest frequency."""
    return np.degrees(np.unwrap(np.angle(response)))


def dc_gain_db(response):
    return float(20 * np.log10(np.abs(response[0])))


def phase_margin_deg(frequency, loop_gain):
    """180 degrees plus the phase of a loop gain that is positive at DC, at its unity crossing."""
    if np.real(loop_gain[0]) <= 0:
        raise MeasureError("the loop gain is not positive at the lowest frequency")
    crossing, index = unity_crossing(frequency, loop_gain)
    phase = phase_deg(loop_gain)
    x = np.log10(frequency[index - 1 : index + 1])
    at_crossing = np.interp(np.log10(crossing), x, phase[index - 1 : index + 1])
    return float(180.0 + at_crossing), crossing


def spot_value(frequency, value, at):
    """value at one frequency, by log-log interpolation."""
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at} Hz lies outside the sweep")
    return float(10 ** np.interp(np.log10(at), np.log10(frequency), np.log10(value)))
