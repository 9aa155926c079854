from collections import Counter
from pathlib import Path

import gdstk
import pytest

from layout import kit, testpath

ROOT = Path(__file__).resolve().parent.parent
LADDER = {"xladder.xtest_n", "xladder.xheader"}


@pytest.fixture(scope="module")
def devices():
    return kit.flatten(kit.read_schematic([ROOT / path for path in testpath.SCHEMATIC]), testpath.TOP)


@pytest.fixture(scope="module")
def drawing(devices):
    # the kit's PCells are made under build/layout, from the project's root
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        yield testpath.draw(devices)


def placed(cell):
    """Names of the cells placed under cell, once a placement, through every level."""
    names = Counter()
    for reference in cell.references:
        names[reference.cell.name] += 1
        names += placed(reference.cell)
    return names


def test_flattened_testpath(devices):
    # no wire loads are left: the reader refuses a capacitor line
    assert Counter(model for model, _, _ in devices.values()) == {
        "rppd": 89, "sg13_lv_nmos": 18, "sg13_lv_pmos": 18, "sg13g2_inv_1": 9}
    model, nets, size = devices["xabove.xpair_p"]
    assert nets == ["xabove.D1", "OUT", "xabove.TAIL", "xabove.TAIL"]
    assert size == {"w": pytest.approx(8e-6), "l": pytest.approx(1e-6), "ng": 2}
    assert devices["xbelow.xpair_n"][1][1] == "OUT"


def test_ladder_units_identical_with_taps_in_place(devices):
    order = testpath.chain(devices)
    sizes = {(devices[n][2]["w"], devices[n][2]["l"]) for n in order}
    assert len(order) == 89 and len(sizes) == 1
    (w, l), = sizes
    # 5 kOhm a unit on the tt fit of the ladder's comment
    assert 508 * l * 1e6 + 136 == pytest.approx(5000, rel=1e-3)
    net, ends = "VSS", {}
    for k, name in enumerate(order, start=1):
        net = [m for m in devices[name][1][:2] if m != net][0]
        ends[net] = k
    assert {tap: ends[tap] for tap in ["T1", "T2", "T3", "T4", "T5", "T6", "xladder.TOP"]} == {
        "T1": 16, "T2": 20, "T3": 24, "T4": 31, "T5": 35, "T6": 39, "xladder.TOP": 89}


def test_every_device_drawn(drawing, devices):
    names = placed(drawing.top)
    drawn = kit.count(testpath.NMOS_BAND + testpath.PMOS_BAND)
    fingers = sum(size["ng"] for model, _, size in devices.values() if "lv_" in model) + drawn["dummy"]
    assert sum(n for name, n in names.items() if name.startswith(("nmos_", "pmos_"))) == fingers
    assert names["sg13g2_inv_1"] == 9
    # one rppd cell, the units and a dummy at each end
    strips = {name: n for name, n in names.items() if name.startswith("rppd_")}
    assert list(strips.values()) == [89 + 2]


def test_ports_and_probed_nets_labelled_on_metal(drawing):
    labels = {label.text: label for label in drawing.top.labels}
    assert set(labels) == set(testpath.PORTS + testpath.PROBED)
    for text, label in labels.items():
        layer = next(name for name, number in kit.TEXT.items() if number == (label.layer, label.texttype))
        metal = drawing.top.get_polygons(layer=kit.LAYERS[layer][0], datatype=kit.LAYERS[layer][1], depth=0)
        assert gdstk.inside([label.origin], metal) == (True,), text


def test_pair_in_common_centroid(drawing):
    for comparator in ("xabove", "xbelow"):
        entries = testpath.pair(comparator)
        names = [e[0].rpartition(".")[2] for e in entries]
        assert names == ["dummy", "xpair_p", "xpair_n", "xpair_n", "xpair_p", "dummy"]
        assert [e[1] for e in entries] == [not e[1] for e in reversed(entries)]
    # the fingers of each well, 4u by 1u, evenly about its middle
    band = next(r.cell for r in drawing.top.references if r.cell.name.endswith("_nmos"))
    xs = sorted(r.origin[0] for r in band.references if r.cell.name == "pmos_1u_1_4u")
    assert len(xs) == 12
    for well in (xs[:6], xs[6:]):
        assert [a + b for a, b in zip(well, reversed(well))] == pytest.approx([well[0] + well[-1]] * 6)


def test_taps_take_the_lowest_rows():
    reach = [("A", 0.0), ("T1", 0.0), ("T1", 5.0), ("T2", 10.0), ("xladder.TOP", 1.0), ("B", 3.0)]
    tracks, rows = testpath.channel(reach, 10.0, ["T1", "T2", "xladder.TOP"], 20.0)
    assert rows == 3
    # taps apart share the lowest row, the ladder's top above them, A and B apart share the next
    assert {net: y for net, (y, _, _) in tracks.items()} == pytest.approx(
        {"T1": 10.0, "T2": 10.0, "xladder.TOP": 10.6, "A": 11.2, "B": 11.2})


def test_ports_run_to_their_edge():
    reach = [("VIN", 5.0), ("A", 1.0), ("LEVEL", 12.0), ("B", 14.0), ("xladder.TOP", 3.0)]
    tracks, rows = testpath.channel(reach, 10.0, ["xladder.TOP"], 20.0)
    assert tracks["VIN"][1:] == pytest.approx((0.0, 5.8))
    assert tracks["LEVEL"][1:] == pytest.approx((11.8, 20.0))
    # A lies under VIN's way out, and B under LEVEL's, so neither shares their rows
    assert rows == 3
    assert tracks["A"][0] != tracks["VIN"][0] and tracks["B"][0] != tracks["LEVEL"][0]


def test_undrawn_device_fails(devices):
    changed = dict(devices)
    changed["xspare"] = changed.pop("xs_in")
    with pytest.raises(AssertionError, match="xspare: 1 fingers, 0 drawn"):
        testpath.draw(changed)
