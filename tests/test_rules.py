import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import rules
from layout.rules import ACTIV, METALS, RuleError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).parent / "cases"))

from rules_gds import merge, metal, n_plus, n_well, small_pads, tie, write_gds  # noqa: E402

RULE = {rule.name: rule for rule in rules.SPACE_RULES}


def run(*args):
    return subprocess.run(
        [sys.executable, "-m", "layout.rules", *map(str, args)], cwd=ROOT, capture_output=True, text=True
    )


def lu_b(tmp_path, *parts):
    layout, cell = rules.read_cell(write_gds(tmp_path / "case.gds", merge(*parts)))
    return rules.lu_b(layout, cell)


def space(tmp_path, rule, *boxes):
    layout, cell = rules.read_cell(write_gds(tmp_path / "case.gds", metal(RULE[rule].layer, *boxes)))
    return rules.wide_space(layout, cell, RULE[rule])


def beside(width, gap, run, length=None, neighbour=0.2):
    """A line of the width, and a neighbour at the gap whose run along it is `run`."""
    length = length or run + 4
    return (0, 0, width, length), (width + gap, 0, width + gap + neighbour, run)


# LU.b


@pytest.mark.parametrize("far, violation", [(30, True), (15, False)])
def test_lu_b_box_far_from_its_tie(tmp_path, far, violation):
    # tie ends at x = 1, the N+ box's far side lies at 1 + far
    result = lu_b(tmp_path, tie(0, 0, 1, 1), n_plus(far - 4, 0, far + 1, 1))
    assert result.worst == pytest.approx(far, abs=0.002)
    assert result.violation is violation


def test_lu_b_is_euclidean(tmp_path):
    # far corner (25, 25) from the tie's corner (1, 1)
    result = lu_b(tmp_path, tie(0, 0, 1, 1), n_plus(21, 21, 25, 25))
    assert result.worst == pytest.approx(24 * math.sqrt(2), abs=0.002)
    assert result.where == pytest.approx((25, 25), abs=0.01)


def test_lu_b_finds_the_farthest_point_inside(tmp_path):
    # ties end at x = 0 and x = 40 with a strip between them: farthest at x = 20, off its corners and centre
    result = lu_b(tmp_path, tie(-1, 0, 0, 10), tie(40, 0, 41, 10), n_plus(0.5, 0, 31, 10))
    assert result.worst == pytest.approx(20, abs=0.002)
    assert result.where[0] == pytest.approx(20, abs=0.01)
    assert not result.violation


@pytest.mark.parametrize("order", [1, -1])
def test_lu_b_takes_the_worst_of_two_in_either_order(tmp_path, order):
    near = [tie(0, 0, 1, 1), n_plus(22, 0, 26, 1)]
    far = [tie(0, 50, 1, 51), n_plus(27, 50, 31, 51)]
    result = lu_b(tmp_path, *(near + far)[::order])
    assert result.worst == pytest.approx(30, abs=0.002)
    assert result.violation


def test_lu_b_without_a_tie_is_a_violation(tmp_path):
    result = lu_b(tmp_path, n_plus(0, 0, 2, 2))
    assert math.isinf(result.worst)
    assert result.violation


def test_lu_b_tie_on_nsd_is_no_tie(tmp_path):
    # the tie's implant drawn on nSD (7/0) where pSD belongs leaves N+ Activ
    swapped = {ACTIV: [(0, 0, 1, 1)], (7, 0): [(-0.1, -0.1, 1.1, 1.1)]}
    result = lu_b(tmp_path, swapped, n_plus(3, 0, 5, 1))
    assert math.isinf(result.worst)


def test_lu_b_leaves_out_what_lies_in_nwell(tmp_path):
    result = lu_b(tmp_path, tie(0, 0, 1, 1), n_plus(3, 0, 6, 1), n_well(90, -10, 130, 10), n_plus(100, 0, 102, 1))
    assert result.worst == pytest.approx(5, abs=0.002)
    inside = lu_b(tmp_path, tie(0, 0, 1, 1), n_well(-5, -5, 2, 2), n_plus(3, 0, 6, 1))
    assert math.isinf(inside.worst)


def test_lu_b_needs_n_plus_outside_nwell(tmp_path):
    with pytest.raises(RuleError, match="no Activ"):
        lu_b(tmp_path, metal("Metal1", (0, 0, 1, 1)))
    with pytest.raises(RuleError, match="no N\\+ Activ"):
        lu_b(tmp_path, n_well(-5, -5, 10, 10), n_plus(0, 0, 2, 2))


# wide-metal spacing


@pytest.mark.parametrize(
    "width, gap, run, worst",
    [
        (0.5, 0.21, 5, 0.21),
        (0.5, 0.23, 5, 0.23),
        (0.5, 0.22, 5, 0.22),
        (0.30, 0.19, 5, None),
        (0.31, 0.19, 5, 0.19),
        (0.5, 0.19, 1.0, None),
        (0.5, 0.19, 1.01, 0.19),
    ],
)
def test_metal1_space_beside_a_wide_line(tmp_path, width, gap, run, worst):
    result = space(tmp_path, "metal1_wide_space", *beside(width, gap, run))
    if worst is None:
        assert result.worst is None and not result.violation
    else:
        assert result.worst == pytest.approx(worst, abs=1e-6)
        assert result.violation is (worst < 0.22)


def test_two_narrow_lines_are_not_measured(tmp_path):
    result = space(tmp_path, "metal1_wide_space", *beside(0.2, 0.18, 5))
    assert result.worst is None


@pytest.mark.parametrize("layer", [2, 3, 4, 5])
@pytest.mark.parametrize("width, gap, worst", [(0.4, 0.23, 0.23), (0.4, 0.24, 0.24), (0.39, 0.21, None)])
def test_upper_metal_space_beside_a_wide_line(tmp_path, layer, width, gap, worst):
    result = space(tmp_path, f"metal{layer}_wide_space", *beside(width, gap, 5))
    if worst is None:
        assert result.worst is None
    else:
        assert result.worst == pytest.approx(worst, abs=1e-6)
        assert result.violation is (worst < 0.24)


@pytest.mark.parametrize(
    "rule, width, gap, run, worst",
    [
        ("metal1_very_wide_space", 10.5, 0.5, 11, 0.5),
        ("metal1_very_wide_space", 10.5, 0.6, 11, 0.6),
        ("metal1_very_wide_space", 10.0, 0.5, 11, None),
        ("metal1_very_wide_space", 10.5, 0.5, 10, None),
        ("metal3_very_wide_space", 10.5, 0.59, 10.01, 0.59),
        ("topmetal2_wide_space", 6, 4.9, 55, 4.9),
        ("topmetal2_wide_space", 6, 5.0, 55, 5.0),
        ("topmetal2_wide_space", 5, 4.0, 55, None),
        ("topmetal2_wide_space", 6, 4.0, 50, None),
    ],
)
def test_space_beside_a_very_wide_line(tmp_path, rule, width, gap, run, worst):
    result = space(tmp_path, rule, *beside(width, gap, run, neighbour=2.5))
    if worst is None:
        assert result.worst is None
    else:
        assert result.worst == pytest.approx(worst, abs=1e-6)
        assert result.violation is (worst < RULE[rule].space_um - 1e-9)


def test_very_wide_space_passes_the_wide_rule(tmp_path):
    result = space(tmp_path, "metal1_wide_space", *beside(10.5, 0.5, 11))
    assert result.worst == pytest.approx(0.5, abs=1e-6)
    assert not result.violation


@pytest.mark.parametrize("order", [1, -1])
def test_space_takes_the_worst_of_two_in_either_order(tmp_path, order):
    first = beside(0.5, 0.18, 5)
    second = [(x0 + 20, y0, x1 + 20, y1) for x0, y0, x1, y1 in beside(0.5, 0.20, 5)]
    result = space(tmp_path, "metal1_wide_space", *(list(first) + second)[::order])
    assert result.worst == pytest.approx(0.18, abs=1e-6)
    assert result.where[0] == pytest.approx(0.59, abs=1e-6)


@pytest.mark.parametrize("left, right", [(0.21, 0.25), (0.25, 0.21)])
def test_space_takes_the_nearer_side(tmp_path, left, right):
    boxes = [(0, 0, 0.5, 5), (-left - 0.2, 0, -left, 5), (0.5 + right, 0, 0.7 + right, 5)]
    result = space(tmp_path, "metal1_wide_space", *boxes)
    assert result.worst == pytest.approx(0.21, abs=1e-6)


def test_space_needs_its_layer(tmp_path):
    layout, cell = rules.read_cell(write_gds(tmp_path / "case.gds", metal("Metal2", (0, 0, 1, 1))))
    with pytest.raises(RuleError, match="no Metal1"):
        rules.wide_space(layout, cell, RULE["metal1_wide_space"])


# command


def clean_core():
    return merge(tie(0, 0, 1, 1), n_plus(3, 0, 6, 1), small_pads(), metal("Metal1", *beside(0.5, 0.3, 5)))


def test_command_prints_every_rule_and_passes(tmp_path):
    result = run(write_gds(tmp_path / "core.gds", clean_core()))
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["lu_b_worst_um"] + [f"{rule.name}_worst_um" for rule in rules.SPACE_RULES]
    assert "lu_b_worst_um = 5.000  limit 20 at most  pass" in result.stdout
    assert "metal1_wide_space_worst_um = 0.300  limit 0.22 at least  pass" in result.stdout


def test_command_fails_on_a_violation(tmp_path):
    close = [(x0, y0 + 20, x1, y1 + 20) for x0, y0, x1, y1 in beside(0.5, 0.2, 5)]
    shapes = merge(clean_core(), metal("Metal2", *close))
    result = run(write_gds(tmp_path / "core.gds", shapes))
    assert result.returncode == 1
    assert "metal2_wide_space_worst_um = 0.200  limit 0.24 at least  VIOLATION" in result.stdout


def test_command_fails_without_a_tie(tmp_path):
    shapes = merge(n_plus(3, 0, 6, 1), small_pads())
    result = run(write_gds(tmp_path / "core.gds", shapes))
    assert result.returncode == 1
    assert "lu_b_worst_um = inf" in result.stdout


def test_command_fails_on_a_missing_layer(tmp_path):
    shapes = clean_core()
    del shapes[METALS["TopMetal2"]]
    path = write_gds(tmp_path / "core.gds", shapes)
    result = run(path)
    assert result.returncode == 2
    assert "no TopMetal2" in result.stderr
    assert run(path, "--metals", "Metal1,Metal2,Metal3,Metal4,Metal5").returncode == 0
    assert run(path, "--metals", "Metal9").returncode == 2


def test_command_fails_without_activ(tmp_path):
    result = run(write_gds(tmp_path / "core.gds", small_pads()))
    assert result.returncode == 2
    assert "no Activ" in result.stderr


def test_command_fails_on_a_missing_gds(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no GDS" in result.stderr


@pytest.mark.parametrize("damage", ["text", "truncated", "empty"])
def test_command_fails_on_a_garbled_gds(tmp_path, damage):
    good = write_gds(tmp_path / "good.gds", clean_core()).read_bytes()
    body = {"text": b"lu_b_worst_um = 1.0\n" * 20, "truncated": good[: len(good) // 2], "empty": b""}[damage]
    path = tmp_path / "core.gds"
    path.write_bytes(body)
    result = run(path)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_command_fails_on_a_missing_cell(tmp_path):
    path = write_gds(tmp_path / "core.gds", clean_core())
    assert run(path, "--cell", "scumble_core").returncode == 0
    result = run(path, "--cell", "scumble_bias")
    assert result.returncode == 2
    assert "no cell scumble_bias" in result.stderr


def test_command_wants_one_top_cell(tmp_path):
    path = write_gds(tmp_path / "core.gds", clean_core())
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("scumble_bias")
    layout.write(str(path))
    result = run(path)
    assert result.returncode == 2
    assert "2 top cells" in result.stderr
    assert run(path, "--cell", "scumble_core").returncode == 0
