"""Draws scumble_testpath: build/layout/scumble_testpath.gds and doc/testpath.png.

Device sizes are read from spice/testpath.spice, spice/ladder.spice and spice/comparator.spice, so a resize is
redrawn by running this again. From the foot up the cell is the ladder's rppd array, the substrate rail, the nmos
band, a channel of Metal2 tracks, and the pmos band with the kit inverters, mirrored under the supply rail. The
nmos band rises to the tracks in Metal1. The pmos band drops to them in Metal3, and the ladder's taps rise to
them in Metal3 on the lowest tracks, so that no two verticals of one metal meet. The kit's PCells are made one at a
time by KLayout under $PYTHON_EXE.
"""

from layout import kit
from layout.kit import VIA, outline, pcell, um

SCHEMATIC = ["spice/testpath.spice", "spice/ladder.spice", "spice/comparator.spice"]
TOP = "scumble_testpath"
PNG = "doc/testpath.png"
PORTS = ["VIN", "INP", "INN", "OUT", "TEST", "LEVEL", "WINDOW", "ABOVE", "BELOW", "IB", "VDD", "VSS"]
# inner nets that the benches probe
PROBED = ["LOW", "HIGH"]
# ports that the macro reaches at the block's edges: the amplifier's nets on the left, the sequencer's on the right
LEFT_PORTS = ["VIN", "INP", "INN", "OUT"]
RIGHT_PORTS = ["TEST", "LEVEL", "WINDOW", "ABOVE", "BELOW", "IB"]
INVERTER = "sg13g2_inv_1"
LADDER_TOP = "xladder.TOP"


def pair(comparator):
    """A B B A between dummies, mirrored; the outer fingers have their gate contacts outside."""
    a, b = f"{comparator}.xpair_p", f"{comparator}.xpair_n"
    return [("dummy", False), (a, False, "left"), (b, False), (b, True), (a, True, "right"), ("dummy", True)]


# one finger an entry: (device, drain on the left[, side of a lone gate contact])
SWITCHES = [(n, False) for n in ["xs_in", "xs_fb", "xlevel_t2g", "xlevel_t5g", "xlevel_t2", "xlevel_t5",
                                 "xwindow_low_a", "xwindow_high_a", "xwindow_low_b", "xwindow_high_b"]]
LOADS = [(n, False) for n in ["xload_d", "xload_o", "xsecond_n", "xout_n"]]
# the ib diode between the four copies of it
MIRROR = [("dummy", False), ("xabove.xtail", False), ("xabove.xsecond_p", False), ("xbias_diode", False),
          ("xbelow.xsecond_p", True), ("xbelow.xtail", True), ("dummy", True)]
SWITCHES_P = [(n, False) for n in ["xladder.xheader", "xabove.xtail_switch", "xabove.xsecond_switch", "xabove.xclamp",
                                   "xbelow.xclamp", "xbelow.xsecond_switch", "xbelow.xtail_switch", "xabove.xout_p",
                                   "xbelow.xout_p"]]
INVERTERS = ["xtest_n", "xtest_p", "xlevel_n", "xlevel_p", "xwindow_n", "xwindow_p", "xladder.xtest_n",
             "xabove.xen_n", "xbelow.xen_n"]
# left to right
NMOS_BAND = [SWITCHES, pair("xabove"), [(f"xabove.{n}", f) for n, f in LOADS], pair("xbelow"),
             [(f"xbelow.{n}", f) for n, f in LOADS]]
PMOS_BAND = [MIRROR, SWITCHES_P]

Y_ROW = 1.9         # foot of every device's active, in its band
RAIL_TOP = 0.97     # the band's rail Metal1
GAP = 0.6           # between fingers
LONE_GAP = 1.2      # beside a device with its own gate contact
GROUP_GAP = 2.0
STAGGER = 0.7       # pmos band: strips' stacks beyond the gates', so that their Metal2 pads keep apart
PITCH = 0.6         # tracks
TRACK_W = 0.3
TRACK_SPACE = 0.6   # between two tracks on one row
TRACK_MIN = 1.0
M3_W = 0.2
PAD2 = 0.4          # Metal2 at a via stack, for M2.d
R_PITCH = 0.86      # rppd strips, their implants and salicide blocks merged
R_FOOT = 0.7
LADDER_GAP = 0.7    # rppd array's EXTBlock to the substrate rail's pSD (EXTB.c)
# the inverter's pins in its own frame, VSS rail at 0 and VDD rail at 3.78
INV_PITCH = 1.44
INV_RAIL = 3.78
INV_PINS = {"A": (0.465, 1.685), "Y": (0.97, 2.5)}


def fingers(devices, entries):
    """Each entry's name, model, nets (drain, gate, source, bulk), finger size, orientation and contact side; a
    dummy takes the size of the first device in the row and the bulk on every pin."""
    model, nets, size = next(devices[e[0]] for e in entries if e[0] != "dummy")
    out = []
    for name, flip, *side in entries:
        if name == "dummy":
            out.append((name, model, [nets[3]] * 4, size["w"] / size["ng"], size["l"], flip, "left"))
        else:
            model, nets, size = devices[name]
            out.append((name, model, nets, size["w"] / size["ng"], size["l"], flip, (side or ["left"])[0]))
    return out



def chain(devices):
    """The ladder's rppd units in series order from VSS."""
    units = {n: nets for n, (model, nets, _) in devices.items() if model == "rppd"}
    order, net = [], "VSS"
    while True:
        following = [n for n, nets in units.items() if net in nets[:2] and n not in order]
        if not following:
            break
        assert len(following) == 1, f"{net}: the string branches"
        order.append(following[0])
        net = [m for m in units[following[0]][:2] if m != net][0]
    assert sorted(order) == sorted(units), "every unit in one string from VSS"
    return order


class Band(kit.Drawing):
    """A band of devices in a frame of its own, its rail at the foot, placed upright (nmos) or mirrored (pmos).
    Connections to the channel are kept as rises, (net, x, y, kind) in the band's frame."""

    def __init__(self, name, rail, edge=None):
        super().__init__(name)
        self.rail = rail
        # pmos band: height of the gates' via stacks
        self.edge = edge
        self.rises = []

    def up(self, net, x, y0, kind):
        """A strip or gate of net at (x, y0) to the channel: kept for a Metal1 rise in the nmos band, run up to
        its via stack in the pmos band."""
        if self.edge is None:
            self.rises.append((net, x, y0, "metal1"))
            return
        ys = self.edge + (0 if kind == "gate" else STAGGER)
        self.rect("Metal1", x - 0.08, y0, x + 0.08, ys)
        self.rect("Metal1", x - 0.105, ys - 0.145, x + 0.105, ys + 0.145)
        self.rises.append((net, x, ys, "stack"))


def row(b, devices, entries, x):
    """A row of single fingers on Y_ROW: adjacent fingers on one gate net share a poly bar under them with one
    contact in a middle gap, a lone gate has its contact beside it; dummies are tied through their own gate
    contact. Strips on the rail's net go to the rail, the rest rise. Gives the right edge."""
    items = fingers(devices, entries)
    placed = []
    for k, (name, model, nets, w, l, flip, side) in enumerate(items):
        if k:
            contacts = ((kit.lone(items, k) and side == "left")
                        + (kit.lone(items, k - 1) and items[k - 1][6] == "right"))
            x += LONE_GAP * contacts if contacts else GAP
        cell = pcell("pmos" if "pmos" in model else "nmos", {"w": um(w), "l": um(l), "ng": 1})
        b.place(cell, x, Y_ROW)
        placed.append((x, cell))
        x += outline(cell)[2]
    for k, (name, model, nets, w, l, flip, side) in enumerate(items):
        x0, cell = placed[k]
        (left, right), _, _, height = outline(cell)
        drain, gate, source, bulk = nets
        for strip, net in ((left, drain if flip else source), (right, source if flip else drain)):
            xs = x0 + strip
            if net == b.rail:
                b.rect("Metal1", xs - 0.08, RAIL_TOP - 0.2, xs + 0.08, Y_ROW + 0.2)
            else:
                b.up(net, xs, Y_ROW + height - 0.2, "strip")
        if name == "dummy":
            kit.tie_dummy(b, x0, Y_ROW, cell)
    for group in kit.gate_groups(items):
        g0, g1, xc = kit.gate_span(placed, group, items[group[0]][6])
        b.up(items[group[0]][2][1], xc, kit.gate_bar(b, g0, g1, xc, Y_ROW), "gate")
    if "pmos" in items[0][1]:
        # one implant over the row, as the fingers' own leave gaps under pSD.b
        b.rect("pSD", placed[0][0] - 0.18, Y_ROW - 0.3, x + 0.18, Y_ROW + max(f[3] for f in items) * 1e6 + 0.3)
    if items[-1][6] == "right" and kit.lone(items, len(items) - 1):
        x += 0.6
    return x


def island(b, devices, entries, x):
    """A pmos row in the nmos band, in a well of its own on its bulk, with an ntap strip at each end. Gives the
    right edge."""
    bulk = devices[next(e[0] for e in entries if e[0] != "dummy")][1][3]
    height = max(w for _, _, _, w, *_ in fingers(devices, entries)) * 1e6
    tap = pcell("ntap1", {"w": "1u", "l": um(height * 1e-6)})
    x0 = x
    b.place(tap, x, Y_ROW)
    b.up(bulk, x + 0.5, Y_ROW + height - 0.2, "strip")
    x = row(b, devices, entries, x + 1.0 + GAP)
    x += GAP
    b.place(tap, x, Y_ROW)
    b.up(bulk, x + 0.5, Y_ROW + height - 0.2, "strip")
    x += 1.0
    b.rect("NWell", x0 - 0.24, Y_ROW - 0.31, x + 0.24, Y_ROW + height + 0.31)
    return x


def inverters(b, devices, names, x):
    """The kit inverters side by side, VDD rail on the band's rail; pins and the VSS rail by via stacks. Gives
    the right edge."""
    cell = kit.stdcell(INVERTER)
    foot = RAIL_TOP / 2 + INV_RAIL
    for k, name in enumerate(names):
        xk = x + k * INV_PITCH
        b.place(cell, xk, foot, x_reflection=True)
        out, into = devices[name][1][:2]
        for net, (px, py) in ((into, INV_PINS["A"]), (out, INV_PINS["Y"])):
            b.rises.append((net, xk + px, foot - py, "stack"))
    # the VSS rail out to a stack beside the first cell
    b.rect("Metal1", x - 0.45, foot - 0.2, x + 0.2, foot + 0.2)
    b.rises.append(("VSS", x - 0.25, foot, "stack"))
    return x + len(names) * INV_PITCH


def channel(reach, first, ladder_nets, width):
    """Rows of the channel from y first for the nets reached at [(net, x)]: the ladder's taps lowest, its top
    above them, the inner nets above that and the ports on top; nets whose tracks keep apart share a row. The
    ports' tracks run out to the block's edge, left or right. Gives {net: (y, x0, x1)} and the row count."""
    spans = {}
    for net, x in reach:
        spans.setdefault(net, []).append(x)
    spans = {net: (min(xs) - 0.2, max(max(xs) + 0.2, min(xs) - 0.2 + TRACK_MIN)) for net, xs in spans.items()}
    spans.update({net: (0.0, spans[net][1]) for net in LEFT_PORTS if net in spans})
    spans.update({net: (spans[net][0], width) for net in RIGHT_PORTS if net in spans})
    taps = [n for n in ladder_nets if n != LADDER_TOP]
    ports = [n for n in spans if n in LEFT_PORTS + RIGHT_PORTS]
    others = [n for n in spans if n not in ladder_nets and n not in ports]
    placed, base = {}, 0
    # the ports on the top rows, so that no comparator output runs between its own stage's inner tracks
    for nets in (taps, [LADDER_TOP], others, ports):
        ends = []
        for net in sorted(nets, key=lambda n: spans[n][0]):
            row = next((k for k, end in enumerate(ends) if spans[net][0] >= end + TRACK_SPACE), len(ends))
            if row == len(ends):
                ends.append(None)
            ends[row] = spans[net][1]
            placed[net] = (first + (base + row) * PITCH, *spans[net])
        base += len(ends)
    return placed, base


class Drawing(kit.Drawing):
    """The top cell: the ladder, the channel, both bands and the labels."""

    def __init__(self):
        super().__init__(TOP)
        self.rises = []     # (net, x, y, kind) in the top cell's frame

    def stack(self, x, y):
        """Via1 and Via2 on a Metal1 pad, under a Metal3 line."""
        self.box("Via1", x, y, VIA)
        self.box("Metal2", x, y, PAD2)
        self.box("Via2", x, y, VIA)

    def wire(self, tracks):
        """Tracks, Metal1 rises from below with a pad and Via1 on the track, Metal3 lines from the stacks with
        Via2 on the track."""
        for net, (y, x0, x1) in tracks.items():
            self.rect("Metal2", x0, y - TRACK_W / 2, x1, y + TRACK_W / 2)
        reach = {}
        for net, x, y0, kind in self.rises:
            yt = tracks[net][0]
            if kind == "metal1":
                self.rect("Metal1", x - 0.08, y0, x + 0.08, yt)
                self.box("Metal1", x, yt, 0.29)
                self.box("Via1", x, yt, VIA)
                # pads of one net side by side, as a diode's gate and drain, are joined
                for xo in reach.get(net, []):
                    if abs(xo - x) < 0.8:
                        self.rect("Metal1", min(x, xo), yt - 0.145, max(x, xo), yt + 0.145)
                reach.setdefault(net, []).append(x)
            else:
                self.stack(x, y0)
                self.rect("Metal3", x - M3_W / 2, min(y0, yt) - 0.145, x + M3_W / 2, max(y0, yt) + 0.145)
                self.box("Via2", x, yt, VIA)


def ladder(d, devices, x, y_rail):
    """The units side by side in series order between a dummy strip at each end, joined head to head, bottom
    and top in turn; the first unit's top on the substrate rail, each tap by a stack. The dummies are covered in
    Metal1 up to the rail. Gives the right edge and the nets that rise."""
    order = chain(devices)
    sizes = {(p["w"], p["l"], p.get("b", 0)) for n, (_, _, p) in devices.items() if n in order}
    assert len(sizes) == 1, "identical units"
    w, l, _ = sizes.pop()
    cell = pcell("rppd", {"w": um(w), "l": um(l), "b": 0})
    length, width = l * 1e6, w * 1e6
    heads = {"bottom": (R_FOOT - 0.43, R_FOOT - 0.13), "top": (R_FOOT + length + 0.13, R_FOOT + length + 0.43)}
    strips = [x + k * R_PITCH for k in range(len(order) + 2)]
    for xs in strips:
        d.place(cell, xs, R_FOOT)
    for xs in (strips[0], strips[-1]):
        d.rect("Metal1", xs + 0.02, heads["bottom"][0], xs + width - 0.02, y_rail)
    d.rect("Metal1", strips[1] + 0.02, heads["top"][0], strips[1] + width - 0.02, y_rail)
    pins = {}
    for n, (model, nets, _) in devices.items():
        for net in nets if model != "rppd" else []:
            pins[net] = pins.get(net, 0) + 1
    net, rising = "VSS", []
    for k, name in enumerate(order, start=1):
        net = [m for m in devices[name][1][:2] if m != net][0]
        # unit k runs down when k is odd
        y0, y1 = heads["bottom" if k % 2 else "top"]
        if k < len(order):
            d.rect("Metal1", strips[k] + 0.02, y0, strips[k + 1] + width - 0.02, y1)
            xt = strips[k] + (width + R_PITCH) / 2
        else:
            xt = strips[k] + width / 2
        if pins.get(net):
            d.rises.append((net, xt, (y0 + y1) / 2, "stack"))
            rising.append(net)
    return strips[-1] + width, rising


def height(devices, bands):
    """The tallest finger of the bands' rows, in um."""
    return max(f[3] for entries in bands for f in fingers(devices, entries)) * 1e6


def draw(devices):
    d = Drawing()
    drawn = kit.count(NMOS_BAND + PMOS_BAND)
    units = chain(devices)
    for name, (model, _, size) in devices.items():
        if model == INVERTER:
            assert INVERTERS.count(name) == 1, f"{name}: {INVERTERS.count(name)} inverters drawn"
        elif name not in units:
            assert drawn.get(name) == size["ng"], f"{name}: {size['ng']} fingers, {drawn.get(name, 0)} drawn"
    assert set(drawn) - {"dummy"} <= set(devices), "every drawn finger is a device"

    # nmos band, VSS up to the channel at its left end
    nmos = Band(TOP + "_nmos", "VSS")
    nmos.up("VSS", 0.6, RAIL_TOP - 0.2, "strip")
    x = 1.6
    for entries in NMOS_BAND:
        first = next(e[0] for e in entries if e[0] != "dummy")
        x = (island if "pmos" in devices[first][0] else row)(nmos, devices, entries, x) + GROUP_GAP
    n_width = x - GROUP_GAP + 0.6

    # pmos band, in its own frame
    p_height = height(devices, PMOS_BAND)
    pmos = Band(TOP + "_pmos", "VDD", edge=Y_ROW + p_height + 0.6)
    x = inverters(pmos, devices, INVERTERS, 1.0) + GROUP_GAP
    x_well = x - 0.9
    for entries in PMOS_BAND:
        x = row(pmos, devices, entries, x) + GROUP_GAP
    p_width = x - GROUP_GAP + 0.9
    pmos.rect("NWell", x_well, 0.0, p_width, Y_ROW + p_height + 0.31)

    # the ladder under the substrate rail
    y_n = R_FOOT + devices[units[0]][2]["l"] * 1e6 + 0.43 + 0.18 + LADDER_GAP
    right, ladder_nets = ladder(d, devices, 0.6, y_n + 0.5)
    width = max(n_width, p_width, right + 0.6)

    # rails
    nmos.place(pcell("ptap1", {"w": um((width - 0.1) * 1e-6), "l": "1u"}), 0.05, 0.0)
    # The ntap1 PCell draws nBuLay around its active, which makes a pnpMPA of the inverters' pmos; their own
    # rail ties their well, and the supply rail's tap starts beyond them.
    pmos.place(pcell("ntap1", {"w": um((width - x_well - 0.6) * 1e-6), "l": "1u"}), x_well, 0.0)
    pmos.rect("NWell", 0.0, -0.24, width, 1.24)
    pmos.rect("Metal1", 0.0, 0.3, width, 0.7)

    # channel; the pmos band turns about y_p, above the top row
    y_first = y_n + Y_ROW + height(devices, NMOS_BAND) + 0.9
    reach = [(r[0], r[1]) for r in d.rises + nmos.rises + pmos.rises]
    tracks, rows = channel(reach, y_first, ladder_nets, width)
    y_p = y_first + (rows - 1) * PITCH + 0.6 + pmos.edge + STAGGER
    d.rises += [(net, x, y_n + y, kind) for net, x, y, kind in nmos.rises]
    d.rises += [(net, x, y_p - y, kind) for net, x, y, kind in pmos.rises]
    d.wire(tracks)
    d.place(nmos.top, 0.0, y_n)
    d.place(pmos.top, 0.0, y_p, x_reflection=True)
    d.cells += [c for c in nmos.cells + pmos.cells if c not in d.cells]

    # ports on their tracks, supplies on patches of the rails
    for net in PORTS[:-2] + PROBED:
        y, x0, x1 = tracks[net]
        d.label(net, x1 - 0.2 if net in RIGHT_PORTS else x0 + 0.2, y, "Metal2")
    d.rect("Metal1", 0.3, y_n + 0.2, 1.0, y_n + 0.8)
    d.label("VSS", 0.65, y_n + 0.5, "Metal1")
    d.rect("Metal1", width - 1.4, y_p - 0.8, width - 0.7, y_p - 0.2)
    d.label("VDD", width - 1.05, y_p - 0.5, "Metal1")
    return d


if __name__ == "__main__":
    kit.build(TOP, SCHEMATIC, PNG, draw)
