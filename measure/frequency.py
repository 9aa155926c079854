import numpy as np

from measure.waves import MeasureError


def unity_crossings(frequency, response):
    """Frequencies where |response| crosses one either way, by log-log interpolation.

    Returns the crossings and, for each, the index of the sample before it.
    """
    magnitude = np.abs(response)
    if np.any(magnitude <= 0) or np.any(frequency <= 0):
        raise MeasureError("a frequency or a magnitude is not positive")
    x, y = np.log10(frequency), np.log10(magnitude)
    above = y > 0
    edges = np.nonzero(above[:-1] != above[1:])[0]
    x0, x1 = x[edges], x[edges + 1]
    y0, y1 = y[edges], y[edges + 1]
    return 10 ** (x0 - y0 * (x1 - x0) / (y1 - y0)), edges


def falling_crossings(frequency, response):
    """unity_crossings of a response that starts above one and falls through it."""
    if np.abs(response[0]) <= 1:
        raise MeasureError("the gain is below one at the lowest frequency")
    crossings, edges = unity_crossings(frequency, response)
    if crossings.size == 0:
        raise MeasureError("the gain never falls to one")
    return crossings, edges


def unity_crossing(frequency, response):
    """First frequency where |response| falls through one."""
    crossings, _ = falling_crossings(frequency, response)
    return float(crossings[0])


def phase_deg(response):
    """Phase in degrees, unwrapped from the lowest frequency."""
    return np.degrees(np.unwrap(np.angle(response)))


def dc_gain_db(response):
    return float(20 * np.log10(np.abs(response[0])))


def phase_margin_deg(frequency, loop_gain):
    """Phase margin of a loop gain that is positive at DC, and its highest unity crossing.

    The margin at a crossing is 180 degrees plus the phase there; a loop that peaks
    back through one has several, and the least of them is returned.
    """
    if np.real(loop_gain[0]) <= 0:
        raise MeasureError("the loop gain is not positive at the lowest frequency")
    crossings, edges = falling_crossings(frequency, loop_gain)
    x, phase = np.log10(frequency), phase_deg(loop_gain)
    margins = [
        180.0 + np.interp(np.log10(crossing), x[edge : edge + 2], phase[edge : edge + 2])
        for crossing, edge in zip(crossings, edges)
    ]
    return float(min(margins)), float(crossings[-1])


def phase_crossings(frequency, response, level=-180.0):
    """Frequencies where the unwrapped phase crosses level either way, by interpolation on log frequency.

    Returns the crossings and, for each, the index of the sample before it.
    """
    if np.any(frequency <= 0):
        raise MeasureError("a frequency is not positive")
    x, phase = np.log10(frequency), phase_deg(response)
    below = phase < level
    edges = np.nonzero(below[:-1] != below[1:])[0]
    x0, x1 = x[edges], x[edges + 1]
    p0, p1 = phase[edges], phase[edges + 1]
    return 10 ** (x0 + (level - p0) * (x1 - x0) / (p1 - p0)), edges


def gain_margin_db(frequency, loop_gain):
    """Gain margin of a loop gain that is positive at DC, and the -180 degree crossing it is read at.

    The margin is -20 log10 |L| where the phase crosses -180 degrees, with the
    magnitude in dB interpolated on log frequency. A phase that dips below -180
    degrees and comes back crosses more than once, and the least margin is
    returned. None where the phase never reaches -180 degrees within the sweep.
    """
    if np.real(loop_gain[0]) <= 0:
        raise MeasureError("the loop gain is not positive at the lowest frequency")
    magnitude = np.abs(loop_gain)
    if np.any(magnitude <= 0):
        raise MeasureError("a magnitude is not positive")
    crossings, edges = phase_crossings(frequency, loop_gain)
    if crossings.size == 0:
        return None
    x, gain_db = np.log10(frequency), 20 * np.log10(magnitude)
    margins = np.array([
        -np.interp(np.log10(crossing), x[edge : edge + 2], gain_db[edge : edge + 2])
        for crossing, edge in zip(crossings, edges)
    ])
    worst = int(np.argmin(margins))
    return float(margins[worst]), float(crossings[worst])


def return_min(loop_gain):
    """Least distance of the loop gain from -1 over the sweep, at its samples."""
    return float(np.min(np.abs(1 + loop_gain)))


def spot_value(frequency, value, at):
    """value at one frequency, by log-log interpolation."""
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at} Hz lies outside the sweep")
    if np.any(value <= 0) or np.any(frequency <= 0):
        raise MeasureError("a frequency or a value is not positive")
    return float(10 ** np.interp(np.log10(at), np.log10(frequency), np.log10(value)))
