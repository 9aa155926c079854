import itertools
import json
import math
import sys

import control
import numpy as np

from model import cfpfc
from model.bench import from_json

LOADS = (10e-12, 20e-12, 30e-12)

# targets
ZETA_TARGET = 1 / math.sqrt(2)
# 100 kHz at typical leaves 60 kHz at the slow corner
UGB_TARGET = 100e3
PM_TARGET = 60.0
ZETA_CORNER_MIN = 0.5

# cmim arrays are drawn in steps of this
CAP_STEP = 0.1e-12
CAP_MIN = 0.5e-12
CM_MAX = 30e-12
CP_MAX = 20e-12

PF = 1e-12


def load_cores(paths):
    """The core at the upper step level from each settling_model core.json."""
    cores = []
    for path in paths:
        with open(path) as handle:
            cores.append(from_json(json.load(handle)["high"]))
    return cores


def denominator(core):
    """Coefficients of the open-loop denominator, lowest power first, scaled to a0 = 1."""
    transfer = control.ss2tf(cfpfc.open_loop(core))
    den = np.asarray(transfer.den[0][0], dtype=float)[::-1]
    return den / den[0]


def coefficient_forms(core):
    """Each a_i as alpha + beta Cm + gamma Cp + delta Cm Cp (Cm, Cp in pF).

    Cm and Cp each enter C as a rank-one term, so det(G + sC) is linear in each
    of them and four evaluations give the form exactly. The forms are taken
    on det(G + sC) itself, so they are not normalised.
    """
    values = {}
    for cm, cp in itertools.product((0.0, 1.0), repeat=2):
        q = cfpfc.with_compensation(core, cm * PF, cp * PF)
        G, C = q.G, q.C + cfpfc.load_matrix(q)
        values[cm, cp] = _det_coefficients(G, C)
    alpha = values[0, 0]
    beta = values[1, 0] - alpha
    gamma = values[0, 1] - alpha
    delta = values[1, 1] - values[1, 0] - values[0, 1] + alpha
    return np.column_stack([alpha, beta, gamma, delta])


def _det_coefficients(G, C):
    """Coefficients of det(G + sC), lowest power first, from its values at n + 1 points."""
    size = len(G)
    scale = np.trace(G) / np.trace(C)
    s = scale * np.arange(size + 1)
    values = [np.linalg.det(G / scale + point / scale * C) for point in s]
    coefficients = np.polynomial.polynomial.polyfit(s / scale, values, size)
    return coefficients * scale ** (size - np.arange(size + 1))


def cp_limits(forms, cm):
    """Range of Cp (pF) at Cm (pF) with every coefficient positive, as (low, high)."""
    low, high = 0.0, math.inf
    for alpha, beta, gamma, delta in forms:
        constant = alpha + beta * cm
        slope = gamma + delta * cm
        if slope > 0:
            low = max(low, -constant / slope)
        elif slope < 0:
            high = min(high, -constant / slope)
        elif constant <= 0:
            return math.nan, math.nan
    return low, high


def round_cap(value):
    return round(value / CAP_STEP) * CAP_STEP


def damping(core, cm, cp):
    return cfpfc.least_damping(cfpfc.follower(cfpfc.with_compensation(core, cm, cp)))


def cp_for_damping(core, cm, zeta=ZETA_TARGET):
    """Cp on the cmim grid that puts the follower's least damping nearest zeta.

    The least damping rises with Cp at fixed Cm over the useful range, so the
    search is a bisection; returns None if zeta is out of reach below CP_MAX.
    """
    low, high = CAP_MIN, CP_MAX
    if damping(core, cm, high) < zeta:
        return None
    if damping(core, cm, low) >= zeta:
        return low
    while high - low > CAP_STEP / 4:
        middle = 0.5 * (low + high)
        if damping(core, cm, middle) < zeta:
            low = middle
        else:
            high = middle
    candidates = {round_cap(low), round_cap(high), round_cap(low) + CAP_STEP}
    return min(candidates, key=lambda cp: abs(damping(core, cm, cp) - zeta))


def evaluate(core):
    """Least damping, UGB and PM of the follower."""
    ugb, phase_margin = cfpfc.margins(core)
    return {"least_damping": cfpfc.least_damping(cfpfc.follower(core)), "ugb": ugb, "phase_margin": phase_margin}


def corner_table(cores, cm, cp, names=("tt", "slow", "fast")):
    rows = []
    for name, core in zip(names, cores):
        for load in LOADS:
            q = cfpfc.with_load(cfpfc.with_compensation(core, cm, cp), load)
            rows.append(((name, load), evaluate(q)))
    return rows


def candidate(cores, cm):
    """The Butterworth Cp at cm with its typical UGB, settling and corner margins, or None."""
    typical = cores[0]
    cp = cp_for_damping(typical, cm)
    if cp is None:
        return None
    design = cfpfc.with_compensation(typical, cm, cp)
    table = corner_table(cores, cm, cp)
    return {
        "Cm": cm, "Cp": cp,
        "ugb": cfpfc.margins(design)[0],
        "settling": cfpfc.settling_time(cfpfc.follower(design)),
        "damping": min(row["least_damping"] for _, row in table),
        "phase_margin": min(row["phase_margin"] for _, row in table),
    }


def acceptable(row):
    return (row["ugb"] >= UGB_TARGET and row["damping"] >= ZETA_CORNER_MIN
            and row["phase_margin"] >= PM_TARGET)


def size(cores, cm_values):
    """Cm and Cp of the Butterworth alignment: typical least damping near
    1/sqrt(2), then the Cm of the shortest follower settling among those
    that keep the typical UGB target and the corner damping and PM."""
    rows = [row for row in (candidate(cores, cm) for cm in cm_values) if row is not None and acceptable(row)]
    if not rows:
        raise RuntimeError("no Cm reaches the targets below the Cp ceiling")
    best = min(rows, key=lambda row: row["settling"])
    return best["Cm"], best["Cp"]


def choose(cores):
    """A coarse choice over whole pF, refined on the cmim grid."""
    cm, _ = size(cores, np.arange(2.0, CM_MAX / PF + 1e-9, 1.0) * PF)
    fine = [round_cap(value) for value in np.arange(cm - 1 * PF, cm + 1 * PF + 1e-15, CAP_STEP)]
    return size(cores, [value for value in fine if value >= CAP_MIN])


def main(paths):
    cores = load_cores(paths)
    typical = cores[0]
    print(f"drawn Cm = {typical.Cm / PF:.2f} pF, Cp = {typical.Cp / PF:.2f} pF")
    print("coefficient region, every coefficient of det(G + sC) positive (typical, and worst corner)")
    forms = [coefficient_forms(core) for core in cores]
    print(f"  {'Cm pF':>6}  {'Cp typical pF':>20}  {'Cp all corners pF':>20}")
    for cm in (1.0, 2.0, 5.0, 10.0, 20.0, 30.0):
        low, high = cp_limits(forms[0], cm)
        limits = [cp_limits(form, cm) for form in forms]
        corner_low = max(limit[0] for limit in limits)
        corner_high = min(limit[1] for limit in limits)
        print(f"  {cm:6.1f}  {low:8.1f} to {high:9.1f}  {corner_low:8.1f} to {corner_high:9.1f}")

    cm, cp = choose(cores)
    print()
    print(f"chosen Cm = {cm / PF:.1f} pF, Cp = {cp / PF:.1f} pF")
    for label, (c_m, c_p) in (("chosen", (cm, cp)), ("drawn", (typical.Cm, typical.Cp))):
        print(f"{label}, Cm {c_m / PF:.2f} pF, Cp {c_p / PF:.2f} pF")
        print(f"  {'corner':<6} {'load pF':>7} {'zeta':>6} {'UGB kHz':>8} {'PM deg':>7}")
        for (name, load), row in corner_table(cores, c_m, c_p):
            print(f"  {name:<6} {load / PF:7.0f} {row['least_damping']:6.3f} {row['ugb'] / 1e3:8.1f} "
                  f"{row['phase_margin']:7.1f}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python -m model.compensation CORE_TT CORE_SLOW CORE_FAST")
    main(sys.argv[1:])
