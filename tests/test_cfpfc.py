import math

import numpy as np
import pytest
import scipy.linalg

from model import cfpfc
from model.parameters import TYPICAL, typical


def second_order_loop(w0, zeta):
    """A(s) = w0^2 / (s (s + 2 zeta w0)), whose follower is s^2 + 2 zeta w0 s + w0^2."""
    return np.array([w0**2]), np.array([1.0, 2 * zeta * w0, 0.0])


def second_order_margin(w0, zeta):
    x = math.sqrt(math.sqrt(1 + 4 * zeta**4) - 2 * zeta**2)
    return x * w0, math.degrees(math.atan(2 * zeta / x))


# measurements on known systems

@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.8])
def test_phase_margin_of_second_order_loop(zeta):
    w0 = 2 * math.pi * 1e5
    num, den = second_order_loop(w0, zeta)
    ugb, pm = cfpfc.phase_margin(num, den)
    crossing, expected = second_order_margin(w0, zeta)
    assert ugb == pytest.approx(crossing / (2 * math.pi), rel=1e-6)
    assert pm == pytest.approx(expected, abs=0.01)


def test_phase_margin_of_first_order_loop_is_ninety():
    ugb, pm = cfpfc.phase_margin([1e6], [1.0, 1e3])
    assert ugb == pytest.approx(math.sqrt(1e12 - 1e6) / (2 * math.pi), rel=1e-6)
    assert pm == pytest.approx(90 + math.degrees(math.atan(1e3 / math.sqrt(1e12 - 1e6))), abs=0.01)


def test_phase_margin_takes_least_over_crossings():
    # an integrator into a sharp resonance crosses one three times
    wc, wn, zeta = 1e4, 1e5, 0.02
    num = np.array([wc * wn**2])
    den = np.polymul([1.0, 0.0], [1.0, 2 * zeta * wn, wn**2])
    crossings = cfpfc.unity_crossings(num, den)
    assert len(crossings) == 3
    w = np.logspace(0, 8, 400001)
    phase = np.unwrap(np.angle(np.polyval(num, 1j * w) / np.polyval(den, 1j * w)))
    margins = 180 + np.degrees(np.interp(crossings, w, phase))
    ugb, pm = cfpfc.phase_margin(num, den)
    assert ugb == pytest.approx(crossings[-1] / (2 * math.pi))
    assert pm == pytest.approx(np.min(margins), abs=0.05)
    assert pm < margins[0] - 45


def test_phase_margin_rejects_positive_feedback():
    num, den = second_order_loop(1e5, 0.5)
    with pytest.raises(ValueError, match="negative feedback"):
        cfpfc.phase_margin(-num, den)


def test_phase_margin_rejects_loop_below_one():
    with pytest.raises(ValueError, match="never crosses"):
        cfpfc.phase_margin([0.5], [1e-6, 1.0])


def test_phase_margin_rejects_nan():
    with pytest.raises(ValueError):
        cfpfc.phase_margin([math.nan], [1.0, 1.0, 0.0])


@pytest.mark.parametrize("zeta", [0.2, 0.707])
def test_follower_damping_of_second_order_loop(zeta):
    w0 = 1e5
    num, den = second_order_loop(w0, zeta)
    _, cl_den = cfpfc.follower(num, den)
    poles = cfpfc.roots(cl_den)
    assert np.allclose(np.abs(poles), w0)
    least, _ = cfpfc.least_damping(poles)
    assert least == pytest.approx(zeta, abs=1e-9)


def test_least_damping_in_either_order():
    complex_pair = [-1 + 1j * math.sqrt(3), -1 - 1j * math.sqrt(3)]
    real = [-2.0]
    for poles in (complex_pair + real, real + complex_pair):
        zeta, pole = cfpfc.least_damping(poles)
        assert zeta == pytest.approx(0.5)
        assert pole.real == pytest.approx(-1)


def test_damping_is_negative_in_right_half_plane():
    zeta, pole = cfpfc.least_damping([-3.0, 1 + 1j, 1 - 1j])
    assert zeta == pytest.approx(-1 / math.sqrt(2))
    assert pole.real > 0


def test_damping_rejects_garbage():
    with pytest.raises(ValueError):
        cfpfc.least_damping([])
    with pytest.raises(ValueError):
        cfpfc.least_damping([-1.0, math.nan])
    with pytest.raises(ValueError):
        cfpfc.least_damping([0.0, -1.0])


@pytest.mark.parametrize("tau", [1e-6, 3e-5])
def test_settling_of_first_order_system(tau):
    assert cfpfc.settling_time([1.0], [tau, 1.0]) == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settling_of_gain_two_is_measured_around_its_final_value():
    tau = 1e-6
    assert cfpfc.settling_time([2.0], [tau, 1.0]) == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settling_rejects_unstable_system():
    with pytest.raises(ValueError, match="not stable"):
        cfpfc.settling_time([1.0], [1e-6, -1.0])


def test_hurwitz_passes_left_half_plane_roots():
    a = np.poly([-1.0, -2.0, -3.0, -4.0])
    assert cfpfc.is_hurwitz(a)
    assert cfpfc.is_hurwitz(1e-40 * a)
    assert cfpfc.is_hurwitz(-a)


def test_hurwitz_fails_real_right_half_plane_root():
    assert not cfpfc.is_hurwitz(np.poly([1.0, -2.0, -3.0, -4.0]))


def test_hurwitz_fails_complex_right_half_plane_pair_with_positive_coefficients():
    a = np.real(np.polymul([1.0, -0.1, 4.0], [1.0, 3.0, 2.0]))
    assert np.all(a > 0)
    conditions = cfpfc.hurwitz_conditions(a)
    assert not all(conditions.values())
    assert not conditions["a3 a2 a1 > a4 a1^2 + a3^2 a0"]


def test_hurwitz_rejects_garbage():
    with pytest.raises(ValueError):
        cfpfc.hurwitz_conditions([1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        cfpfc.hurwitz_conditions([1.0, 2.0, math.nan, 3.0, 4.0])
    with pytest.raises(ValueError):
        cfpfc.hurwitz_conditions([0.0, 1.0, 2.0, 3.0, 4.0])


# the model

def test_design_dc_gain_is_positive_and_matches_the_chain():
    p = TYPICAL
    num, den = cfpfc.open_loop(p)
    k = p["gm1"] / (2 * p["gmd"])
    v3 = (k * p["gmf3"] + p["gm1"] * p["gm2"] * p["gm3"] / (p["g1"] * p["g2"])) / p["g3"]
    expected = (p["gm4"] * v3 + p["gmf4"] * p["gm1"] / p["g1"]) / p["go"]
    assert cfpfc.dc_gain(num, den) > 0
    assert cfpfc.dc_gain(num, den) == pytest.approx(expected, rel=1e-9)


def test_denominator_is_fourth_order_and_positive_at_design():
    a = cfpfc.denominator_coefficients(TYPICAL)
    assert a.shape == (5,)
    assert np.all(a > 0)
    p = TYPICAL
    assert a[0] == pytest.approx(p["g1"] * p["g2"] * p["g3"] * p["go"], rel=1e-9)
    assert a[4] == pytest.approx(np.linalg.det(cfpfc.matrices(p)[1]), rel=1e-6)


@pytest.mark.parametrize("frequency", [1e2, 1e5, 3e6])
def test_open_loop_matches_nodal_solution(frequency):
    p = typical(gmf3=12e-6)
    G, C, b = cfpfc.matrices(p)
    s = 2j * math.pi * frequency
    direct = np.linalg.solve(G + s * C, b)[3]
    num, den = cfpfc.open_loop(p)
    assert np.polyval(num, s) / np.polyval(den, s) == pytest.approx(direct, rel=1e-8)


def test_capacitance_matrix_is_symmetric_with_grounded_row_sums():
    p = typical(Cm=7e-12, Cp=3e-12)
    _, C, _ = cfpfc.matrices(p)
    assert np.allclose(C, C.T)
    # floating capacitors add nothing to a row sum
    assert C.sum(axis=1) == pytest.approx([p["C1"], p["C2"], p["C3"], p["CL"]])


def test_poles_match_generalised_eigenvalues():
    G, C, _ = cfpfc.matrices(TYPICAL)
    expected = np.sort_complex(scipy.linalg.eigvals(-G, C))
    _, den = cfpfc.open_loop(TYPICAL)
    found = np.sort_complex(cfpfc.roots(den))
    assert np.allclose(found, expected, rtol=1e-6, atol=1e-3)


def test_missing_parameter_raises():
    p = dict(TYPICAL)
    del p["gmf4"]
    with pytest.raises(KeyError, match="gmf4"):
        cfpfc.open_loop(p)


@pytest.mark.parametrize("name", ["gm1", "Cp", "CL"])
def test_nan_parameter_raises(name):
    with pytest.raises(ValueError, match=name):
        cfpfc.open_loop(typical(**{name: math.nan}))


@pytest.mark.parametrize("name", ["C1", "Cm", "Cp", "CL"])
def test_negative_capacitance_raises(name):
    with pytest.raises(ValueError, match=name):
        cfpfc.matrices(typical(**{name: -1e-15}))


def test_non_positive_conductance_raises():
    with pytest.raises(ValueError, match="go"):
        cfpfc.matrices(typical(go=0.0))


def test_text_parameter_raises():
    with pytest.raises(TypeError, match="gm2"):
        cfpfc.matrices(typical(gm2="5.4u"))
