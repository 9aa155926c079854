import itertools
import json
import math
import sys
from dataclasses import dataclass

import numpy as np

from model import cfpfc
from model.bench import from_json

# targets
ZETA_TARGET = 1 / math.sqrt(2)
PM_TARGET = 60.0
ZETA_CORNER_MIN = 0.5

# cmim arrays are drawn in steps of this
CAP_STEP = 0.1e-12
CAP_MIN = 0.5e-12
# coarse grid of the search for the least total capacitance
COARSE_STEP = 0.5e-12

PF = 1e-12


@dataclass(frozen=True)
class Mode:
    """The capacitors that the rule sizes in one mode, its loads and its targets.

    The typical least damping is set at the load of the mode's core record.
    """
    name: str
    # core.json key of the core at the upper step level
    side: str
    # the capacitors sized, by their names in the model
    miller: str
    positive: str
    loads: tuple
    ugb_target: float
    miller_max: float
    positive_max: float
    # Miller values (pF) of the coefficient table
    region: tuple


NORMAL = Mode(name="normal", side="high", miller="Cm", positive="Cp", loads=(10e-12, 20e-12, 30e-12),
              # 100 kHz at typical leaves 60 kHz at the slow corner
              ugb_target=100e3, miller_max=30e-12, positive_max=20e-12,
              region=(1.0, 2.0, 5.0, 10.0, 20.0, 30.0))
HEAVY = Mode(name="heavy", side="heavy_high", miller="Cmh", positive="Cph", loads=(30e-12, 100e-12),
             # 55 kHz at typical leaves 30 kHz at the slow corner
             ugb_target=55e3, miller_max=40e-12, positive_max=30e-12,
             region=(2.0, 5.0, 10.0, 15.0, 20.0, 30.0, 40.0))
MODES = (NORMAL, HEAVY)


def load_cores(paths, mode=NORMAL):
    """The core of the mode at the upper step level from each settling_model core.json."""
    cores = []
    for path in paths:
        with open(path) as handle:
            record = json.load(handle)
        if mode.side not in record:
            raise ValueError(f"{path} holds no {mode.side} core")
        cores.append(from_json(record[mode.side]))
    return cores


def compensated(core, cm, cp, mode=NORMAL):
    """The core with the mode's Miller and positive-feedback capacitors set to cm and cp."""
    return cfpfc.with_compensation(core, **{mode.miller: cm, mode.positive: cp})


def drawn(core, mode=NORMAL):
    return getattr(core, mode.miller), getattr(core, mode.positive)


def spread(core, typical, mode=NORMAL):
    """The corner's cmim spread of each capacitor, its drawn value over the typical one."""
    (cm_corner, cp_corner), (cm_typical, cp_typical) = drawn(core, mode), drawn(typical, mode)
    return cm_corner / cm_typical, cp_corner / cp_typical


def at_corner(core, typical, cm, cp, mode=NORMAL):
    """The corner's core with cm and cp drawn, each scaled by the corner's cmim spread.

    Without the spread the rule would judge the fast corner with typical capacitors.
    """
    m, p = spread(core, typical, mode)
    return compensated(core, m * cm, p * cp, mode)


def coefficient_forms(core, mode=NORMAL):
    """Each a_i as alpha + beta Cm + gamma Cp + delta Cm Cp (the mode's capacitors, in pF).

    Each capacitor enters C as a rank-one term, so det(G + sC) is linear in
    each of them and four evaluations give the form exactly. The forms are
    taken on det(G + sC) itself, so they are not normalised.
    """
    values = {}
    for cm, cp in itertools.product((0.0, 1.0), repeat=2):
        q = compensated(core, cm * PF, cp * PF, mode)
        values[cm, cp] = _det_coefficients(q.G, q.C + cfpfc.load_matrix(q))
    alpha = values[0, 0]
    beta = values[1, 0] - alpha
    gamma = values[0, 1] - alpha
    delta = values[1, 1] - values[1, 0] - values[0, 1] + alpha
    return np.column_stack([alpha, beta, gamma, delta])


def _det_coefficients(G, C):
    """Coefficients of det(G + sC) = det(C) prod(s - p_i), lowest power first.

    A fit through values of the determinant lost four digits of a1 / a0 on
    the heavy mode, whose switches put 1 mS beside 0.1 uS.
    """
    p = np.linalg.eigvals(-np.linalg.solve(C, G))
    return (np.linalg.det(C) * np.poly(p)).real[::-1]


def denominator(core):
    """Coefficients of the open-loop denominator, lowest power first, scaled to a0 = 1."""
    coefficients = _det_coefficients(core.G, core.C + cfpfc.load_matrix(core))
    return coefficients / coefficients[0]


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


def damping(core, cm, cp, mode=NORMAL):
    return cfpfc.least_damping(cfpfc.follower(compensated(core, cm, cp, mode)))


def cp_for_damping(core, cm, zeta=ZETA_TARGET, mode=NORMAL):
    """Cp on the cmim grid that puts the follower's least damping nearest zeta.

    The least damping rises with Cp at fixed Cm over the useful range, so the
    search is a bisection; returns None if zeta is out of reach below the
    mode's ceiling.
    """
    low, high = CAP_MIN, mode.positive_max
    if damping(core, cm, high, mode) < zeta:
        return None
    if damping(core, cm, low, mode) >= zeta:
        return low
    while high - low > CAP_STEP / 4:
        middle = 0.5 * (low + high)
        if damping(core, cm, middle, mode) < zeta:
            low = middle
        else:
            high = middle
    candidates = {round_cap(low), round_cap(high), round_cap(low) + CAP_STEP}
    return min(candidates, key=lambda cp: abs(damping(core, cm, cp, mode) - zeta))


def evaluate(core):
    """Least damping, UGB and PM of the follower."""
    ugb, phase_margin = cfpfc.margins(core)
    return {"least_damping": cfpfc.least_damping(cfpfc.follower(core)), "ugb": ugb, "phase_margin": phase_margin}


def corner_table(cores, cm, cp, mode=NORMAL, names=("tt", "slow", "fast")):
    rows = []
    for name, core in zip(names, cores):
        for load in mode.loads:
            q = cfpfc.with_load(at_corner(core, cores[0], cm, cp, mode), load)
            rows.append(((name, load), evaluate(q)))
    return rows


def design(cores, cm, cp, mode=NORMAL):
    """Typical UGB and settling, and the least damping and PM over corners and loads."""
    typical = compensated(cores[0], cm, cp, mode)
    table = corner_table(cores, cm, cp, mode)
    return {
        "Cm": cm, "Cp": cp,
        "ugb": cfpfc.margins(typical)[0],
        "settling": cfpfc.settling_time(cfpfc.follower(typical)),
        "damping": min(row["least_damping"] for _, row in table),
        "phase_margin": min(row["phase_margin"] for _, row in table),
    }


def candidate(cores, cm, mode=NORMAL):
    """The Butterworth Cp at cm with its typical UGB, settling and corner margins, or None."""
    cp = cp_for_damping(cores[0], cm, mode=mode)
    return None if cp is None else design(cores, cm, cp, mode)


def acceptable(row, mode=NORMAL):
    return (row["ugb"] >= mode.ugb_target and row["damping"] >= ZETA_CORNER_MIN
            and row["phase_margin"] >= PM_TARGET)


def meets(cores, cm, cp, mode=NORMAL):
    """acceptable(design(...)), stopping at the first target missed."""
    if cfpfc.margins(compensated(cores[0], cm, cp, mode))[0] < mode.ugb_target:
        return False
    loaded = [cfpfc.with_load(at_corner(core, cores[0], cm, cp, mode), load) for core in cores for load in mode.loads]
    if any(cfpfc.least_damping(cfpfc.follower(q)) < ZETA_CORNER_MIN for q in loaded):
        return False
    return all(cfpfc.margins(q)[1] >= PM_TARGET for q in loaded)


def size(cores, cm_values, mode=NORMAL):
    """Cm and Cp of the Butterworth alignment: typical least damping near
    1/sqrt(2), then the Cm of the shortest follower settling among those
    that keep the typical UGB target and the corner damping and PM."""
    rows = [row for row in (candidate(cores, cm, mode) for cm in cm_values)
            if row is not None and acceptable(row, mode)]
    if not rows:
        raise RuntimeError(f"no {mode.miller} reaches the targets below the {mode.positive} ceiling")
    best = min(rows, key=lambda row: row["settling"])
    return best["Cm"], best["Cp"]


def choose(cores, mode=NORMAL):
    """A coarse choice over whole pF, refined on the cmim grid."""
    cm, _ = size(cores, np.arange(2.0, mode.miller_max / PF + 1e-9, 1.0) * PF, mode)
    fine = [round_cap(value) for value in np.arange(cm - 1 * PF, cm + 1 * PF + 1e-15, CAP_STEP)]
    return size(cores, [value for value in fine if value >= CAP_MIN], mode)


def least_cp(cores, cm, start, step, ceiling, mode=NORMAL):
    """The least Cp from start in steps of step, at most ceiling, that meets the targets, or None."""
    for cp in np.arange(start, ceiling + 1e-15, step):
        if meets(cores, cm, round_cap(cp), mode):
            return round_cap(cp)
    return None


def search(cores, cm_values, start, step, mode=NORMAL, best=None):
    """The (Cm, Cp) of least Cm + Cp over cm_values, each with the least Cp from start in steps of step."""
    for cm in (round_cap(value) for value in cm_values if value >= CAP_MIN):
        ceiling = mode.positive_max if best is None else min(mode.positive_max, sum(best) - cm)
        cp = least_cp(cores, cm, start, step, ceiling, mode)
        if cp is not None and (best is None or cm + cp < sum(best)):
            best = (cm, cp)
    return best


def least_total(cores, mode=NORMAL):
    """Cm and Cp of the least Cm + Cp that meets the corner damping, PM and typical UGB targets.

    A coarse search over whole pF of Cm and COARSE_STEP of Cp, refined on the
    cmim grid within 1 pF of the coarse choice.
    """
    coarse = search(cores, np.arange(1.0, mode.miller_max / PF + 1e-9, 1.0) * PF, CAP_MIN, COARSE_STEP, mode)
    if coarse is None:
        raise RuntimeError(f"no {mode.miller} and {mode.positive} below their ceilings meet the targets")
    cm, cp = coarse
    fine = np.arange(cm - 1 * PF, cm + 1 * PF + 1e-15, CAP_STEP)
    return search(cores, fine, max(CAP_MIN, cp - 1 * PF), CAP_STEP, mode, best=coarse)


def print_table(cores, cm, cp, mode, label):
    print(f"{label}, {mode.miller} {cm / PF:.2f} pF, {mode.positive} {cp / PF:.2f} pF")
    print(f"  {'corner':<6} {'load pF':>7} {'zeta':>6} {'UGB kHz':>8} {'PM deg':>7}")
    for (name, load), row in corner_table(cores, cm, cp, mode):
        print(f"  {name:<6} {load / PF:7.0f} {row['least_damping']:6.3f} {row['ugb'] / 1e3:8.1f} "
              f"{row['phase_margin']:7.1f}")


def report(paths, mode):
    cores = load_cores(paths, mode)
    typical = cores[0]
    cm_drawn, cp_drawn = drawn(typical, mode)
    print(f"{mode.name} mode, {typical.load / PF:.0f} pF: drawn {mode.miller} = {cm_drawn / PF:.2f} pF, "
          f"{mode.positive} = {cp_drawn / PF:.2f} pF")
    print("coefficient region, every coefficient of det(G + sC) positive (typical, and worst corner)")
    forms = [coefficient_forms(core, mode) for core in cores]
    spreads = [spread(core, typical, mode) for core in cores]
    print(f"  {mode.miller + ' pF':>6}  {mode.positive + ' typical pF':>20}  {mode.positive + ' all corners pF':>20}")
    for cm in mode.region:
        low, high = cp_limits(forms[0], cm)
        # each corner's limits on the values drawn at typical
        limits = [np.array(cp_limits(form, m * cm)) / p for form, (m, p) in zip(forms, spreads)]
        corner_low = max(limit[0] for limit in limits)
        corner_high = min(limit[1] for limit in limits)
        print(f"  {cm:6.1f}  {low:8.1f} to {high:9.1f}  {corner_low:8.1f} to {corner_high:9.1f}")

    print()
    choices = [("drawn", (cm_drawn, cp_drawn))]
    for label, rule in (("chosen", choose), ("least total", least_total)):
        try:
            cm, cp = rule(cores, mode)
        except RuntimeError as error:
            print(f"{label}: {error}")
            continue
        row = design(cores, cm, cp, mode)
        print(f"{label} {mode.miller} = {cm / PF:.1f} pF, {mode.positive} = {cp / PF:.1f} pF, "
              f"typical zeta {damping(typical, cm, cp, mode):.3f}, UGB {row['ugb'] / 1e3:.1f} kHz, "
              f"1% settling {row['settling'] * 1e6:.2f} us")
        choices.append((label, (cm, cp)))
    for label, (cm, cp) in choices[1:] + choices[:1]:
        print_table(cores, cm, cp, mode, label)


def main(paths):
    for index, mode in enumerate(MODES):
        if index:
            print()
        report(paths, mode)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python -m model.compensation CORE_TT CORE_SLOW CORE_FAST")
    main(sys.argv[1:])
