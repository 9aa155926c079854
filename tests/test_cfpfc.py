import math

import control
import numpy as np
import pytest

from model import cfpfc

SIZE = len(cfpfc.NODES)
OUT = cfpfc.OUT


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
    return cfpfc.Core(G, C, g_p, zero, g_n, zero, v, Cm=0.0, Cp=0.0, load=load)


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
    return cfpfc.Core(G, C, g_p, zero, g_n, zero, np.ones(SIZE), Cm=0.0, Cp=0.0, load=load)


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
    core = cfpfc.with_compensation(core, 3e-12, 1e-12)
    assert core.C[cfpfc.N1, OUT] == pytest.approx(-3e-12)
    assert core.C[cfpfc.N1, cfpfc.N3] == pytest.approx(-1e-12)
    again = cfpfc.with_compensation(core, 5e-12, 1e-12)
    assert again.C[cfpfc.N1, OUT] == pytest.approx(-5e-12)
    assert again.C[OUT, OUT] == pytest.approx(1e-15 + 5e-12)


# garbled parameters

def test_nan_in_conductance_raises():
    core = one_stage()
    G = core.G.copy()
    G[0, 0] = math.nan
    with pytest.raises(ValueError, match="finite"):
        cfpfc.Core(G, core.C, core.g_p, core.c_p, core.g_n, core.c_n, core.v_sat, 0.0, 0.0)


def test_wrong_shape_raises():
    core = one_stage()
    with pytest.raises(ValueError, match="matrix"):
        cfpfc.Core(core.G[:4, :4], core.C, core.g_p, core.c_p, core.g_n, core.c_n, core.v_sat, 0.0, 0.0)


def test_non_positive_saturation_raises():
    core = one_stage()
    with pytest.raises(ValueError, match="v_sat"):
        cfpfc.Core(core.G, core.C, core.g_p, core.c_p, core.g_n, core.c_n, -core.v_sat, 0.0, 0.0)


def test_large_signal_step_with_a_saturation_voltage_for_each_node():
    # the cases' extracted core, whose pair reaches n1 and n1d with unequal v_sat
    import json
    from pathlib import Path

    from scipy.integrate import solve_ivp

    from model.bench import from_json
    record = json.loads((Path(__file__).resolve().parent / "cases" / "settling_model_tt.json").read_text())
    core = from_json(record["high"])
    assert core.v_sat[cfpfc.N1] != core.v_sat[cfpfc.N1D]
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
