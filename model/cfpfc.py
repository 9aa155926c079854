"""Four-node small-signal model of the CFPFC core and its measurements.

Nodes are n1, n2, n3 and OUT, with vd = v(INP) - v(INN):

    (G + sC) v = b vd,  v = [v1 v2 v3 vo],  A(s) = vo / vd = N(s) / D(s)

Polynomials are numpy coefficient arrays, highest power of s first, in SI
units (s in rad/s), as scipy.signal takes them.
"""

import math

import numpy as np
from numpy.polynomial import Polynomial
from scipy import optimize, signal

CONDUCTANCES = ("gm1", "gmd", "gm2", "gm3", "gmf3", "gm4", "gmf4", "g1", "g2", "g3", "go")
CAPACITANCES = ("C1", "C2", "C3", "CL", "Cm", "Cp")

# internal scales, so that G and sC entries are near one
G_REF = 1e-6
W_REF = 2 * math.pi * 1e5


def check_parameters(p):
    """Raise unless every model symbol is present, finite and physical."""
    missing = [name for name in CONDUCTANCES + CAPACITANCES if name not in p]
    if missing:
        raise KeyError(f"missing parameters: {', '.join(missing)}")
    for name in CONDUCTANCES + CAPACITANCES:
        value = p[name]
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
            raise TypeError(f"{name} is not a number: {value!r}")
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite: {value}")
    for name in CONDUCTANCES:
        if p[name] <= 0:
            raise ValueError(f"{name} must be positive: {p[name]}")
    for name in CAPACITANCES:
        if p[name] < 0:
            raise ValueError(f"{name} must not be negative: {p[name]}")
    if p["CL"] + p["Cm"] <= 0:
        raise ValueError("OUT has no capacitance")


def matrices(p):
    """G, C and b of the four-node model, in SI units."""
    check_parameters(p)
    gm1, gmd, gm2, gm3 = p["gm1"], p["gmd"], p["gm2"], p["gm3"]
    gmf3, gm4, gmf4 = p["gmf3"], p["gm4"], p["gmf4"]
    g1, g2, g3, go = p["g1"], p["g2"], p["g3"], p["go"]
    C1, C2, C3, CL, Cm, Cp = p["C1"], p["C2"], p["C3"], p["CL"], p["Cm"], p["Cp"]
    k = gm1 / (2 * gmd)
    G = np.array([
        [g1, 0.0, 0.0, 0.0],
        [gm2, g2, 0.0, 0.0],
        [0.0, gm3, g3, 0.0],
        [gmf4, 0.0, gm4, go],
    ])
    C = np.array([
        [C1 + Cm + Cp, 0.0, -Cp, -Cm],
        [0.0, C2, 0.0, 0.0],
        [-Cp, 0.0, C3 + Cp, 0.0],
        [-Cm, 0.0, 0.0, CL + Cm],
    ])
    b = np.array([-gm1, 0.0, -k * gmf3, 0.0])
    return G, C, b


def _determinant(entries):
    """Determinant of a square list of Polynomial entries, by cofactors."""
    n = len(entries)
    if n == 1:
        return entries[0][0]
    total = Polynomial([0.0])
    for column in range(n):
        minor = [row[:column] + row[column + 1:] for row in entries[1:]]
        term = entries[0][column] * _determinant(minor)
        total = total + term if column % 2 == 0 else total - term
    return total


def _to_s(poly, order):
    """Polynomial in x = s / W_REF with entries in G_REF to SI coefficients of s."""
    coefficients = np.zeros(order + 1)
    values = poly.coef
    coefficients[: len(values)] = values
    coefficients = coefficients * G_REF**4 / W_REF ** np.arange(order + 1)
    return np.trim_zeros(coefficients[::-1], "f")


def open_loop(p):
    """Numerator and denominator of A(s) = vo / vd."""
    G, C, b = matrices(p)
    g = G / G_REF
    c = C * W_REF / G_REF
    v = b / G_REF
    entries = [[Polynomial([g[i, j], c[i, j]]) for j in range(4)] for i in range(4)]
    denominator = _determinant(entries)
    # Cramer: the OUT column replaced by b
    for i in range(4):
        entries[i][3] = Polynomial([v[i]])
    numerator = _determinant(entries)
    return _to_s(numerator, 4), _to_s(denominator, 4)


def dc_gain(num, den):
    """A(0); raises if A has a pole at the origin."""
    num, den = np.atleast_1d(num), np.atleast_1d(den)
    if den[-1] == 0:
        raise ValueError("pole at the origin, DC gain is unbounded")
    return num[-1] / den[-1]


def denominator_coefficients(p):
    """Coefficients a0..a4 of det(G + sC), lowest power first."""
    _, den = open_loop(p)
    return den[::-1]


def _frequency_scale(poly):
    """A frequency near the nonzero roots of poly."""
    trimmed = np.trim_zeros(poly, "b")
    degree = len(trimmed) - 1
    if degree <= 0:
        return 1.0
    return abs(trimmed[-1] / trimmed[0]) ** (1.0 / degree)


def roots(poly):
    """Roots of a polynomial in s, found at a scaled frequency."""
    poly = np.trim_zeros(np.asarray(poly, dtype=float), "f")
    if poly.size == 0 or not np.all(np.isfinite(poly)):
        raise ValueError(f"not a polynomial: {poly}")
    w = _frequency_scale(poly)
    degree = len(poly) - 1
    scaled = poly * w ** (degree - np.arange(degree + 1))
    return np.roots(scaled / np.max(np.abs(scaled))) * w


def hurwitz_conditions(a):
    """Routh-Hurwitz conditions of a4 s^4 + a3 s^3 + a2 s^2 + a1 s + a0.

    a is given highest power first. Returns the named conditions and whether
    each holds; all hold if and only if every root lies in the left half plane.
    """
    a = np.asarray(a, dtype=float)
    if a.shape != (5,) or not np.all(np.isfinite(a)) or a[0] == 0:
        raise ValueError(f"not a fourth-order polynomial: {a}")
    a4, a3, a2, a1, a0 = a / a[0]
    if a0 > 0:
        w = a0 ** 0.25
        a3, a2, a1, a0 = a3 / w, a2 / w**2, a1 / w**3, a0 / w**4
    return {
        "a3 > 0": a3 > 0,
        "a2 > 0": a2 > 0,
        "a1 > 0": a1 > 0,
        "a0 > 0": a0 > 0,
        "a3 a2 > a4 a1": a3 * a2 > a4 * a1,
        "a3 a2 a1 > a4 a1^2 + a3^2 a0": a3 * a2 * a1 > a4 * a1**2 + a3**2 * a0,
    }


def is_hurwitz(a):
    return all(hurwitz_conditions(a).values())


def follower(num, den):
    """Closed-loop numerator and denominator of A in unity feedback, N / (D + N)."""
    return np.asarray(num, dtype=float), np.polyadd(den, num)


def damping_ratios(poles):
    """zeta = -Re(p) / |p| of each pole; negative in the right half plane."""
    poles = np.asarray(poles, dtype=complex)
    if poles.size == 0 or not np.all(np.isfinite(poles)):
        raise ValueError(f"no usable poles: {poles}")
    magnitude = np.abs(poles)
    if np.any(magnitude == 0):
        raise ValueError("pole at the origin has no damping ratio")
    return -poles.real / magnitude


def least_damping(poles):
    """Smallest damping ratio among the poles, and that pole."""
    zeta = damping_ratios(poles)
    worst = int(np.argmin(zeta))
    return float(zeta[worst]), complex(np.asarray(poles, dtype=complex)[worst])


def _phase(num, den, w):
    """Unwrapped phase of num/den at jw, continuous from w -> 0 (radians).

    Each root is taken as a factor (1 - s/r), whose angle stays in one half
    plane for w > 0, so no unwrapping across frequency is needed.
    """
    num = np.trim_zeros(np.asarray(num, dtype=float), "f")
    den = np.trim_zeros(np.asarray(den, dtype=float), "f")
    integrators = len(den) - len(np.trim_zeros(den, "b"))
    differentiators = len(num) - len(np.trim_zeros(num, "b"))
    num, den = np.trim_zeros(num, "b"), np.trim_zeros(den, "b")
    low = num[-1] / den[-1]
    phase = np.where(low > 0, 0.0, math.pi) + (differentiators - integrators) * math.pi / 2
    s = 1j * np.asarray(w, dtype=float)
    for z in roots(num) if len(num) > 1 else []:
        phase = phase + np.angle(1 - s / z)
    for pole in roots(den) if len(den) > 1 else []:
        phase = phase - np.angle(1 - s / pole)
    return phase


def unity_crossings(num, den, w_min=1.0, w_max=1e12, points=4000):
    """Every frequency (rad/s) where |num/den| crosses one, ascending."""
    w = np.logspace(math.log10(w_min), math.log10(w_max), points)

    def log_magnitude(x):
        return np.log(np.abs(np.polyval(num, 1j * x))) - np.log(np.abs(np.polyval(den, 1j * x)))

    values = log_magnitude(w)
    if not np.all(np.isfinite(values)):
        raise ValueError("loop gain is not finite on the frequency grid")
    crossings = []
    for i in np.flatnonzero(np.sign(values[:-1]) != np.sign(values[1:])):
        crossings.append(optimize.brentq(log_magnitude, w[i], w[i + 1], xtol=1e-12 * w[i], rtol=1e-12))
    return np.array(crossings)


def phase_margin(num, den, w_min=1.0, w_max=1e12):
    """UGB (Hz) and phase margin (degrees) of a negative-feedback loop gain num/den.

    The UGB is the highest unity crossing; the margin is the least over all
    crossings. Raises if the loop gain never crosses one or is negative at DC.
    """
    num = np.asarray(num, dtype=float)
    den = np.asarray(den, dtype=float)
    if not (np.all(np.isfinite(num)) and np.all(np.isfinite(den))):
        raise ValueError("loop gain coefficients are not finite")
    low = np.trim_zeros(num, "b")[-1] / np.trim_zeros(den, "b")[-1]
    if low <= 0:
        raise ValueError("loop gain is not positive at low frequency: not negative feedback")
    crossings = unity_crossings(num, den, w_min, w_max)
    if crossings.size == 0:
        raise ValueError("loop gain never crosses one")
    margins = 180.0 + np.degrees(_phase(num, den, crossings))
    return crossings[-1] / (2 * math.pi), float(np.min(margins))


def settling_time(num, den, tolerance=0.01, points=20000):
    """Time for a small step through num/den to stay within tolerance of its final value.

    Raises if the system is unstable or has not settled by the end of the record.
    """
    num = np.asarray(num, dtype=float)
    den = np.asarray(den, dtype=float)
    poles = roots(den)
    if np.any(poles.real >= 0):
        raise ValueError(f"system is not stable, poles {poles}")
    final = dc_gain(num, den)
    if final == 0:
        raise ValueError("step response settles to zero")
    slowest = np.min(-poles.real)
    fastest = np.max(np.abs(poles))
    t_end = 40.0 / slowest
    if t_end * fastest / points > 2.0:
        points = int(min(2e6, t_end * fastest))
    t = np.linspace(0.0, t_end, points)
    _, y = signal.step((num, den), T=t)
    error = np.abs(y - final) - tolerance * abs(final)
    outside = np.flatnonzero(error > 0)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last >= len(t) - 2:
        raise ValueError("step response has not settled within the record")
    # linear interpolation to the band edge
    t0, t1, e0, e1 = t[last], t[last + 1], error[last], error[last + 1]
    return float(t0 + (t1 - t0) * e0 / (e0 - e1))


def follower_summary(p):
    """Closed-loop roots, least damping, UGB, PM and Hurwitz result of the follower."""
    num, den = open_loop(p)
    cl_num, cl_den = follower(num, den)
    poles = roots(cl_den)
    zeta, worst = least_damping(poles)
    summary = {
        "dc_gain": dc_gain(num, den),
        "coefficients": den[::-1],
        "closed_loop_poles": poles,
        "least_damping": zeta,
        "least_damped_pole": worst,
        "max_real": float(np.max(poles.real)),
        "hurwitz": is_hurwitz(cl_den) if len(cl_den) == 5 else False,
    }
    summary["ugb"], summary["phase_margin"] = phase_margin(num, den)
    return summary
