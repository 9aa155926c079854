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



# A at 0.42 0.42 and B at 4.32 0.48 once the ORIGIN is added; subtracted, it puts both off their tracks
SMALL = """VERSION 5.7 ;
MACRO m
  CLASS BLOCK ;
  ORIGIN 0.150 0.100 ;
  SIZE 4.800 BY 7.560 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal4 ;
        RECT -0.150 0.170 0.690 0.470 ;
    END
  END A
  PIN B
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal3 ;
        RECT 3.690 0.230 4.650 0.530 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    PORT
      LAYER TopMetal2 ;
        RECT 0.350 -0.100 4.350 0.900 ;
    END
  END VDD
  OBS
      LAYER Metal4 ;
        RECT 1.000 1.000 2.000 2.000 ;
  END
END m
END LIBRARY
"""
SIDES = {"VIN": ("left", "Metal2"), "INN": ("left", "Metal4"), "OUT": ("left", "Metal4"),
         "CLK": ("right", "Metal3"), "TEST_EN": ("right", "Metal3"), "DONE": ("right", "Metal3"),
         "PASS": ("right", "Metal3"), "HEAVY": ("right", "Metal4"),
         **{f"TRIM{k}": ("right", "Metal4") for k in range(5)}}


def test_lef_reader_known_answer():
    lef = macro.read_lef(SMALL)
    assert lef["origin"] == (0.15, 0.1)
    assert lef["size"] == (4.8, 7.56)
    assert lef["pins"] == {"A": [("Metal4", (-0.15, 0.17, 0.69, 0.47))], "B": [("Metal3", (3.69, 0.23, 4.65, 0.53))],
                           "VDD": [("TopMetal2", (0.35, -0.1, 4.35, 0.9))]}
    # VDD, off the TopMetal2 tracks, is a supply
    assert macro.off_track(lef) == []
    assert macro.off_site(lef) == []


def test_origin_added():
    lef = macro.read_lef(SMALL)
    assert macro.off_track(dict(lef, origin=(-0.15, -0.1))) == [("A", "Metal4", 0.12, 0.22), ("B", "Metal3", 4.02, 0.28)]
    assert macro.off_track(macro.read_lef(SMALL.replace("  ORIGIN 0.150 0.100 ;\n", ""))) == [
        ("A", "Metal4", 0.27, 0.32), ("B", "Metal3", 4.17, 0.38)]


def test_half_a_pitch_off():
    moved = SMALL.replace("RECT -0.150 0.170 0.690 0.470", "RECT 0.060 0.170 0.900 0.470")
    assert macro.off_track(macro.read_lef(moved)) == [("A", "Metal4", 0.63, 0.42)]
    moved = SMALL.replace("RECT 3.690 0.230 4.650 0.530", "RECT 3.690 0.470 4.650 0.770")
    assert macro.off_track(macro.read_lef(moved)) == [("B", "Metal3", 4.32, 0.72)]
    # a pin that is not a supply, on a layer without tracks
    renamed = SMALL.replace("PIN VDD", "PIN VDDX").replace("END VDD", "END VDDX")
    assert macro.off_track(macro.read_lef(renamed)) == [("VDDX", "TopMetal2", 2.5, 0.5)]


def test_size_off_the_site():
    assert macro.off_site(macro.read_lef(SMALL.replace("SIZE 4.800 BY 7.560", "SIZE 4.560 BY 7.560"))) == [
        ("width", 4.56)]
    assert macro.off_site(macro.read_lef(SMALL.replace("SIZE 4.800 BY 7.560", "SIZE 4.800 BY 5.670"))) == [
        ("height", 5.67)]


@pytest.mark.parametrize("old, new, message", [
    ("  SIZE 4.800 BY 7.560 ;\n", "", "no SIZE"),
    ("SIZE 4.800 BY 7.560", "SIZE 4.800 7.560", "unreadable"),
    ("      LAYER Metal3 ;\n", "", "RECT before any LAYER"),
    ("RECT 3.690 0.230 4.650 0.530", "RECT 3.690 0.230 4.65O 0.530", "unreadable"),
    ("RECT 3.690 0.230 4.650 0.530", "RECT 3.690 0.230 4.650", "unreadable"),
    ("RECT 3.690 0.230 4.650 0.530", "POLYGON 3.690 0.230 4.650 0.530 3.690 0.530", "POLYGON"),
    ("        RECT 3.690 0.230 4.650 0.530 ;\n", "", "no shape"),
    ("  END B\n", "", "no END"),
    ("MACRO m\n", "", "0 MACROs"),
])
def test_lef_reader_refuses_garbled(old, new, message):
    assert old in SMALL
    with pytest.raises(ValueError, match=message):
        macro.read_lef(SMALL.replace(old, new))


def test_lef_pins_on_tracks_and_size_on_site():
    # the LEF is built by make layout, before the tests
    lef = macro.read_lef(LEF.read_text())
    assert lef["origin"] == (0.0, 0.0)
    assert macro.off_site(lef) == []
    assert macro.off_track(lef) == []
    width = lef["size"][0]
    for name, (side, layer) in SIDES.items():
        # one short stub at its edge
        (on, (x0, y0, x1, y1)), = lef["pins"][name]
        assert on == layer, name
        assert (x0 == 0.0) if side == "left" else (x1 == width), name
        assert x1 - x0 < 2.0, name
    assert sorted(SIDES) == sorted(set(macro.PORTS) - set(macro.SUPPLIES))
