"""Nodal model of the CFPFC core.

The model nodes are n1, n1d, n2, n3, OUT, and MH and PH, the free plates of
the heavy mode's Cmh (to OUT) and Cph (to n3). In the normal mode a switch
holds each free plate at a replica of the n1 level, so Cmh and Cph are series
RC branches on OUT and n3; in the heavy mode a switch joins each to n1. With
v the node voltages, vp and vn the inputs and every current leaving a node
into the core,

    (G + sC) v + (g_p + s c_p) vp + (g_n + s c_n) vn + s CL vo e_o = 0

where G and C are the node-to-node parts of the core's admittance and the
g and c columns its coupling to INP and INN. As a follower vn = vo. The large-
signal follower keeps every term linear except the pair, whose current into
each node saturates:

    g_p (vp - vo)  ->  g_p v_sat tanh((vp - vo) / v_sat)
"""

from dataclasses import dataclass, replace

import control
import numpy as np

NODES = ("n1", "n1d", "n2", "n3", "out", "mh", "ph")
N1, N1D, N2, N3, OUT, MH, PH = range(len(NODES))
# the compensation capacitors and the nodes that they join
BRANCHES = {"Cm": (N1, OUT), "Cp": (N1, N3), "Cmh": (MH, OUT), "Cph": (PH, N3)}


@dataclass(frozen=True)
class Core:
    G: np.ndarray
    C: np.ndarray
    g_p: np.ndarray
    c_p: np.ndarray
    g_n: np.ndarray
    c_n: np.ndarray
    v_sat: np.ndarray
    Cm: float
    Cp: float
    Cmh: float
    Cph: float
    load: float = 20e-12
    heavy: bool = False

    def __post_init__(self):
        size = len(NODES)
        for name in ("G", "C"):
            value = np.asarray(getattr(self, name), dtype=float)
            if value.shape != (size, size) or not np.all(np.isfinite(value)):
                raise ValueError(f"{name} is not a finite {size} x {size} matrix")
        for name in ("g_p", "c_p", "g_n", "c_n", "v_sat"):
            value = np.asarray(getattr(self, name), dtype=float)
            if value.shape != (size,) or not np.all(np.isfinite(value)):
                raise ValueError(f"{name} is not a finite vector of {size}")
        if np.any(np.asarray(self.v_sat) <= 0):
            raise ValueError("v_sat must be positive")
        if min(self.load, self.Cm, self.Cp, self.Cmh, self.Cph) < 0:
            raise ValueError("capacitances must not be negative")

    # stage parameters, by name
    @property
    def stages(self):
        G = self.G
        return {
            "gm1": self.g_p[N1], "gmm": G[N1, N1D], "gmd": G[N1D, N1D], "g1": G[N1, N1],
            "gm2": G[N2, N1], "g2": G[N2, N2],
            "gm3": G[N3, N2], "gmf3": G[N3, N1D], "g3": G[N3, N3],
            "gm4": G[OUT, N3], "gmf4": G[OUT, N1], "go": G[OUT, OUT],
            # hold switch and replica in the normal mode, switch to n1 in the heavy mode
            "gmh": G[MH, MH], "gph": G[PH, PH],
            "C1": self.C[N1, N1] - self.Cm - self.Cp, "Cm": self.Cm, "Cp": self.Cp,
            "Cmh": self.Cmh, "Cph": self.Cph, "CL": self.load,
        }


def branch(a, b):
    """(e_a - e_b)(e_a - e_b)^T, the stamp of a capacitor between nodes a and b."""
    e = np.zeros(len(NODES))
    e[a] += 1
    e[b] -= 1
    return np.outer(e, e)


def with_compensation(core, **caps):
    """The core with the named capacitors of BRANCHES (Cm, Cp, Cmh, Cph) replaced."""
    unknown = set(caps) - set(BRANCHES)
    if unknown:
        raise ValueError(f"no compensation capacitor {', '.join(sorted(unknown))}")
    C = core.C + sum((value - getattr(core, name)) * branch(*BRANCHES[name]) for name, value in caps.items())
    return replace(core, C=C, **caps)


def with_load(core, load):
    return replace(core, load=load)


def _output():
    e = np.zeros((1, len(NODES)))
    e[0, OUT] = 1
    return e


def _system(G, C, g_in, c_in):
    """State space of (G + sC) v = -(g_in + s c_in) u, output vo.

    With w = v + C^-1 c_in u the input's derivative drops out:
    C w' = -G w + (G C^-1 c_in - g_in) u.
    """
    K = np.linalg.solve(C, c_in)
    A = -np.linalg.solve(C, G)
    B = np.linalg.solve(C, G @ K - g_in).reshape(-1, 1)
    D = -(_output() @ K).reshape(1, 1)
    return control.ss(A, B, _output(), D)


def load_matrix(core):
    """CL from OUT to ground."""
    L = np.zeros((len(NODES), len(NODES)))
    L[OUT, OUT] = core.load
    return L


def open_loop(core):
    """A(s) = vo / vp with INN held, as a state-space system."""
    return _system(core.G, core.C + load_matrix(core), core.g_p, core.c_p)


def follower_matrices(core):
    """G and C with INN tied to OUT."""
    e = _output()[0]
    G = core.G + np.outer(core.g_n, e)
    C = core.C + np.outer(core.c_n, e) + load_matrix(core)
    return G, C


def follower(core):
    """Closed-loop vo / vp of the follower."""
    G, C = follower_matrices(core)
    return _system(G, C, core.g_p, core.c_p)


def dc_gain_db(core):
    return float(20 * np.log10(abs(control.dcgain(open_loop(core)))))


def loop_gain(core):
    """L(s) = -vo / vn with INP held: the follower's loop broken at INN."""
    return -_system(core.G, core.C + load_matrix(core), core.g_n, core.c_n)


def margins(core):
    """UGB (Hz) and phase margin (deg) of the loop gain."""
    _, phase_margin, _, crossing = control.margin(loop_gain(core))
    return float(crossing / (2 * np.pi)), float(phase_margin)


def poles(system):
    return np.asarray(control.poles(system))


def least_damping(system):
    """Smallest damping ratio -Re(p) / |p| of the poles; negative if unstable."""
    p = poles(system)
    return float(np.min(-p.real / np.abs(p)))


def settling_time(system, threshold=0.01):
    """1% settling time of a small step through a stable system."""
    p = poles(system)
    if np.any(p.real >= 0):
        raise ValueError("system is not stable")
    time = np.linspace(0.0, 40.0 / np.min(-p.real), 40001)
    return float(control.step_info(system, T=time, SettlingTimeThreshold=threshold)["SettlingTime"])


def large_signal_follower(core):
    """The follower with a saturating pair, inputs (vp, dvp/dt), deviations from the operating point."""
    G, C = follower_matrices(core)
    G_linear = G + np.outer(core.g_p, _output()[0])
    # C v' = -G_linear v - g_p v_sat tanh(vd / v_sat) - c_p vp', with C solved once
    A = -np.linalg.solve(C, G_linear)
    B_pair = np.linalg.solve(C, np.diag(core.g_p * core.v_sat))
    B_slope = np.linalg.solve(C, core.c_p)

    def derivative(t, v, u, params):
        vp, slope = u
        vd = vp - v[OUT]
        return A @ v - B_pair @ np.tanh(vd / core.v_sat) - B_slope * slope

    return control.nlsys(derivative, lambda t, v, u, params: v[OUT:OUT + 1],
                         states=len(NODES), inputs=2, outputs=1, name="follower")


def respond(core, time, vp, start=None, resolution=2000):
    """Node voltages (nodes x time) of the large-signal follower for the input vp(time), from state start.

    The solver's step is at most the record's length over resolution.
    """
    slope = np.gradient(vp, time)
    x0 = np.zeros(len(NODES)) if start is None else start
    response = control.input_output_response(
        large_signal_follower(core), time, np.vstack([vp, slope]), X0=x0, return_x=True,
        solve_ivp_method="LSODA", solve_ivp_kwargs={"max_step": (time[-1] - time[0]) / resolution})
    return np.asarray(response.states)


def step(core, time, vp, start=None):
    """OUT of the large-signal follower for the input vp(time), from state start."""
    return respond(core, time, vp, start)[OUT]
