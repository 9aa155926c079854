import re
from pathlib import Path

import gdstk
import pytest

from layout import macro

ROOT = Path(__file__).resolve().parent.parent
LEF = ROOT / "build/layout/scumble_macro.lef"
GDS = ROOT / "build/layout/scumble_macro.gds"


def subckt_ports(path, name):
    text = Path(path).read_text()
    found = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", text)
    assert found, f"{path} defines no {name}"
    return found.group(1).split()


def lef_pins(text):
    """PIN names of the one MACRO in a LEF, in order; each PIN must have its END."""
    pins = re.findall(r"(?m)^\s*PIN\s+(\S+)\s*$", text)
    ends = re.findall(r"(?m)^\s*END\s+(\S+)\s*$", text)
    missing = [p for p in pins if p not in ends]
    if missing:
        raise ValueError(f"PIN without END: {missing}")
    return pins


def test_ports_are_the_subcircuits():
    assert macro.PORTS == subckt_ports(ROOT / "spice/macro.spice", "scumble_macro")
    assert len(macro.PORTS) == 17


def test_lef_pins_are_the_ports():
    # the LEF is built by make layout, before the tests
    pins = lef_pins(LEF.read_text())
    assert sorted(pins) == sorted(macro.PORTS)
    assert len(pins) == len(set(pins))


def test_lef_pins_reader():
    text = "MACRO m\n  PIN A\n  END A\n  PIN B\n  END B\nEND m\n"
    assert lef_pins(text) == ["A", "B"]
    with pytest.raises(ValueError):
        lef_pins("MACRO m\n  PIN A\nEND m\n")
    assert lef_pins("MACRO m\nEND m\n") == []


def test_gds_labels_every_port_on_pin_purpose():
    library = gdstk.read_gds(str(GDS))
    top, = [c for c in library.top_level() if c.name == macro.TOP]
    pins = {(label.layer, label.texttype) for label in top.labels}
    assert pins <= set(macro.PIN.values())
    assert sorted(label.text for label in top.labels) == sorted(macro.PORTS)


def test_every_port_on_the_edge():
    library = gdstk.read_gds(str(GDS))
    top, = [c for c in library.top_level() if c.name == macro.TOP]
    (x0, y0), (x1, y1) = top.bounding_box()
    for label in top.labels:
        x, y = label.origin
        assert min(x - x0, x1 - x, y - y0, y1 - y) < 1.0, label.text


def test_analog_pins_left_and_hub_pins_right():
    library = gdstk.read_gds(str(GDS))
    top, = [c for c in library.top_level() if c.name == macro.TOP]
    (x0, _), (x1, _) = top.bounding_box()
    where = {label.text: label.origin[0] for label in top.labels}
    for net in ("VIN", "INN", "OUT"):
        assert where[net] - x0 < 1.0, net
    for net in ("CLK", "TEST_EN", "DONE", "PASS", "HEAVY", "TRIM0", "TRIM4", "VDDD", "VSSD"):
        assert x1 - where[net] < 1.0, net

