import math
from pathlib import Path

import numpy as np
import pytest

from model import cfpfc, compensation, extract

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CORES = compensation.load_cores([CASES / f"settling_model_{name}.json" for name in ("tt", "slow", "fast")])
PF = 1e-12


@pytest.mark.parametrize("index, name", list(enumerate(("tt", "slow", "fast"))))
@pytest.mark.parametrize("load", compensation.LOADS)
def test_drawn_follower_is_stable_with_margin(index, name, load):
    core = cfpfc.with_load(CORES[index], load)
    follower = cfpfc.follower(core)
    ugb, margin = cfpfc.margins(core)
    print(f"{name}, {load / PF:.0f} pF: UGB {ugb / 1e3:.1f} kHz, PM {margin:.1f} deg, "
          f"least damping {cfpfc.least_damping(follower):.3f}")
    assert np.all(cfpfc.poles(follower).real < 0)
    assert margin >= compensation.PM_TARGET


def test_drawn_capacitors_are_the_schematic_ones():
    caps = extract.compensation_caps(ROOT / "spice" / "core.spice")
    assert CORES[0].Cm == pytest.approx(caps["Cm"], rel=1e-6)
    assert CORES[0].Cp == pytest.approx(caps["Cp"], rel=1e-6)


def test_coefficient_forms_are_exact():
    core = CORES[0]
    forms = compensation.coefficient_forms(core)
    cm, cp = 7.3, 2.9
    predicted = forms @ np.array([1.0, cm, cp, cm * cp])
    q = cfpfc.with_compensation(core, cm * PF, cp * PF)
    actual = compensation._det_coefficients(q.G, q.C + cfpfc.load_matrix(q))
    assert predicted == pytest.approx(actual, rel=1e-6)
    # normalised, they are the open-loop denominator
    assert actual / actual[0] == pytest.approx(compensation.denominator(q), rel=1e-6)


def test_drawn_design_lies_inside_coefficient_region():
    for core in CORES:
        low, high = compensation.cp_limits(compensation.coefficient_forms(core), core.Cm / PF)
        assert low <= core.Cp / PF < high


def test_cp_limits_catch_a_negative_coefficient():
    # a1 = 1 - Cp: positive only below Cp = 1
    forms = np.array([[1.0, 0, 0, 0], [1.0, 0, -1.0, 0], [1.0, 0, 0, 0]])
    assert compensation.cp_limits(forms, 3.0) == (0.0, pytest.approx(1.0))
    # and a lower bound, a1 = -1 + Cp
    forms = np.array([[1.0, 0, 0, 0], [-1.0, 0, 1.0, 0]])
    assert compensation.cp_limits(forms, 3.0) == (pytest.approx(1.0), math.inf)


def test_choice_meets_its_targets_on_the_grid():
    cm, cp = compensation.choose(CORES)
    row = compensation.candidate(CORES, cm)
    assert compensation.acceptable(row)
    for value in (cm, cp):
        assert value / compensation.CAP_STEP == pytest.approx(round(value / compensation.CAP_STEP), abs=1e-6)
    assert row["damping"] >= compensation.ZETA_CORNER_MIN


def test_butterworth_cp_puts_typical_damping_at_target():
    cp = compensation.cp_for_damping(CORES[0], 10e-12)
    zeta = compensation.damping(CORES[0], 10e-12, cp)
    assert zeta == pytest.approx(compensation.ZETA_TARGET, abs=0.02)
