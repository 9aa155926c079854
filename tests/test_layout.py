import re
from pathlib import Path

import pytest

from layout import core, kit

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


@pytest.fixture
def devices(monkeypatch):
    monkeypatch.chdir(ROOT)
    return kit.flatten(kit.read_schematic(core.SCHEMATIC), core.TOP)


def test_values():
    assert kit.spice_value("55.6u") == pytest.approx(55.6e-6)
    assert kit.spice_value("0.5u") == pytest.approx(0.5e-6)
    assert kit.spice_value("2.9p") == pytest.approx(2.9e-12)
    assert kit.spice_value("4") == 4.0


def test_flattened_core(devices):
    assert len(devices) == 103
    model, nets, size = devices["xinput.xpair_p"]
    assert model == "sg13_lv_pmos"
    assert nets == ["N1", "INP", "xinput.TAIL", "xinput.TAIL"]
    assert size == {"w": pytest.approx(40e-6), "l": pytest.approx(4e-6), "ng": 4}
    # inner nets of a child are named by its path, ports by the parent's nets
    assert devices["xinput.xmirror_d2"][1] == ["xinput.MD1", "N1D", "VSS", "VSS"]
    assert devices["xoutput.xpull_down"][1] == ["OUT", "N1", "VSS", "VSS"]
    assert devices["xoutput.xpull_down"][2]["w"] == pytest.approx(44e-6)
    assert devices["xcp"][1] == ["N3", "N1"]
    assert devices["xgain_p.xload"][1] == ["N3", "VBN", "VSS", "VSS"]
    # the heavy-load mode: its free plates at the parent's level, its inner nets by path
    assert devices["xheavy.xcmh_a"][1] == ["MH", "OUT"]
    assert devices["xheavy.xcph"][1] == ["N3", "PH"]
    assert devices["xheavy.xhold_m"][1] == ["MH", "xheavy.HEAVYB", "xheavy.VHM", "VSS"]
    assert devices["xheavy.xswitch_m"][2] == {"w": pytest.approx(4e-6), "l": pytest.approx(0.5e-6), "ng": 2}
    # the trim: sinks on n1 and n1d, its inner nets by path
    assert devices["xtrim.xup3_8"][1] == ["N1", "xtrim.REF", "xtrim.UB3", "VSS"]
    assert devices["xtrim.xdown0_1"][1] == ["N1D", "xtrim.REF", "xtrim.DB0", "VSS"]
    assert devices["xtrim.xdown_sign"][1] == ["xtrim.DS", "TRIM4", "VSS", "VSS"]


def test_trim_units_each_once_centred(devices):
    rows = core.trim_units()
    names = [n for row in rows for n in row]
    assert sorted(names) == sorted(n for n in devices if re.fullmatch(r"xtrim\.x((up|down)\d|diode)_\d+", n))
    assert len(names) == len(set(names)) == 40
    # each bit of each side centred on the middle column
    columns = {}
    for row in rows:
        for c, name in enumerate(row):
            columns.setdefault(name.rpartition("_")[0], []).append(c)
    for kind, cs in columns.items():
        assert sum(cs) / len(cs) == pytest.approx((len(rows[0]) - 1) / 2), kind
    # a checkerboard of the two sides over the sink rows
    for r, row in enumerate(rows[2:]):
        assert [("up" in n) for n in row] == [(r + c) % 2 == 1 for c in range(len(row))]


def test_free_x_keeps_clear():
    above = [("A", 10.0), ("B", 12.0)]
    # 10.6 is too near the drop at 10.0; the nearest clear x on either side of the target
    assert core.free_x([10.6], above, [], 1.0) == pytest.approx(10.7)
    # and a slot from a line taken, here only below the drop at 10.0
    assert core.free_x([10.6], above, [10.7], 1.0) is None
    assert core.free_x([10.6], above, [10.7], 2.0) == pytest.approx(9.3)


def test_unparsed_line_fails():
    with pytest.raises(ValueError, match="unparsed line"):
        kit.read_schematic([CASES / "layout_garbled.spice"])


def test_unplaced_device_fails(devices):
    devices["xspare"] = devices.pop("xmaster")
    with pytest.raises(AssertionError, match="placed once"):
        core.draw(devices)


def test_pull_down_folds_in_equal_parts(devices):
    parts = [core.part(devices, f"{core.PULL_DOWN}/{k}") for k in range(1, 5)]
    assert {(model, tuple(nets)) for model, nets, *_ in parts} == {("sg13_lv_nmos", ("OUT", "N1", "VSS", "VSS"))}
    assert [ng for *_, ng in parts] == [11] * 4
    assert sum(w for _, _, w, _, _ in parts) == pytest.approx(44e-6)
    assert [w / ng for _, _, w, _, ng in parts] == [pytest.approx(1e-6)] * 4


def test_fold_that_does_not_divide_fails(devices, monkeypatch):
    monkeypatch.setitem(core.FOLD, core.PULL_DOWN, 5)
    with pytest.raises(AssertionError, match="do not fold"):
        core.part(devices, core.PULL_DOWN + "/1")


def test_squares_tile_in_rows(devices):
    square = core.squares(devices)
    gap = core.SQUARE_GAP
    # bottom row from the origin, the top row above the tallest square of the bottom one
    assert square["xcm_a"][:4] == pytest.approx((0, 0, 57.4, 57.4))
    assert square["xcm_b"][:2] == pytest.approx((57.4 + gap, 0))
    assert square["xheavy.xcph"][:4] == pytest.approx((2 * 57.4 + 2 * gap, 0, 2 * 57.4 + 2 * gap + 70.7, 70.7))
    assert square["xheavy.xcmh_a"][:2] == pytest.approx((0, 70.7 + gap))
    assert square["xcp"][:4] == pytest.approx((2 * 70.9 + 2 * gap, 70.7 + gap, 2 * 70.9 + 2 * gap + 36.5,
                                               70.7 + gap + 36.5))
    assert square["xcp"][4:] == ("N3", "N1")


def test_cp_top_plate_links_down_to_a_bottom_plate_of_its_net(devices):
    # the drawn Cph has n3 on its top plate; with n3 on its bottom plate the two squares link
    devices["xheavy.xcph"] = ("cap_cmim", ["PH", "N3"], devices["xheavy.xcph"][2])
    links = core.links(core.squares(devices))
    assert list(links) == ["xheavy.xcph"]
    upper, x = links["xheavy.xcph"]
    assert upper == "xcp"
    # the middle of the overlap of the two squares, here the whole width of Cp
    assert x == pytest.approx(2 * 70.9 + 2 * core.SQUARE_GAP + 36.5 / 2)


def test_no_link_where_the_nets_differ(devices):
    assert core.links(core.squares(devices)) == {}
    devices["xheavy.xcph"] = ("cap_cmim", ["PH", "N2"], devices["xheavy.xcph"][2])
    assert core.links(core.squares(devices)) == {}


def plan_of(*channels):
    """A plan of bands whose channels hold {net: track y} with pins {net: [x]}."""
    return [core.Placed(0.0, 20.0, min(t.values()) - 0.5, max(t.values()) + 0.5, t, p) for t, p in channels]


def test_trunk_runs_down_its_own_drop():
    plan = plan_of(({"A": 10.0, "B": 9.0}, {"A": [5.0], "B": [6.0]}), ({"A": 0.0}, {"A": [5.0]}))
    drops = [[("A", 5.0, 12.0), ("B", 6.0, 12.0)], [("A", 5.0, 2.0)]]
    assert core.trunks(plan, drops) == {"A": pytest.approx(5.0)}


@pytest.mark.parametrize("other, expected", [(5.3, 4.3), (4.7, 5.7)])
def test_trunk_keeps_clear_of_other_drops(other, expected):
    # another net's drop beside the own one; the nearest free column on the far side of the own drop
    plan = plan_of(({"A": 10.0, "B": 9.0}, {"A": [5.0], "B": [other]}), ({"A": 0.0}, {"A": [5.0]}))
    drops = [[("A", 5.0, 12.0), ("B", other, 12.0)], [("A", 5.0, 2.0)]]
    assert core.trunks(plan, drops) == {"A": pytest.approx(expected, abs=0.051)}


def test_drops_side_by_side_fail():
    core.check_drops([[("A", 5.0, 1.0), ("B", 5.8, 1.0)]])
    with pytest.raises(AssertionError, match="meet"):
        core.check_drops([[("A", 5.0, 1.0), ("B", 5.5, 1.0)]])
