import math

from dataclasses import replace

import control
import numpy as np
import pytest

from model import cfpfc

SIZE = len(cfpfc.NODES)
OUT, N1, MH = cfpfc.OUT, cfpfc.N1, cfpfc.MH


def one_stage(gm=10e-6, go=0.1e-6, load=20e-12, v_sat=0.07, sign=1):
    """A single transconductor into OUT; the other nodes are idle RC nodes.

    Its follower is (gm + go + s CL) vo = gm vp, one pole at (gm + go) / CL.
    """
    G = np.diag([1e-6] * SIZE)
    G[OUT, OUT] = go
    C = np.diag([1e-15] * SIZE)
    g_p, g_n = np.zeros(SIZE), np.zeros(SIZE)
    # currents leaving OUT: -gm vp + gm vn
    g_p[OUT], g_n[OUT] = -sign * gm, sign * gm
    v = np.full(SIZE, v_sat)
    zero = np.zeros(SIZE)
    return cfpfc.Core(G, C, g_p, zero, g_n, zero, v, Cm=0.0, Cp=0.0, Cmh=0.0, Cph=0.0, load=load)


def two_stage(w1, w2, gain1=1e3):
    """n1 drives OUT; a loop of two real poles with known damping as a follower."""
    G = np.diag([1e-6] * SIZE)
    C = np.diag([1e-15] * SIZE)
    g1 = 1e-6
    G[cfpfc.N1, cfpfc.N1] = g1
    C[cfpfc.N1, cfpfc.N1] = g1 / w1
    go = 1e-6
    G[OUT, OUT] = go
    G[OUT, cfpfc.N1] = 1e-6
    load = go / w2
    g_p, g_n = np.zeros(SIZE), np.zeros(SIZE)
    # vo = gm/g1 * 1e-6/go * vd, sign so that vo follows vp
    g_p[cfpfc.N1], g_n[cfpfc.N1] = gain1 * g1, -gain1 * g1
    zero = np.zeros(SIZE)
    C[OUT, OUT] = 0.0
    return cfpfc.Core(G, C, g_p, zero, g_n, zero, np.ones(SIZE), Cm=0.0, Cp=0.0, Cmh=0.0, Cph=0.0, load=load)


def with_plate(core, cmh, g_hold=0.0, g_switch=0.0):
    """Cmh from MH to OUT, MH held by g_hold to a quiet node or joined to n1 by g_switch."""
    G = core.G.copy()
    G[MH, MH] = g_hold + g_switch
    G[MH, N1] -= g_switch
    G[N1, MH] -= g_switch
    G[N1, N1] += g_switch
    return cfpfc.with_compensation(replace(core, G=G, heavy=g_switch > 0), Cmh=cmh)


def miller(gm1=4e-6, g1=0.1e-6, gm2=1e-3, go=40e-6, load=20e-12, cm=10e-12):
    """A two-stage Miller amplifier: the pair into n1, n1 drives OUT, Cm from n1 to OUT."""
    G = np.diag([1e-6] * SIZE)
    C = np.diag([1e-15] * SIZE)
    G[N1, N1], G[OUT, OUT], G[OUT, N1] = g1, go, gm2
    g_p, g_n = np.zeros(SIZE), np.zeros(SIZE)
    # vo = -gm2/go vn1 and vn1 = gm1/g1 vd, so the pair's current leaves n1 with vd
    g_p[N1], g_n[N1] = gm1, -gm1
    zero = np.zeros(SIZE)
    core = cfpfc.Core(G, C, g_p, zero, g_n, zero, np.ones(SIZE), Cm=0.0, Cp=0.0, Cmh=0.0, Cph=0.0, load=load)
    return cfpfc.with_compensation(core, Cm=cm)


# known answers

@pytest.mark.parametrize("gm, load", [(10e-6, 20e-12), (3e-6, 5e-12)])
def test_first_order_follower_settles_in_4_6_time_constants(gm, load):
    core = one_stage(gm=gm, load=load)
    tau = load / (gm + 0.1e-6)
    assert cfpfc.settling_time(cfpfc.follower(core)) == pytest.approx(math.log(100) * tau, rel=0.01)


def test_first_order_gain_and_margin():
    core = one_stage()
    assert cfpfc.dc_gain_db(core) == pytest.approx(20 * math.log10(100), abs=0.01)
    ugb, margin = cfpfc.margins(core)
    assert ugb == pytest.approx(10e-6 / (2 * math.pi * 20e-12), rel=0.01)
    assert margin == pytest.approx(90, abs=1)


def test_swapped_feedback_sign_is_unstable():
    core = one_stage(sign=-1)
    with pytest.raises(ValueError, match="not stable"):
        cfpfc.settling_time(cfpfc.follower(core))


@pytest.mark.parametrize("zeta", [0.3, 0.6])
def test_second_order_pair_damping_and_overshoot(zeta):
    # loop gain K / ((1 + s/w1)(1 + s/w2)), follower s^2 + (w1 + w2) s + (1 + K) w1 w2
    gain = 1e3
    w2 = 2 * math.pi * 1e6
    # choose w1 for the wanted damping: zeta = (w1 + w2) / (2 sqrt((1 + K) w1 w2))
    w1 = w2 * (2 * zeta**2 * (1 + gain) - 1 - math.sqrt((2 * zeta**2 * (1 + gain) - 1) ** 2 - 1))
    core = two_stage(w1, w2, gain1=gain)
    follower = cfpfc.follower(core)
    assert cfpfc.least_damping(follower) == pytest.approx(zeta, rel=0.02)
    response = control.step_response(follower, T=np.linspace(0, 40 / (zeta * math.sqrt(w1 * w2 * gain)), 20000))
    final = gain / (1 + gain)
    overshoot = (np.max(response.outputs) - final) / final
    assert overshoot == pytest.approx(math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2)), rel=0.03)


def test_large_signal_step_slews_at_saturation_current():
    gm, v_sat, load = 10e-6, 0.07, 20e-12
    core = one_stage(gm=gm, v_sat=v_sat, load=load)
    time = np.linspace(0, 20e-6, 4001)
    vp = np.full_like(time, 0.3)
    out = cfpfc.step(core, time, vp, start=np.zeros(SIZE))
    # the first 0.1 V takes about CL dv / (gm v_sat): the pair is saturated
    crossing = np.interp(0.1, out, time)
    assert crossing == pytest.approx(load * 0.1 / (gm * v_sat), rel=0.1)


def test_small_large_signal_step_matches_linear_step():
    core = one_stage()
    time = np.linspace(0, 40e-6, 4001)
    vp = np.full_like(time, 1e-4)
    out = cfpfc.step(core, time, vp, start=np.zeros(SIZE))
    linear = control.forced_response(cfpfc.follower(core), time, vp).outputs
    assert out == pytest.approx(linear, abs=2e-7)


def test_compensation_replaces_drawn_capacitors():
    core = one_stage()
    core = cfpfc.with_compensation(core, Cm=3e-12, Cp=1e-12, Cmh=4e-12, Cph=2e-12)
    assert core.C[cfpfc.N1, OUT] == pytest.approx(-3e-12)
    assert core.C[cfpfc.N1, cfpfc.N3] == pytest.approx(-1e-12)
    assert core.C[MH, OUT] == pytest.approx(-4e-12)
    assert core.C[cfpfc.PH, cfpfc.N3] == pytest.approx(-2e-12)
    again = cfpfc.with_compensation(core, Cm=5e-12)
    assert again.C[cfpfc.N1, OUT] == pytest.approx(-5e-12)
    assert again.C[OUT, OUT] == pytest.approx(1e-15 + 5e-12 + 4e-12)
    assert (again.Cm, again.Cp, again.Cmh, again.Cph) == (5e-12, 1e-12, 4e-12, 2e-12)


def test_unknown_capacitor_name_fails():
    with pytest.raises(ValueError, match="Cx"):
        cfpfc.with_compensation(one_stage(), Cx=1e-12)


@pytest.mark.parametrize("frequency", [1e3, 24e3, 1e6])
def test_held_plate_is_a_series_rc_on_out(frequency):
    # open loop gm / (go + s CL + s Cmh g / (g + s Cmh)), the corner g / (2 pi Cmh) near 24 kHz
    gm, go, load, cmh, g_hold = 10e-6, 0.1e-6, 20e-12, 15e-12, 2.26e-6
    core = with_plate(one_stage(gm=gm, go=go, load=load), cmh, g_hold=g_hold)
    s = 2j * math.pi * frequency
    # the idle plate's own 1 fF is in parallel with g_hold, and OUT has 1 fF of its own
    plate = s * cmh * (g_hold + s * 1e-15) / (g_hold + s * (cmh + 1e-15))
    expected = gm / (go + s * (load + 1e-15) + plate)
    assert complex(cfpfc.open_loop(core)(s)) == pytest.approx(expected, rel=1e-6)


def test_held_plate_differs_from_its_1khz_capacitance():
    # above the corner the branch is no longer the 15 pF that it is at 1 kHz
    held = with_plate(one_stage(), 15e-12, g_hold=2.26e-6)
    plain = cfpfc.with_load(one_stage(), 20e-12 + 15e-12)
    s = 2j * math.pi * 100e3
    assert abs(cfpfc.open_loop(held)(s)) > 1.5 * abs(cfpfc.open_loop(plain)(s))


def test_switched_plate_is_a_miller_capacitor():
    # with MH joined to n1 Cmh adds to Cm; the UGB is gm1 / (2 pi Cm (1 + go / gm2)) with Cm + Cmh
    gm1, gm2, go = 4e-6, 1e-3, 40e-6
    normal = with_plate(miller(gm1=gm1, gm2=gm2, go=go, cm=10e-12), 15e-12, g_hold=2.26e-6)
    heavy = with_plate(miller(gm1=gm1, gm2=gm2, go=go, cm=10e-12), 15e-12, g_switch=1e-3)
    direct = miller(gm1=gm1, gm2=gm2, go=go, cm=25e-12)
    ugb_heavy, _ = cfpfc.margins(heavy)
    assert ugb_heavy == pytest.approx(gm1 / (2 * math.pi * 25e-12 * (1 + go / gm2)), rel=0.01)
    assert ugb_heavy == pytest.approx(cfpfc.margins(direct)[0], rel=0.01)
    # held, the plate is no Miller capacitor: the UGB stays near gm1 / (2 pi Cm)
    assert cfpfc.margins(normal)[0] > 2 * ugb_heavy
    assert heavy.heavy and not normal.heavy


def test_least_damping_picks_the_worse_pair_in_either_order():
    w = 2 * math.pi * 1e5
    pairs = [[1, 2 * 0.3 * w, w**2], [1, 2 * 0.8 * 3 * w, 9 * w**2]]
    for first, second in (pairs, pairs[::-1]):
        system = control.ss(control.tf([9 * w**4], np.polymul(first, second)))
        assert cfpfc.least_damping(system) == pytest.approx(0.3, rel=1e-6)


# garbled parameters

def test_nan_in_conductance_raises():
    core = one_stage()
    G = core.G.copy()
    G[0, 0] = math.nan
    with pytest.raises(ValueError, match="finite"):
        cfpfc.Core(G, core.C, core.g_p, core.c_p, core.g_n, core.c_n, core.v_sat, 0.0, 0.0, 0.0, 0.0)


def test_wrong_shape_raises():
    core = one_stage()
    with pytest.raises(ValueError, match="matrix"):
        cfpfc.Core(core.G[:5, :5], core.C, core.g_p, core.c_p, core.g_n, core.c_n, core.v_sat, 0.0, 0.0, 0.0, 0.0)


def test_non_positive_saturation_raises():
    core = one_stage()
    with pytest.raises(ValueError, match="v_sat"):
        cfpfc.Core(core.G, core.C, core.g_p, core.c_p, core.g_n, core.c_n, -core.v_sat, 0.0, 0.0, 0.0, 0.0)


def test_negative_heavy_capacitor_raises():
    core = one_stage()
    with pytest.raises(ValueError, match="negative"):
        replace(core, Cph=-1e-12)


@pytest.mark.parametrize("side", ["high", "heavy_high"])
def test_large_signal_step_with_a_saturation_voltage_for_each_node(side):
    # the cases' core in each mode, whose pair reaches n1 and n1d with unequal v_sat
    import json
    from pathlib import Path

    from scipy.integrate import solve_ivp

    from model.bench import from_json
    record = json.loads((Path(__file__).resolve().parent / "cases" / "settling_model_tt.json").read_text())
    core = from_json(record[side])
    assert core.v_sat[cfpfc.N1] != core.v_sat[cfpfc.N1D]
    # the pair does not reach the free plates, which keep a linear column
    assert core.v_sat[MH] == core.v_sat[cfpfc.PH] == 1.0
    G, C = cfpfc.follower_matrices(core)
    G_linear = G + np.outer(core.g_p, np.eye(SIZE)[OUT])

    def written_out(t, v):
        vd = -0.15 - v[OUT]
        return np.linalg.solve(C, -G_linear @ v - core.g_p * core.v_sat * np.tanh(vd / core.v_sat))

    time = np.linspace(0, 40e-6, 2001)
    expected = solve_ivp(written_out, (0, 40e-6), np.zeros(SIZE), t_eval=time, method="LSODA",
                         rtol=1e-8, atol=1e-12).y[OUT]
    out = cfpfc.step(core, time, np.full_like(time, -0.15), start=np.zeros(SIZE))
    assert out == pytest.approx(expected, abs=2e-4)
