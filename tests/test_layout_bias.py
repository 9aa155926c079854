from pathlib import Path

import pytest

from layout import bias, kit

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def devices(monkeypatch):
    monkeypatch.chdir(ROOT)
    return kit.flatten(kit.read_schematic(bias.SCHEMATIC), bias.TOP)


def test_resistor_chain_in_series_order(devices):
    order = bias.chain(devices)
    assert order == [f"xdegen_{k}" for k in range(1, 13)]
    assert devices[order[0]][1][0] == "RS"
    assert devices[order[-1]][1][1] == "VSS"


def test_resistor_chain_open_loop_fails(devices):
    broken = dict(devices)
    model, nets, size = broken["xdegen_5"]
    broken["xdegen_5"] = (model, ["R4", "RX", nets[2]], size)
    with pytest.raises(AssertionError):
        bias.chain(broken)


def test_every_finger_drawn_once(devices):
    drawn = kit.count([bias.MATCHED, bias.LOGIC, bias.PMOS, [(bias.PULL_UP, False)]])
    for name, (model, _, size) in devices.items():
        if model != "rhigh":
            assert drawn[name] == size["ng"], name
    assert set(drawn) - {"dummy"} <= set(devices)


def test_matched_row_centred_on_its_middle():
    names = [n for n, _ in bias.MATCHED]
    assert names == names[::-1]
    assert names[0] == names[-1] == "dummy"
    # each copy and the unit sit among the wide devices
    middle = len(names) // 2
    for name in ("xunit", "xout_core", "xout_test", "xsu_down"):
        places = [k for k, n in enumerate(names) if n == name]
        assert sum(places) / len(places) == pytest.approx((len(names) - 1) / 2)
    assert names[middle - 1].startswith("xwide") and names[middle].startswith("xwide")
