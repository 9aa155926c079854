"""Sizing of Cm and Cp on the four-node model, before any transistor.

    python -m model.compensation

prints the region where every coefficient of det(G + sC) is positive, the
chosen Cm and Cp, the typical follower and the corner table.
"""

import itertools
import math

import numpy as np

from model import cfpfc
from model.parameters import TYPICAL, typical

# corner set
LOADS = (10e-12, 20e-12, 30e-12)
# The pair's gm on transistors is 4.13 uS at slow and 10.4 uS at fast against
# 6.27 uS at typical, wider than the rhigh spread alone, because the bias
# current also rises with the supply (0.85 V at slow, 1.0 V at fast).
GM_SCALES = (0.66, 1.66)
C_SCALES = (0.9, 1.1)
SCALED_CAPACITANCES = ("C1", "C2", "C3", "Cm", "Cp")

# targets
ZETA_TARGET = 1 / math.sqrt(2)
# 100 kHz at typical leaves 60 kHz with the slow corner's gm and C
UGB_TARGET = 100e3
PM_TARGET = 60.0
ZETA_CORNER_MIN = 0.5

# cmim arrays are drawn in steps of this
CAP_STEP = 0.1e-12
CAP_MIN = 0.5e-12
CM_MAX = 30e-12
CP_MAX = 20e-12

PF = 1e-12


def corner(p, load, gm_scale, c_scale):
    """p at one corner.

    Every conductance follows gm_scale: in weak inversion both gm and the
    output conductances follow the bias current from the rhigh reference.
    """
    q = dict(p)
    q["CL"] = load
    for name in cfpfc.CONDUCTANCES:
        q[name] = p[name] * gm_scale
    for name in SCALED_CAPACITANCES:
        q[name] = p[name] * c_scale
    return q


def corners(p):
    """Every combination of load, gm scale and C scale, as (label, parameters)."""
    for load, gm_scale, c_scale in itertools.product(LOADS, GM_SCALES, C_SCALES):
        label = (load, gm_scale, c_scale)
        yield label, corner(p, load, gm_scale, c_scale)


def coefficient_forms(p):
    """Each a_i of det(G + sC) as alpha + beta Cm + gamma Cp + delta Cm Cp.

    Cm and Cp each enter C as a rank-one term, so det(G + sC) is linear in
    each of them and four evaluations give the form exactly. Cm and Cp are
    in pF here; rows are a0..a4.
    """
    values = {}
    for cm, cp in itertools.product((0.0, 1.0), repeat=2):
        values[cm, cp] = cfpfc.denominator_coefficients(dict(p, Cm=cm * PF, Cp=cp * PF))
    alpha = values[0, 0]
    beta = values[1, 0] - alpha
    gamma = values[0, 1] - alpha
    delta = values[1, 1] - values[1, 0] - values[0, 1] + alpha
    return np.column_stack([alpha, beta, gamma, delta])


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


def typical_damping(cm, cp):
    num, den = cfpfc.open_loop(typical(Cm=cm, Cp=cp))
    _, cl_den = cfpfc.follower(num, den)
    return cfpfc.least_damping(cfpfc.roots(cl_den))[0]


def cp_for_damping(cm, zeta=ZETA_TARGET):
    """Cp on the cmim grid that puts the typical least damping nearest zeta.

    The least damping rises with Cp at fixed Cm over the useful range, so the
    search is a bisection; returns None if zeta is out of reach below CP_MAX.
    """
    low, high = CAP_MIN, CP_MAX
    if typical_damping(cm, high) < zeta:
        return None
    if typical_damping(cm, low) >= zeta:
        return low
    while high - low > CAP_STEP / 4:
        middle = 0.5 * (low + high)
        if typical_damping(cm, middle) < zeta:
            low = middle
        else:
            high = middle
    candidates = {round_cap(low), round_cap(high), round_cap(low) + CAP_STEP}
    return min(candidates, key=lambda cp: abs(typical_damping(cm, cp) - zeta))


def evaluate(p):
    """Least damping, max real part, UGB and PM of the follower at p."""
    summary = cfpfc.follower_summary(p)
    return {
        "least_damping": summary["least_damping"],
        "max_real": summary["max_real"],
        "ugb": summary["ugb"],
        "phase_margin": summary["phase_margin"],
        "hurwitz": summary["hurwitz"],
    }


def corner_table(p):
    return [(label, evaluate(q)) for label, q in corners(p)]


def worst_corner(p):
    """Least damping and least PM over the corner set."""
    table = corner_table(p)
    return (min(row["least_damping"] for _, row in table),
            min(row["phase_margin"] for _, row in table))


def candidate(cm):
    """The Butterworth Cp at cm with its typical UGB, settling and corner margins, or None."""
    cp = cp_for_damping(cm)
    if cp is None:
        return None
    p = typical(Cm=cm, Cp=cp)
    num, den = cfpfc.open_loop(p)
    ugb, _ = cfpfc.phase_margin(num, den)
    settling = cfpfc.settling_time(*cfpfc.follower(num, den))
    damping, margin = worst_corner(p)
    return {"Cm": cm, "Cp": cp, "ugb": ugb, "settling": settling, "damping": damping, "phase_margin": margin}


def acceptable(row):
    return (row["ugb"] >= UGB_TARGET and row["damping"] >= ZETA_CORNER_MIN
            and row["phase_margin"] >= PM_TARGET)


def size(cm_values=None):
    """Cm and Cp of the Butterworth alignment: typical least damping near
    1/sqrt(2), then the Cm of the shortest follower settling among those
    that keep the typical UGB target and the corner damping and PM."""
    if cm_values is None:
        cm_values = np.arange(2.0, CM_MAX / PF + 1e-9, 1.0) * PF
    rows = [row for row in map(candidate, cm_values) if row is not None and acceptable(row)]
    if not rows:
        raise RuntimeError("no Cm reaches the targets below the Cp ceiling")
    best = min(rows, key=lambda row: row["settling"])
    return best["Cm"], best["Cp"]


def refine(cm):
    """Repeat the choice on the cmim grid around a coarse Cm."""
    fine = np.arange(cm - 1 * PF, cm + 1 * PF + 1e-15, CAP_STEP)
    fine = [round_cap(value) for value in fine if value >= CAP_MIN]
    return size(fine)


def choose():
    """The coarse choice of size, refined on the cmim grid."""
    cm, _ = size()
    return refine(cm)


def format_label(label):
    load, gm_scale, c_scale = label
    return f"{load / PF:4.0f} pF  gm x{gm_scale:<4}  C x{c_scale:<4}"


def main():
    print("coefficient region, every a_i of det(G + sC) positive (typical, and worst corner)")
    forms_typical = coefficient_forms(TYPICAL)
    forms_corners = [coefficient_forms(q) for _, q in corners(dict(TYPICAL, Cm=0.0, Cp=0.0))]
    print(f"  {'Cm pF':>6}  {'Cp typical pF':>20}  {'Cp all corners pF':>20}")
    for cm in (1.0, 2.0, 5.0, 10.0, 20.0, 30.0):
        low, high = cp_limits(forms_typical, cm)
        limits = [cp_limits(forms, cm) for forms in forms_corners]
        corner_low = max(limit[0] for limit in limits)
        corner_high = min(limit[1] for limit in limits)
        print(f"  {cm:6.1f}  {low:8.1f} to {high:9.1f}  {corner_low:8.1f} to {corner_high:9.1f}")

    cm, cp = choose()
    print()
    print(f"chosen Cm = {cm / PF:.1f} pF, Cp = {cp / PF:.1f} pF")

    design = typical(Cm=cm, Cp=cp)
    summary = cfpfc.follower_summary(design)
    signs = " ".join("+" if a > 0 else "-" for a in summary["coefficients"])
    print(f"coefficient signs a0..a4: {signs}")
    print(f"DC gain {20 * math.log10(summary['dc_gain']):.1f} dB")
    print(f"typical, 20 pF: UGB {summary['ugb'] / 1e3:.1f} kHz, PM {summary['phase_margin']:.1f} deg, "
          f"least damping {summary['least_damping']:.3f}, Hurwitz {summary['hurwitz']}")
    poles = ", ".join(f"{pole / (2 * math.pi) / 1e3:.1f}" for pole in summary["closed_loop_poles"])
    print(f"follower poles (kHz): {poles}")
    num, den = cfpfc.follower(*cfpfc.open_loop(design))
    print(f"1% settling of a small step: {cfpfc.settling_time(num, den) * 1e6:.2f} us")

    print()
    print(f"  {'corner':<30} {'zeta':>6} {'max Re kHz':>11} {'UGB kHz':>8} {'PM deg':>7}")
    table = corner_table(design)
    for label, row in table:
        print(f"  {format_label(label):<30} {row['least_damping']:6.3f} "
              f"{row['max_real'] / (2 * math.pi) / 1e3:11.1f} {row['ugb'] / 1e3:8.1f} {row['phase_margin']:7.1f}")
    worst_zeta = min(table, key=lambda item: item[1]["least_damping"])
    worst_pm = min(table, key=lambda item: item[1]["phase_margin"])
    print(f"least damping {worst_zeta[1]['least_damping']:.3f} at {format_label(worst_zeta[0])}")
    print(f"least PM {worst_pm[1]['phase_margin']:.1f} deg at {format_label(worst_pm[0])}")
    failures = [label for label, row in table if not (row["max_real"] < 0 and row["hurwitz"])]
    if failures:
        raise SystemExit(f"unstable corners: {[format_label(label) for label in failures]}")


if __name__ == "__main__":
    main()
