import math
from pathlib import Path

import numpy as np
import pytest

from model import cfpfc, compensation
from model.parameters import TYPICAL, typical

ROOT = Path(__file__).resolve().parent.parent
CORNERS = list(compensation.corners(TYPICAL))


@pytest.mark.parametrize("label, p", CORNERS, ids=[compensation.format_label(c[0]) for c in CORNERS])
def test_follower_is_stable_at_corner(label, p):
    num, den = cfpfc.open_loop(p)
    _, cl_den = cfpfc.follower(num, den)
    poles = cfpfc.roots(cl_den)
    zeta, worst = cfpfc.least_damping(poles)
    ugb, pm = cfpfc.phase_margin(num, den)
    report = (f"{compensation.format_label(label)}: least damping {zeta:.3f} "
              f"(pole {worst / (2 * math.pi) / 1e3:.1f} kHz), UGB {ugb / 1e3:.1f} kHz, PM {pm:.1f} deg")
    print(report)
    assert np.all(poles.real < 0), report
    assert cfpfc.is_hurwitz(cl_den), report
    assert np.all(cfpfc.denominator_coefficients(p) > 0), report
    assert pm >= compensation.PM_TARGET, report


def test_corner_set_is_complete():
    labels = {label for label, _ in CORNERS}
    assert len(labels) == 12
    loads = {label[0] for label in labels}
    assert loads == {10e-12, 20e-12, 30e-12}


def test_corner_scales_conductances_and_capacitances():
    p = compensation.corner(TYPICAL, 10e-12, 1.5, 0.9)
    assert p["gm4"] == pytest.approx(1.5 * TYPICAL["gm4"])
    assert p["Cp"] == pytest.approx(0.9 * TYPICAL["Cp"])
    assert p["CL"] == 10e-12


def test_typical_design_is_near_butterworth_and_above_target_ugb():
    summary = cfpfc.follower_summary(TYPICAL)
    print(f"typical: least damping {summary['least_damping']:.3f}, UGB {summary['ugb'] / 1e3:.1f} kHz, "
          f"PM {summary['phase_margin']:.1f} deg")
    assert summary["least_damping"] == pytest.approx(compensation.ZETA_TARGET, abs=0.03)
    assert summary["ugb"] >= compensation.UGB_TARGET


def test_corner_damping_keeps_its_floor():
    damping, _ = compensation.worst_corner(TYPICAL)
    print(f"least damping over the corners {damping:.3f}")
    assert damping >= compensation.ZETA_CORNER_MIN


# cap_cmim in the kit's models, per um2 and per um of edge
CMIM_AREA = 1.5e-15
CMIM_EDGE = 40e-18


def cmim_between(netlist, first, second):
    """Capacitance of the cap_cmim devices between two nets, from the kit's area and edge terms."""
    total = 0.0
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) < 4 or fields[3] != "cap_cmim" or {fields[1], fields[2]} != {first, second}:
            continue
        size = dict(field.split("=") for field in fields[4:])
        width, length = (float(size[key].rstrip("u")) for key in ("w", "l"))
        total += width * length * CMIM_AREA + 2 * (width + length) * CMIM_EDGE
    return total


def test_schematic_holds_the_model_capacitors():
    netlist = (ROOT / "spice" / "core.spice").read_text()
    assert cmim_between(netlist, "N1", "OUT") == pytest.approx(TYPICAL["Cm"], rel=0.005)
    assert cmim_between(netlist, "N3", "N1") == pytest.approx(TYPICAL["Cp"], rel=0.005)


def test_chosen_sizing_is_the_model_choice():
    cm, cp = compensation.choose()
    assert (cm, cp) == pytest.approx((TYPICAL["Cm"], TYPICAL["Cp"]), abs=1e-15)


def test_design_values_are_on_the_cmim_grid():
    for name in ("Cm", "Cp"):
        steps = TYPICAL[name] / compensation.CAP_STEP
        assert steps == pytest.approx(round(steps), abs=1e-6), name


def test_coefficient_forms_are_exact():
    forms = compensation.coefficient_forms(TYPICAL)
    cm, cp = 7.3, 2.9
    predicted = forms @ np.array([1.0, cm, cp, cm * cp])
    actual = cfpfc.denominator_coefficients(typical(Cm=cm * 1e-12, Cp=cp * 1e-12))
    assert predicted == pytest.approx(actual, rel=1e-9)


def test_design_lies_inside_coefficient_region():
    low, high = compensation.cp_limits(compensation.coefficient_forms(TYPICAL), TYPICAL["Cm"] / 1e-12)
    assert low <= TYPICAL["Cp"] / 1e-12 < high


def test_cp_limits_catch_a_negative_coefficient():
    # a1 = 1 - Cp: positive only below Cp = 1
    forms = np.array([[1.0, 0, 0, 0], [1.0, 0, -1.0, 0], [1.0, 0, 0, 0]])
    assert compensation.cp_limits(forms, 3.0) == (0.0, pytest.approx(1.0))


def test_no_usable_follower_without_cp():
    # The model keeps its roots in the left half plane for Cm of 2 pF and
    # more with Cp = 0, but the complex pair near 2 MHz rings.
    for cm in np.geomspace(0.5e-12, 50e-12, 12):
        p = typical(Cm=cm, Cp=0.0)
        worst = min(
            cfpfc.least_damping(cfpfc.roots(cfpfc.follower(*cfpfc.open_loop(q))[1]))[0]
            for _, q in compensation.corners(p)
        )
        _, pm = cfpfc.phase_margin(*cfpfc.open_loop(p))
        print(f"Cp = 0, Cm = {cm / 1e-12:.2f} pF: least damping over corners {worst:.3f}, typical PM {pm:.1f} deg")
        assert worst < 0.15, f"Cm {cm:.3g}: least damping {worst:.3f}"
        assert pm < 55, f"Cm {cm:.3g}: PM {pm:.1f}"
