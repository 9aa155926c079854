import json
import math
from pathlib import Path

import control
import numpy as np
import pytest

from model import cfpfc, compensation, extract

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PATHS = [CASES / f"settling_model_{name}.json" for name in ("tt", "slow", "fast")]
MODES = {mode.name: mode for mode in compensation.MODES}
CORES = {name: compensation.load_cores(PATHS, mode) for name, mode in MODES.items()}
PF = 1e-12


def schematic(tmp_path):
    """The core's schematic with its heavy-mode cell, as one netlist."""
    path = tmp_path / "core.spice"
    path.write_text("".join((ROOT / "spice" / name).read_text() for name in ("core.spice", "heavy.spice")))
    return path


@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("index, name", list(enumerate(("tt", "slow", "fast"))))
def test_drawn_follower_is_stable_with_margin(mode, index, name):
    for load in MODES[mode].loads:
        core = cfpfc.with_load(CORES[mode][index], load)
        follower = cfpfc.follower(core)
        ugb, margin = cfpfc.margins(core)
        print(f"{mode}, {name}, {load / PF:.0f} pF: UGB {ugb / 1e3:.1f} kHz, PM {margin:.1f} deg, "
              f"least damping {cfpfc.least_damping(follower):.3f}")
        assert np.all(cfpfc.poles(follower).real < 0)
        assert margin >= compensation.PM_TARGET


def test_cores_hold_their_mode_and_load():
    assert [core.heavy for core in CORES["normal"]] == [False] * 3
    assert [core.heavy for core in CORES["heavy"]] == [True] * 3
    assert CORES["normal"][0].load == pytest.approx(20e-12)
    assert CORES["heavy"][0].load == pytest.approx(100e-12)
    # the heavy mode's switches join the free plates to n1; the normal mode's hold them apart
    for mode, joined in (("normal", False), ("heavy", True)):
        G = CORES[mode][0].G
        assert bool(abs(G[cfpfc.MH, cfpfc.N1]) > 0.5 * G[cfpfc.MH, cfpfc.MH]) == joined


def test_drawn_capacitors_are_the_schematic_ones(tmp_path):
    caps = extract.compensation_caps(schematic(tmp_path))
    for name in ("Cm", "Cp", "Cmh", "Cph"):
        assert getattr(CORES["normal"][0], name) == pytest.approx(caps[name], rel=1e-6)
        assert getattr(CORES["heavy"][0], name) == pytest.approx(caps[name], rel=1e-6)


def test_corner_keeps_its_cmim_spread():
    typical, slow, fast = CORES["heavy"]
    # the records' drawn values carry the kit's spread, 1.1 at wcs and 0.9 at bcs
    assert fast.Cmh / typical.Cmh == pytest.approx(0.9, rel=1e-6)
    q = compensation.at_corner(fast, typical, 10 * PF, 4 * PF, compensation.HEAVY)
    assert (q.Cmh, q.Cph) == (pytest.approx(9 * PF), pytest.approx(3.6 * PF))
    q = compensation.at_corner(slow, typical, 10 * PF, 4 * PF, compensation.HEAVY)
    assert (q.Cmh, q.Cph) == (pytest.approx(11 * PF), pytest.approx(4.4 * PF))
    # the drawn values give each corner back unchanged
    same = compensation.at_corner(fast, typical, typical.Cmh, typical.Cph, compensation.HEAVY)
    assert same.C == pytest.approx(fast.C, abs=1e-18)


@pytest.mark.parametrize("mode", MODES)
def test_coefficient_forms_are_exact(mode):
    core = CORES[mode][0]
    forms = compensation.coefficient_forms(core, MODES[mode])
    cm, cp = 7.3, 2.9
    predicted = forms @ np.array([1.0, cm, cp, cm * cp])
    q = compensation.compensated(core, cm * PF, cp * PF, MODES[mode])
    actual = compensation._det_coefficients(q.G, q.C + cfpfc.load_matrix(q))
    assert predicted == pytest.approx(actual, rel=1e-6)
    # normalised, they are the open-loop denominator, as python-control gives it
    den = np.asarray(control.ss2tf(cfpfc.open_loop(q)).den[0][0], dtype=float)[::-1]
    assert actual / actual[0] == pytest.approx(den / den[0], rel=1e-6)


@pytest.mark.parametrize("mode", MODES)
def test_drawn_design_lies_inside_coefficient_region(mode):
    for core in CORES[mode]:
        cm, cp = compensation.drawn(core, MODES[mode])
        low, high = compensation.cp_limits(compensation.coefficient_forms(core, MODES[mode]), cm / PF)
        assert low <= cp / PF < high


def test_cp_limits_catch_a_negative_coefficient():
    # a1 = 1 - Cp: positive only below Cp = 1
    forms = np.array([[1.0, 0, 0, 0], [1.0, 0, -1.0, 0], [1.0, 0, 0, 0]])
    assert compensation.cp_limits(forms, 3.0) == (0.0, pytest.approx(1.0))
    # and a lower bound, a1 = -1 + Cp
    forms = np.array([[1.0, 0, 0, 0], [-1.0, 0, 1.0, 0]])
    assert compensation.cp_limits(forms, 3.0) == (pytest.approx(1.0), math.inf)


@pytest.mark.parametrize("mode", MODES)
def test_design_takes_the_worst_corner_in_either_order(mode):
    typical, slow, fast = CORES[mode]
    cm, cp = compensation.drawn(typical, MODES[mode])
    table = compensation.corner_table([typical, slow, fast], cm, cp, MODES[mode])
    worst = min(row["least_damping"] for _, row in table)
    # the two corners give unequal damping, so picking either alone would show
    corners = {name: min(row["least_damping"] for (corner, _), row in table if corner == name) for name in ("slow", "fast")}
    assert corners["slow"] != pytest.approx(corners["fast"], abs=0.02)
    for order in ([typical, slow, fast], [typical, fast, slow]):
        assert compensation.design(order, cm, cp, MODES[mode])["damping"] == pytest.approx(worst)


@pytest.mark.parametrize("mode", MODES)
def test_choice_meets_its_targets_on_the_grid(mode):
    cm, cp = compensation.choose(CORES[mode], MODES[mode])
    row = compensation.candidate(CORES[mode], cm, MODES[mode])
    assert compensation.acceptable(row, MODES[mode])
    for value in (cm, cp):
        assert value / compensation.CAP_STEP == pytest.approx(round(value / compensation.CAP_STEP), abs=1e-6)
    assert row["damping"] >= compensation.ZETA_CORNER_MIN
    assert compensation.damping(CORES[mode][0], cm, cp, MODES[mode]) == pytest.approx(compensation.ZETA_TARGET,
                                                                                        abs=0.02)


@pytest.mark.parametrize("mode", MODES)
def test_least_total_meets_the_targets_and_one_step_less_does_not(mode):
    cm, cp = compensation.least_total(CORES[mode], MODES[mode])
    assert compensation.meets(CORES[mode], cm, cp, MODES[mode])
    assert compensation.acceptable(compensation.design(CORES[mode], cm, cp, MODES[mode]), MODES[mode])
    assert not compensation.meets(CORES[mode], cm, cp - compensation.CAP_STEP, MODES[mode])
    assert not compensation.meets(CORES[mode], cm - compensation.CAP_STEP, cp, MODES[mode])


@pytest.mark.parametrize("mode", MODES)
def test_meets_agrees_with_acceptable(mode):
    typical = CORES[mode][0]
    cm, cp = compensation.drawn(typical, MODES[mode])
    for c_m, c_p in ((cm, cp), (0.5 * cm, cp), (cm, 0.5 * cp), (2 * cm, 2 * cp)):
        row = compensation.design(CORES[mode], c_m, c_p, MODES[mode])
        assert compensation.meets(CORES[mode], c_m, c_p, MODES[mode]) == compensation.acceptable(row, MODES[mode])


def test_heavy_mode_is_judged_at_its_own_ugb_target():
    row = {"ugb": 70e3, "damping": 0.6, "phase_margin": 80.0}
    assert compensation.acceptable(row, compensation.HEAVY)
    assert not compensation.acceptable(row, compensation.NORMAL)
    assert not compensation.acceptable(dict(row, damping=0.45), compensation.HEAVY)
    assert not compensation.acceptable(dict(row, phase_margin=55.0), compensation.HEAVY)


@pytest.mark.parametrize("mode", MODES)
def test_butterworth_cp_puts_typical_damping_at_target(mode):
    cm = 10e-12 if mode == "normal" else 14e-12
    cp = compensation.cp_for_damping(CORES[mode][0], cm, mode=MODES[mode])
    zeta = compensation.damping(CORES[mode][0], cm, cp, MODES[mode])
    assert zeta == pytest.approx(compensation.ZETA_TARGET, abs=0.02)


def test_record_without_the_heavy_cores_fails(tmp_path):
    record = json.loads(PATHS[0].read_text())
    del record["heavy_high"]
    path = tmp_path / "core.json"
    path.write_text(json.dumps(record))
    assert compensation.load_cores([path])[0].Cm == CORES["normal"][0].Cm
    with pytest.raises(ValueError, match="heavy_high"):
        compensation.load_cores([path], compensation.HEAVY)
