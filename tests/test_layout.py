from pathlib import Path

import pytest

from layout import core

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


@pytest.fixture
def devices(monkeypatch):
    monkeypatch.chdir(ROOT)
    return core.flatten(core.read_schematic(core.SCHEMATIC), core.TOP)


def test_values():
    assert core.spice_value("55.6u") == pytest.approx(55.6e-6)
    assert core.spice_value("0.5u") == pytest.approx(0.5e-6)
    assert core.spice_value("2.9p") == pytest.approx(2.9e-12)
    assert core.spice_value("4") == 4.0


def test_flattened_core(devices):
    assert len(devices) == 28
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


def test_unparsed_line_fails():
    with pytest.raises(ValueError, match="unparsed line"):
        core.read_schematic([CASES / "layout_garbled.spice"])


def test_unplaced_device_fails(devices):
    devices["xspare"] = devices.pop("xmaster")
    with pytest.raises(AssertionError, match="placed once"):
        core.draw(devices)
