import math
import os

import gdstk

from layout import kit

TOP = "scumble_macro"
PNG = "doc/macro.png"
BLOCKS = {name: os.path.join(kit.BUILD, name + ".gds") for name in ("scumble_core", "scumble_bias", "scumble_testpath")}
# the flow's routed sequencer, made before the layout (make build/flow/sequencer.cdl)
SEQUENCER = "build/flow/results/ihp-sg13g2/sequencer/base/6_final.gds"
PORTS = "VIN INN OUT HEAVY TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CLK TEST_EN DONE PASS VDD VSS VDDD VSSD".split()
# pin purpose, which the kit's Magic reads as a port and its LEF writer as a PIN
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2), "Metal5": (67, 2),
       "TopMetal1": (126, 2), "TopMetal2": (134, 2)}
LAYERS = dict(kit.LAYERS, DigiBnd=(16, 0), prBoundary=(189, 4))
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# floorplan, in um
LEFT = 16.6         # analog channel and supply straps left of the core
GAP = 12.0          # channel between the core and the sequencer
UNDER = 5.0         # control lines under the sequencer
ABOVE = 6.3         # channel between the core and the top row
BETWEEN = 7.0       # channel between the test path and the bias
WIRE = 0.3
PITCH = 0.6
STRAP = 4.0         # supply straps on TopMetal2
STRAP_GAP = 2.5     # TM2.b is 2.0
RIGHT = 2.0         # right of the sequencer, for the hub pins' bridges
# The hub's placement site and routing tracks (the platform's make_tracks.tcl, all from offset zero), which
# the outline and each pin's centre keep to. The sequencer's own flow/make_tracks.tcl differs.
SITE = (0.48, 3.78)
TRACKS = {"Metal2": 0.42, "Metal3": 0.48, "Metal4": 0.42}
STUB = 0.84         # shortest pin stub
SUPPLIES = ("VDD", "VSS", "VDDD", "VSSD")

# verticals in the left channel, right to left from the core
LEFT_TRACKS = ["INP", "INN", "OUT", "IBCORE", "HEAVY"]
# verticals between the test path and the bias
MIDDLE_TRACKS = ["IBTEST", "IBCORE", "READY", "TEST", "LEVEL", "BELOW", "WINDOW", "ABOVE"]
# the sequencer's inner nets, and the core's control lines to the far side, in the channel beside the core
SIDE_DIGITAL = ["TEST", "READY", "LEVEL", "BELOW", "WINDOW", "ABOVE"]
SIDE_CONTROL = ["TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "HEAVY"]
# each test path port's way out: the amplifier's nets left, the sequencer's right
TESTPATH_EXITS = {"VIN": "left", "OUT": "left", "INP": "left", "INN": "left", "TEST": "right", "LEVEL": "right",
                  "WINDOW": "right", "ABOVE": "right", "BELOW": "right", "IB": "right"}
# HEAVY leaves to the left and goes round above the core, because the way right runs under the bottom
# plate of Cp, which is n1
CORE_EXITS = {"INP": "left", "INN": "left", "OUT": "left", "IB": "left", "VDD": "left", "VSS": "left",
              "HEAVY": "left", "TRIM0": "right", "TRIM1": "right", "TRIM2": "right", "TRIM3": "right",
              "TRIM4": "right"}
# the macro's nets of the blocks' ports
CORE_NETS = {"IB": "IBCORE"}
TESTPATH_NETS = {"IB": "IBTEST"}
SEQUENCER_NETS = {"ready": "READY", "test": "TEST", "level": "LEVEL", "window": "WINDOW", "above": "ABOVE",
                  "below": "BELOW", "clk": "CLK", "test_en": "TEST_EN", "done": "DONE", "pass": "PASS"}


class Macro(kit.Drawing):
    """The macro's top cell, its straps drawn on the layers above the blocks' own."""

    def rect(self, layer, x0, y0, x1, y1):
        grid = lambda v: round(v / kit.GRID) * kit.GRID
        self.top.add(gdstk.rectangle((grid(min(x0, x1)), grid(min(y0, y1))), (grid(max(x0, x1)), grid(max(y0, y1))),
                                     *LAYERS[layer]))

    def hline(self, layer, x0, x1, y, width=WIRE):
        self.rect(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)

    def vline(self, layer, x, y0, y1, width=WIRE):
        self.rect(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)

    def stack(self, x, y, low, high):
        """Vias from metal low up to metal high at (x, y), with a pad on each metal between and at both ends."""
        for k in range(METALS.index(low), METALS.index(high)):
            cut, lower, upper = CUTS[k], METALS[k], METALS[k + 1]
            self.box(cut, x, y, {"TopVia1": 0.42, "TopVia2": 0.9}.get(cut, kit.VIA))
            for metal in (lower, upper):
                self.box(metal, x, y, pad(metal, cut))

    def pin(self, net, layer, x0, y0, x1, y1):
        """A port: its metal, the same shape on pin purpose and the label on pin purpose."""
        self.rect(layer, x0, y0, x1, y1)
        grid = lambda v: round(v / kit.GRID) * kit.GRID
        self.top.add(gdstk.rectangle((grid(x0), grid(y0)), (grid(x1), grid(y1)), *PIN[layer]))
        self.top.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=PIN[layer][0], texttype=PIN[layer][1]))

    def stub(self, net, layer, side, right, y, bridge):
        """A pin's stub on layer at the left edge or at right, centred on the layer's tracks, on the one nearest y,
        with a via near its inner end to bridge, the metal next above or below; gives the via's place.

        Magic's LEF writer gives a pin all the metal joined to it on its layer, so the net reaches the stub on
        bridge alone."""
        pitch = TRACKS[layer]
        y = round(y / pitch) * pitch
        if side == "left":
            centre = math.ceil(STUB / 2 / pitch - 1e-9) * pitch
            x0, x1 = 0.0, 2 * centre
            xv = x1 - 0.2
        else:
            centre = math.floor((right - STUB / 2) / pitch + 1e-9) * pitch
            x0, x1 = 2 * centre - right, right
            xv = x0 + 0.2
        self.pin(net, layer, x0, y - WIRE / 2, x1, y + WIRE / 2)
        cut = CUTS[min(METALS.index(layer), METALS.index(bridge))]
        self.box(cut, xv, y, kit.VIA)
        self.box(bridge, xv, y, pad(bridge, cut))
        return xv, y

    def edge_pin(self, net, layer, side, right, x, y, bridge):
        """A pin's stub at the edge, joined on bridge from the net's own metal on layer, which ends at (x, y)."""
        xv, yv = self.stub(net, layer, side, right, y, bridge)
        self.stack(x, y, *sorted((layer, bridge), key=METALS.index))
        self.vline(bridge, x, y, yv)
        self.hline(bridge, x, xv, yv)


def pad(metal, cut):
    """A via's landing pad on one metal, its enclosure rounded up."""
    if cut == "TopVia2":
        return 1.9          # TV2.c and TV2.d, 0.5 about 0.9
    if cut == "TopVia1":
        return 0.62 if metal == "Metal5" else 1.64     # TV1.c; TM1.a
    return 0.4


def read_block(path, name):
    library = gdstk.read_gds(path)
    found = [c for c in library.cells if c.name == name]
    if not found:
        raise RuntimeError(f"{path} holds no cell {name}")
    return found[0]


def ports(cell, layers):
    """A block's port labels as {name: (x, y, layer)}, in the block's own um."""
    found = {}
    for label in cell.labels:
        layer = next((m for m in layers if (label.layer, label.texttype) in layers[m]), None)
        if layer:
            found[label.text] = (label.origin[0], label.origin[1], layer)
    return found


def ring(sequencer, net):
    """The box of the sequencer's TopMetal2 ring shape that carries the label of net."""
    (x, y), = [label.origin for label in sequencer.labels if label.text == net and label.layer == 134]
    held = [p for p in sequencer.polygons if (p.layer, p.datatype) == LAYERS["TopMetal2"] and p.contain((x, y))]
    if len(held) != 1:
        raise RuntimeError(f"the sequencer's {net} label lies on {len(held)} TopMetal2 shapes")
    return held[0].bounding_box()


def draw():
    d = Macro(TOP)
    core, bias, testpath = (read_block(BLOCKS[name], name) for name in BLOCKS)
    sequencer = read_block(SEQUENCER, "sequencer")

    def corner(cell):
        (x0, y0), (x1, y1) = cell.bounding_box()
        return x0, y0, x1 - x0, y1 - y0

    # placement: the core at the left, the sequencer beside it, the test path and the bias above the core
    cx, cy, cw, ch = corner(core)
    core_at = (LEFT - cx, -cy)
    core_right = LEFT + cw
    sx, sy, sw, sh = corner(sequencer)
    seq_at = (core_right + GAP - sx, UNDER - sy)
    seq_left, seq_right = core_right + GAP, core_right + GAP + sw
    right = math.ceil((seq_right + RIGHT) / SITE[0] - 1e-9) * SITE[0]
    row = max(ch, UNDER + sh) + ABOVE
    tx, ty, tw, th = corner(testpath)
    path_at = (LEFT - tx, row - ty)
    path_right = LEFT + tw
    bx, by, bw, bh = corner(bias)
    bias_at = (path_right + BETWEEN - bx, row - by)
    bias_right = path_right + BETWEEN + bw
    for cell, at in ((core, core_at), (sequencer, seq_at), (testpath, path_at), (bias, bias_at)):
        d.place(cell, *at)
    # The sequencer's substrate apart from the amplifier's, so that VSSD and VSS stay two nets; without it
    # the substrate joins the two grounds, and the logic's ground bounce reaches the core through its taps.
    d.rect("DigiBnd", seq_left, UNDER, seq_right, UNDER + sh)

    text = {m: [kit.TEXT[m]] for m in kit.TEXT}
    core_ports = {CORE_NETS.get(n, n): (x + core_at[0], y + core_at[1]) for n, (x, y, _) in ports(core, text).items()}
    bias_ports = {n: (x + bias_at[0], y + bias_at[1]) for n, (x, y, _) in ports(bias, text).items()}
    path_ports = {n: (x, y) for n, (x, y, _) in ports(testpath, text).items()}
    seq_text = {"Metal3": [(30, 25)]}
    seq_ports = {SEQUENCER_NETS[n]: (x + seq_at[0], y + seq_at[1]) for n, (x, y, _) in ports(sequencer, seq_text).items()
                 if n in SEQUENCER_NETS}

    # channel tracks
    left_x = {net: LEFT - 1.8 - PITCH * k for k, net in enumerate(LEFT_TRACKS)}
    middle_x = {net: path_right + 0.8 + PITCH * k for k, net in enumerate(MIDDLE_TRACKS)}
    side_x = {net: core_right + 0.8 + PITCH * k for k, net in enumerate(SIDE_CONTROL + SIDE_DIGITAL)}
    above_y = {net: max(ch, UNDER + sh) + 0.6 + PITCH * k for k, net in enumerate(["IBCORE", "HEAVY"] + SIDE_DIGITAL)}
    # two Metal4 tracks apart: 0.3 um stubs on neighbouring tracks would stand 0.12 um apart (M4.b is 0.21)
    under_y = {net: TRACKS["Metal4"] * (1 + 2 * k) for k, net in enumerate(SIDE_CONTROL)}
    vdd_x, vss_x = 0.5 + STRAP / 2, 0.5 + STRAP + STRAP_GAP + STRAP / 2
    assert vss_x + STRAP / 2 + 0.5 < min(left_x.values()) - 0.5, "the supply straps leave room for the verticals"

    # core: each port's Metal4 track out to the channel on its side
    ends = {}
    for net, side in CORE_EXITS.items():
        name = CORE_NETS.get(net, net)
        x, y = core_ports[name]
        if side == "left":
            end = {"VDD": vdd_x, "VSS": vss_x}.get(name, left_x.get(name))
        else:
            end = side_x[name]
        d.hline("Metal4", x, end, y)
        ends[name] = (end, y)
    for name in ("INP", "INN", "OUT", "IBCORE", "HEAVY"):
        d.stack(*ends[name], "Metal4", "Metal5")
    # HEAVY up the left channel and right above the core to its vertical beside the core
    x, y = ends["HEAVY"]
    d.vline("Metal5", x, y, above_y["HEAVY"])
    d.stack(x, above_y["HEAVY"], "Metal4", "Metal5")
    d.hline("Metal4", x, side_x["HEAVY"], above_y["HEAVY"])
    ends["HEAVY"] = (side_x["HEAVY"], above_y["HEAVY"])
    for name in SIDE_CONTROL:
        x, y = ends[name]
        d.stack(x, y, "Metal4", "Metal5")
        d.vline("Metal5", x, y, under_y[name])
        d.stack(x, under_y[name], "Metal3", "Metal5")
        xv, yv = d.stub(name, "Metal4", "right", right, under_y[name], "Metal3")
        d.hline("Metal3", x, xv, yv)
    for name in ("INN", "OUT"):
        d.edge_pin(name, "Metal4", "left", right, *ends[name], "Metal3")

    # test path: each port's Metal2 track out from the block's edge to its channel
    path_ends = {}
    for port, side in TESTPATH_EXITS.items():
        net = TESTPATH_NETS.get(port, port)
        x, y = path_ports[port][0] + path_at[0], path_ports[port][1] + path_at[1]
        # VIN up to Metal3 2 um in from the edge, for its pin's bridge
        end = 2.0 if net == "VIN" else (left_x if side == "left" else middle_x)[net]
        d.hline("Metal2", x, end, y)
        if net != "VIN":
            d.stack(end, y, "Metal2", "Metal5")
        path_ends[net] = (end, y)
    d.edge_pin("VIN", "Metal2", "left", right, *path_ends["VIN"], "Metal3")
    for net in ("INP", "INN", "OUT"):
        x, y = path_ends[net]
        d.vline("Metal5", x, ends[net][1], y)

    # bias: each port's Metal2 track out to its vertical between the test path and the bias
    bias_ends = {}
    for net in ("IBCORE", "IBTEST", "TEST", "READY"):
        x, y = bias_ports[net]
        d.hline("Metal2", x, middle_x[net], y)
        d.stack(middle_x[net], y, "Metal2", "Metal5")
        bias_ends[net] = y

    # verticals between the test path and the bias, and the channel above the core
    for net in MIDDLE_TRACKS:
        ys = [y for n, (_, y) in path_ends.items() if n == net] + ([bias_ends[net]] if net in bias_ends else [])
        if net in above_y:
            ys.append(above_y[net])
            d.stack(middle_x[net], above_y[net], "Metal4", "Metal5")
        d.vline("Metal5", middle_x[net], min(ys), max(ys))
    # the core's bias current: left above the core, down the left channel
    y = above_y["IBCORE"]
    d.hline("Metal4", middle_x["IBCORE"], left_x["IBCORE"], y)
    d.stack(left_x["IBCORE"], y, "Metal4", "Metal5")
    d.vline("Metal5", left_x["IBCORE"], ends["IBCORE"][1], y)
    # the sequencer's inner nets: right above the core, down beside it, into its pins on Metal3
    for net in SIDE_DIGITAL:
        y, x = above_y[net], side_x[net]
        d.hline("Metal4", middle_x[net], x, y)
        d.stack(x, y, "Metal4", "Metal5")
        xp, yp = seq_ports[net]
        d.vline("Metal5", x, y, yp)
        d.stack(x, yp, "Metal4", "Metal5")
        d.hline("Metal4", x, seq_left - 0.8, yp)
        d.stack(seq_left - 0.8, yp, "Metal3", "Metal4")
        d.hline("Metal3", seq_left - 0.8, xp, yp, width=0.2)
    # the hub's nets from the sequencer's own pins out to the far edge
    for net in ("CLK", "TEST_EN", "DONE", "PASS"):
        xp, yp = seq_ports[net]
        d.hline("Metal3", xp, seq_right + 0.4, yp, width=0.2)
        d.edge_pin(net, "Metal3", "right", right, seq_right + 0.4, yp, "Metal4")

    # supplies
    top = row + max(th, bh) + 1.0
    vss_top = top + STRAP / 2
    vdd_top = vss_top + STRAP + STRAP_GAP
    right_vss = bias_right + 4.0
    right_vdd = right_vss + STRAP + STRAP_GAP
    # VDD outside VSS, so that the two never cross on TopMetal2
    d.rect("TopMetal2", vdd_x - STRAP / 2, 0.0, vdd_x + STRAP / 2, vdd_top + STRAP / 2)
    d.rect("TopMetal2", vdd_x - STRAP / 2, vdd_top - STRAP / 2, right_vdd + STRAP / 2, vdd_top + STRAP / 2)
    d.rect("TopMetal2", right_vdd - STRAP / 2, vdd_top, right_vdd + STRAP / 2, row - 1.0)
    d.rect("TopMetal2", vss_x - STRAP / 2, 0.0, vss_x + STRAP / 2, vss_top + STRAP / 2)
    d.rect("TopMetal2", vss_x - STRAP / 2, vss_top - STRAP / 2, right_vss + STRAP / 2, vss_top + STRAP / 2)
    d.rect("TopMetal2", right_vss - STRAP / 2, vss_top, right_vss + STRAP / 2, row - 1.0)
    d.pin("VDD", "TopMetal2", vdd_x - STRAP / 2, 0.0, vdd_x + STRAP / 2, 1.0)
    d.pin("VSS", "TopMetal2", vss_x - STRAP / 2, 0.0, vss_x + STRAP / 2, 1.0)
    # the core's supplies from their Metal4 tracks
    d.stack(vdd_x, ends["VDD"][1], "Metal4", "TopMetal2")
    d.stack(vss_x, ends["VSS"][1], "Metal4", "TopMetal2")
    # the bias's rails out past its far end
    for net, x in (("VSS", right_vss), ("VDD", right_vdd)):
        xr, yr = bias_ports[net]
        d.hline("Metal1", xr, x, yr, width=0.9)
        d.stack(x, yr, "Metal1", "TopMetal2")
    # the test path's rails out to the left, along their own centre lines
    for net, x, width in (("VSS", vss_x, 0.9), ("VDD", vdd_x, 0.4)):
        xr, yr = path_ports[net][0] + path_at[0], path_ports[net][1] + path_at[1]
        d.hline("Metal1", xr, x, yr, width=width)
        d.stack(x, yr, "Metal1", "TopMetal2")
    # the sequencer's rails, the hub's VDDD and VSSD, out to the far edge on its ring
    for net, name in (("VDDD", "VDD"), ("VSSD", "VSS")):
        (x0, y0), (x1, y1) = ring(sequencer, name)
        y0, y1 = y0 + seq_at[1], y1 + seq_at[1]
        d.rect("TopMetal2", x1 + seq_at[0] - 1.0, y0, right, y1)
        d.pin(net, "TopMetal2", right - 1.0, y0, right, y1)

    # the outline on the site, which Magic's lef write takes as SIZE, with the origin at the bottom left
    top_edge = math.ceil((vdd_top + STRAP / 2) / SITE[1] - 1e-9) * SITE[1]
    (x0, y0), (x1, y1) = d.top.bounding_box()
    assert min(x0, y0) > -1e-6 and x1 < right + 1e-6 and y1 < top_edge + 1e-6, "the drawing within its outline"
    d.rect("prBoundary", 0.0, 0.0, right, top_edge)
    return d, [core, bias, testpath, sequencer]


def read_lef(text):
    """The one MACRO of a LEF as {"origin": (x, y), "size": (w, h), "pins": {name: [(layer, (x0, y0, x1, y1))]}},
    in the LEF's own um; the ORIGIN is 0 0 where none is given, as in LEF. Raises ValueError on what it cannot
    read: no SIZE, a RECT before any LAYER or not of four numbers, a POLYGON, a PIN without a shape or an END."""
    macros, origin, size, pins = [], (0.0, 0.0), None, {}
    pin, layer, obs = None, None, False

    def numbers(words, count, n, line):
        try:
            values = [float(w) for w in words]
        except ValueError:
            values = []
        if len(values) != count:
            raise ValueError(f"line {n}: unreadable {line.strip()!r}")
        return values

    for n, line in enumerate(text.splitlines(), start=1):
        words = line.replace(";", " ; ").split()
        if not words:
            continue
        key, rest = words[0], [w for w in words[1:] if w != ";"]
        if key == "MACRO":
            macros.append(rest[0] if rest else "")
        elif key == "ORIGIN" and pin is None:
            origin = tuple(numbers(rest, 2, n, line))
        elif key == "SIZE" and pin is None:
            if len(rest) != 3 or rest[1] != "BY":
                raise ValueError(f"line {n}: unreadable {line.strip()!r}")
            size = tuple(numbers(rest[::2], 2, n, line))
        elif key == "PIN":
            if pin is not None:
                raise ValueError(f"line {n}: PIN {pin} has no END")
            if len(rest) != 1:
                raise ValueError(f"line {n}: unreadable {line.strip()!r}")
            pin, layer = rest[0], None
            pins[pin] = []
        elif key == "OBS":
            obs = True
        elif key == "LAYER" and pin is not None:
            layer = rest[0] if rest else None
        elif key == "RECT" and pin is not None:
            if layer is None:
                raise ValueError(f"line {n}: PIN {pin} has a RECT before any LAYER")
            x0, y0, x1, y1 = numbers(rest, 4, n, line)
            pins[pin].append((layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))
        elif key == "POLYGON" and pin is not None:
            raise ValueError(f"line {n}: PIN {pin} has a POLYGON, which is not read")
        elif key == "END" and pin is not None and rest == [pin]:
            if not pins[pin]:
                raise ValueError(f"line {n}: PIN {pin} has no shape")
            pin = None
        elif key == "END" and obs and not rest:
            obs = False
    if pin is not None:
        raise ValueError(f"PIN {pin} has no END")
    if len(macros) != 1:
        raise ValueError(f"{len(macros)} MACROs, where one is read")
    if size is None:
        raise ValueError(f"MACRO {macros[0]} has no SIZE")
    return {"origin": origin, "size": size, "pins": pins}


def on_grid(value, pitch):
    """Whether value in um is a whole multiple of pitch, in half nm, since a centre may fall on one."""
    return round(value * 2000) % round(pitch * 2000) == 0


def off_track(lef, tracks=TRACKS, supplies=SUPPLIES):
    """The shapes of the pins other than the supplies whose centre, placed (the LEF's place plus its ORIGIN), is
    off its layer's tracks in x or in y, as [(pin, layer, x, y)]; a pin on a layer without tracks is off."""
    ox, oy = lef["origin"]
    off = []
    for name, shapes in lef["pins"].items():
        if name in supplies:
            continue
        for layer, (x0, y0, x1, y1) in shapes:
            x, y = (x0 + x1) / 2 + ox, (y0 + y1) / 2 + oy
            if layer not in tracks or not (on_grid(x, tracks[layer]) and on_grid(y, tracks[layer])):
                off.append((name, layer, round(x, 4), round(y, 4)))
    return off


def off_site(lef, site=SITE):
    """The SIZE's sides that are no whole multiple of the site's, as [(side, value)]."""
    return [(side, v) for side, v, s in zip(("width", "height"), lef["size"], site) if not on_grid(v, s)]


def write(d, blocks):
    """The top cell and each cell below it, once by name: blocks that share a kit cell or PCell share one copy."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(d.top)
    kept = {d.top.name}
    for block in blocks:
        for cell in [block] + block.dependencies(True):
            if cell.name not in kept:
                library.add(cell)
                kept.add(cell.name)
    os.makedirs(kit.BUILD, exist_ok=True)
    library.write_gds(os.path.join(kit.BUILD, TOP + ".gds"))
    (x0, y0), (x1, y1) = d.top.bounding_box()
    return x1 - x0, y1 - y0


def main():
    d, blocks = draw()
    width, height = write(d, blocks)
    kit.plot(d.top, PNG)
    print(f"{TOP}: {width:.1f} um x {height:.1f} um, {width * height:.0f} um2")


if __name__ == "__main__":
    main()
