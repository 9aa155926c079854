"""Draws scumble_core: build/layout/scumble_core.gds and doc/core.png.

Device sizes are read from the core's subcircuits, so a resize is redrawn by running this again.
The kit's PCells are made one at a time by KLayout under $PYTHON_EXE.
"""

import json
import os
import re
import subprocess
import sys
import tempfile

import gdstk

SCHEMATIC = ["spice/core.spice", "spice/input_stage.spice", "spice/gain_n.spice",
             "spice/gain_p.spice", "spice/output_stage.spice", "spice/heavy.spice"]
TOP = "scumble_core"
BUILD = "build/layout"
PNG = "doc/core.png"
PORTS = ["INP", "INN", "OUT", "IB", "VDD", "VSS"]

# device to position
NMOS_ROW = ["xinput.xmirror_d1", "xinput.xmirror_o1", "xinput.xmirror_d2", "xinput.xmirror_o2",
            "xinput.xmirror_o3", "xinput.xmirror_d3", "xinput.xmirror_o4", "xinput.xmirror_d4",
            "xvbn_1", "xvbn_2", "xvbn_3", "xvbn_4",
            "xgain_n.xdriver", "xgain_p.xfeedforward", "xgain_p.xload", "xoutput.xpull_down"]
PMOS_ROW = ["xmaster", "xvbn_source", "xinput.xtail_a", "xinput.xtail_b", "xgain_n.xload", "xgain_p.xdriver",
            "xoutput.xpull_up"]
PAIR = ("xinput.xpair_p", "xinput.xpair_n")
CAPS = ["xcp", "xcm_a", "xcm_b"]
# channel tracks, bottom to top
TRACKS = ["VSS", "xinput.MD1", "xinput.MD2", "xinput.MO1", "xinput.MO2", "VB1", "VB2", "VBN", "N1D", "N1", "N2", "N3",
          "OUT", "IB", "xinput.TAIL", "INP", "INN", "VDD"]

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
          "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0),
          "NWell": (31, 0)}
TEXT = {"Metal4": (50, 25)}
VIA = 0.19
SLOT = 0.8          # pitch of a device's vertical drops
GAP = 2.0           # between devices in a row
TRACK = 1.0         # channel track pitch
TRACK_W = 0.5


def spice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    number = re.match(r"([-+0-9.e]+)([a-z]?)", text.lower())
    return float(number.group(1)) * scale.get(number.group(2), 1.0)


def read_schematic(files):
    subckts, name = {}, None
    for path in files:
        for line in open(path):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                subckts[name] = {"ports": words[2:], "lines": []}
            elif words[0].lower() == ".ends":
                name = None
            elif words[0].lower().startswith("x") and name:
                subckts[name]["lines"].append(words)
            else:
                raise ValueError(f"{path}: unparsed line: {line.strip()}")
    return subckts


def flatten(subckts, name, prefix="", nets=None):
    """Devices as {path: (model, nets, params)}, inner nets named PATH.NET."""
    ports = subckts[name]["ports"]
    nets = nets or dict(zip(ports, ports))
    devices = {}
    for words in subckts[name]["lines"]:
        params = dict(w.split("=") for w in words[1:] if "=" in w)
        plain = [w for w in words[1:] if "=" not in w]
        model, pins = plain[-1], plain[:-1]
        local = [nets.get(p, prefix + p) for p in pins]
        path = prefix + words[0]
        if model in subckts:
            devices.update(flatten(subckts, model, path + ".", dict(zip(subckts[model]["ports"], local))))
        else:
            devices[path] = (model, local, {k: int(v) if k == "ng" else spice_value(v) for k, v in params.items()})
    return devices


def um(value):
    return f"{round(value * 1e6, 3):g}u"


def pcell(name, params):
    """One kit PCell, made by KLayout in a process of its own, as a gdstk cell without labels."""
    key = name + "_" + "_".join(str(params[k]).replace(".", "p") for k in sorted(params))
    path = os.path.join(BUILD, "pcells", key + ".gds")
    if key in pcell.made:
        return pcell.made[key]
    os.makedirs(os.path.dirname(path), exist_ok=True)
    code = (
        "import json, os, sys\n"
        "root = os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout/python'\n"
        "sys.path[:0] = [root, root + '/pycell4klayout-api/source/python']\n"
        "import pya, sg13g2_pycell_lib\n"
        "name, params, path = json.loads(sys.argv[1])\n"
        "layout = pya.Layout()\n"
        "layout.dbu = 0.001\n"
        "layout.create_cell(name, 'SG13_dev', params).write(path)\n")
    # The kit's library writes and removes a fixed file in the temp folder, so two
    # layout runs at once (planted faults) collide; each PCell gets its own.
    with tempfile.TemporaryDirectory() as scratch:
        made = subprocess.run([os.environ["PYTHON_EXE"], "-c", code, json.dumps([name, params, path])],
                              capture_output=True, text=True, env=dict(os.environ, TMPDIR=scratch))
    if made.returncode:
        raise RuntimeError(f"PCell {key}: {made.stderr.strip()}")
    library = gdstk.read_gds(path)
    cell = library.top_level()[0].flatten()
    pcell.made[key] = gdstk.Cell(key).add(*cell.polygons)
    return pcell.made[key]


pcell.made = {}


class Drawing:
    def __init__(self):
        self.top = gdstk.Cell(TOP)
        self.cells = []
        self.drops = {net: [] for net in TRACKS}

    def rect(self, layer, x0, y0, x1, y1):
        grid = lambda v: round(v / 0.005) * 0.005
        self.top.add(gdstk.rectangle((grid(x0), grid(y0)), (grid(x1), grid(y1)), *LAYERS[layer]))

    def box(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, cell, x, y):
        if cell not in self.cells:
            self.cells.append(cell)
        self.top.add(gdstk.Reference(cell, (x, y)))

    def drop(self, net, x, bars, upward, end=None):
        """A vertical wire from bars [(layer, y)] to the channel track of net, drawn with the channel.

        Upward drops run on Metal3 from the n-channel row; downward ones on Metal5 from above.
        """
        ys = [y for _, y in bars]
        for layer, y in bars:
            if layer == "Metal1":
                self.box("Via1", x, y, VIA)
                self.rect("Metal2", x - 0.2, y - 0.24, x + 0.2, y + 0.16)
            self.box("Via2", x, y, VIA)
        if ys and not upward:
            self.rect("Metal3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
            self.rect("Metal4", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
            for y in ys:
                self.box("Via3", x, y, VIA)
                self.box("Via4", x, y, VIA)
        if end is None:
            end = min(ys) - 0.2 if upward else max(ys) + 0.2
        self.drops[net].append((x, upward, end))

    def channel(self, y0):
        """Metal4 tracks from y0 up; closes every drop on its own track."""
        spans = []
        for i, net in enumerate(TRACKS):
            y = y0 + TRACK / 2 + i * TRACK
            spans += [(x, upward, min(y, end), max(y, end)) for x, upward, end in self.drops[net]]
        for j, (x, upward, low, high) in enumerate(spans):
            for x2, upward2, low2, high2 in spans[j + 1:]:
                assert upward != upward2 or abs(x - x2) > 0.6 or high < low2 or high2 < low, f"drops cross at x {x:.2f}"
        for i, net in enumerate(TRACKS):
            if not self.drops[net]:
                continue
            y = y0 + TRACK / 2 + i * TRACK
            xs = [x for x, _, _ in self.drops[net]]
            self.rect("Metal4", min(xs) - 0.4, y - TRACK_W / 2, max(xs) + 0.4, y + TRACK_W / 2)
            if net in PORTS:
                self.top.add(gdstk.Label(net, (min(xs), y), layer=TEXT["Metal4"][0], texttype=TEXT["Metal4"][1]))
            for x, upward, end in self.drops[net]:
                if upward:
                    self.rect("Metal3", x - 0.15, end, x + 0.15, y + 0.2)
                    self.box("Via3", x, y, VIA)
                else:
                    self.rect("Metal5", x - 0.15, y - 0.2, x + 0.15, end)
                    self.box("Via4", x, y, VIA)
        return y0 + len(TRACKS) * TRACK


def mos(drawing, model, nets, w, l, ng, x, y, upward, slots, span=3):
    """A kit MOS at (x, y), its gates joined by poly below the active, its drains and sources on Metal2
    bars across it; its nets drop to the channel at the given slots, of span slots across. Gives its right
    edge."""
    cell = pcell("pmos" if "pmos" in model else "nmos", {"w": um(w), "l": um(l), "ng": ng})
    drawing.place(cell, x, y)
    strips = sorted({round(p.bounding_box()[0][0], 3) for p in cell.polygons if (p.layer, p.datatype) == LAYERS["Metal1"]})
    gates = sorted({(round(p.bounding_box()[0][0], 3), round(p.bounding_box()[1][0], 3))
                    for p in cell.polygons if (p.layer, p.datatype) == LAYERS["GatPoly"]})
    width = w / ng * 1e6
    assert width >= 0.9, "a finger holds the drain and the source bar"
    drain, gate, source = nets[:3]
    names = list(dict.fromkeys([gate, drain, source]))
    xs = [x + 0.6 + s * SLOT for s in slots[:len(names)]]
    right = max(x + strips[-1] + 0.3, x + 0.6 + (span - 1) * SLOT + 0.35)
    # gates: poly bar below the active, one contact per finger, Metal1 along it
    drawing.rect("GatPoly", x + gates[0][0], y - 0.64, right, y - 0.18)
    for g0, g1 in gates:
        drawing.box("Cont", x + (g0 + g1) / 2, y - 0.41, 0.16)
    drawing.rect("Metal1", x + gates[0][0], y - 0.56, right, y - 0.26)
    # drains low, sources high; the kit draws a source first
    bars = {gate: [("Metal1", y - 0.41)]}
    for i, strip in enumerate(strips):
        net, yb = (source, y + width - 0.15) if i % 2 == 0 else (drain, y + 0.15)
        drawing.box("Via1", x + strip + 0.08, yb, VIA)
        drawing.box("Metal1", x + strip + 0.08, yb, 0.29)
    for net, yb in ((drain, y + 0.15), (source, y + width - 0.15)):
        drawing.rect("Metal2", x, yb - 0.15, right, yb + 0.15)
        bars.setdefault(net, []).append(("Metal2", yb))
    for net, xd in zip(names, xs):
        drawing.drop(net, xd, bars[net], upward)
    return right


def tap(drawing, kind, x0, x1, y):
    """A substrate or well tie strip from x0 to x1, 1 um high; gives the height of its Metal1."""
    drawing.place(pcell(kind, {"w": um((x1 - x0) * 1e-6), "l": "1u"}), x0, y)
    return ("Metal1", y + 0.5)


def draw(devices):
    placed = NMOS_ROW + PMOS_ROW + list(PAIR) + CAPS
    assert sorted(placed) == sorted(devices), "every device is placed once"
    assert all(devices[n][1][3] == "VSS" for n in NMOS_ROW) and all(devices[n][1][3] == "VDD" for n in PMOS_ROW)
    d = Drawing()

    # n-channel row: the n1 family in equal fingers, dummies at both ends, all tied to VSS
    finger = devices[NMOS_ROW[0]][2]
    dummy = ("sg13_lv_nmos", ["VSS"] * 4, {"w": finger["w"] / finger["ng"], "l": finger["l"], "ng": 1})
    x, gaps = 0.0, []
    for name in ["dummy"] + NMOS_ROW + ["dummy"]:
        model, nets, p = dummy if name == "dummy" else devices[name]
        if x:
            gaps.append(x - GAP / 2)
        x = round(mos(d, model, nets, p["w"], p["l"], p["ng"], x, 0.0, True, [0, 1, 2]) + GAP, 2)
    row_width = x - GAP
    strip = tap(d, "ptap1", 0.0, row_width, -2.4)
    for x in gaps:
        d.drop("VSS", x, [strip], True)
    row_top = max(p["w"] / p["ng"] for _, _, p in (devices[n] for n in NMOS_ROW)) * 1e6
    channel = row_top + 2.0
    band = channel + len(TRACKS) * TRACK + 2.5

    # input pair: two rows of fingers, ABBA over BAAB, dummies at the row ends, in a well of its own
    a, b = devices[PAIR[0]], devices[PAIR[1]]
    assert a[2] == b[2] and a[2]["ng"] % 2 == 0, "the pair's halves are equal, in an even number of fingers"
    ng = a[2]["ng"]
    pair_well = a[1][3]
    fw, fl = a[2]["w"] / ng, a[2]["l"]
    rows = [("ABBA" * ng)[:ng], ("BAAB" * ng)[:ng]]
    finger_dummy = ("sg13_lv_pmos", [pair_well] * 4)
    x0, y = 1.0, band + 2.5
    for r, row in enumerate(rows):
        x = x0
        for c in "D" + row + "D":
            model, nets = {"A": a[:2], "B": b[:2], "D": finger_dummy}[c]
            slots = [0, 1, 2] if r == 0 else [3, 4, 5]
            x = round(mos(d, model, nets, fw, fl, 1, x, y, False, slots, 6) + GAP, 2)
        y += fw * 1e6 + 2.5
    pair_right = x - GAP
    # the well's ties below and above the rows, on the pair's bulk
    strips = [tap(d, "ntap1", x0 - 1.6, pair_right, band), tap(d, "ntap1", x0 - 1.6, pair_right, y - 1.0)]
    d.drop(pair_well, x0 - 0.8, strips, False)
    d.rect("NWell", x0 - 2.0, band - 0.5, pair_right + 0.5, y + 0.5)

    # p-channel row on VDD, in one well
    x0 = pair_right + 4.0
    x, gaps, y = x0, [], band + 2.5
    for name in PMOS_ROW:
        model, nets, p = devices[name]
        if x > x0:
            gaps.append(x - GAP / 2)
        x = round(mos(d, model, nets, p["w"], p["l"], p["ng"], x, y, False, [0, 1, 2]) + GAP, 2)
    pmos_right = x - GAP
    height = max(devices[n][2]["w"] / devices[n][2]["ng"] for n in PMOS_ROW) * 1e6
    strip = tap(d, "ntap1", x0, pmos_right, y + height + 1.5)
    for x in gaps:
        d.drop("VDD", x, [strip], False)
    d.rect("NWell", x0 - 0.5, band - 0.5, pmos_right + 0.5, y + height + 3.0)

    # Cp beside the n3 driver, then the two halves of Cm
    x = pmos_right + 4.0
    for name in CAPS:
        _, (plus, minus), p = devices[name]
        cw = p["w"] * 1e6
        cell = pcell("cmim", {"w": um(p["w"]), "l": um(p["l"])})
        yc = band + 4.0
        d.place(cell, x + 0.6, yc)
        # bottom plate on Metal5, straight down
        d.rect("Metal5", x + 1.0, band, x + 3.0, yc)
        d.drop(minus, x + 2.0, [], False, band + 0.5)
        # top plate out past the bottom plate to a Metal5 island
        d.rect("TopMetal1", x + cw - 2.0, yc - 3.0, x + cw + 0.6, yc + 1.0)
        d.box("TopVia1", x + cw - 0.7, yc - 2.0, 0.42)
        d.rect("Metal5", x + cw - 1.2, yc - 2.5, x + cw - 0.2, yc - 1.5)
        d.drop(plus, x + cw - 0.7, [], False, yc - 2.0)
        x += cw + 1.2 + 4.0
    d.channel(channel)
    return d


def plot(cell, path):
    """A drawing of the main layers, for the documents."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    shown = [("NWell", "#e8e0c8"), ("Activ", "#3c9a3c"), ("GatPoly", "#c83232"), ("Metal1", "#3264c8"),
             ("Metal2", "#8c50c8"), ("Metal3", "#c8a032"), ("Metal4", "#32a0a0"), ("Metal5", "#a0a0a0"),
             ("TopMetal1", "#505050")]
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(10, 10 * (y1 - y0) / (x1 - x0) + 0.4), dpi=110)
    for layer, colour in shown:
        polygons = cell.get_polygons(layer=LAYERS[layer][0], datatype=LAYERS[layer][1])
        axes.add_collection(PolyCollection([p.points for p in polygons], facecolor=colour, edgecolor="none",
                                           alpha=0.45 if layer in ("Metal5", "TopMetal1") else 0.7))
    for label in cell.labels:
        axes.annotate(label.text, label.origin, fontsize=6)
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{TOP}, {x1 - x0:.0f} x {y1 - y0:.0f} um (make layout)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def main():
    devices = flatten(read_schematic(SCHEMATIC), TOP)
    d = draw(devices)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(d.top, *d.cells)
    os.makedirs(BUILD, exist_ok=True)
    library.write_gds(os.path.join(BUILD, TOP + ".gds"))
    (x0, y0), (x1, y1) = d.top.bounding_box()
    plot(d.top, PNG)
    print(f"{TOP}: {x1 - x0:.1f} um x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    sys.exit(main())
