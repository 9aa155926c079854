"""Draws scumble_bias: build/layout/scumble_bias.gds and doc/bias.png.

Device sizes are read from spice/bias.spice, so a resize is redrawn by running this again. The cell is one band of
devices on the substrate rail, a Metal2 track a net above them, and the start-up pull-up under the supply rail.
The kit's PCells are made one at a time by KLayout under $PYTHON_EXE.
"""

from layout import kit
from layout.kit import LAYERS, VIA, outline, pcell, um

SCHEMATIC = ["spice/bias.spice"]
TOP = "scumble_bias"
PNG = "doc/bias.png"
PORTS = ["TEST", "IBCORE", "IBTEST", "READY", "VDD", "VSS"]
# labelled on their tracks at the left edge
EDGE_PORTS = ["IBCORE", "IBTEST", "TEST", "READY"]


def mirrored(names):
    """A row of fingers and its mirror image: (device, drain on the left)."""
    return [(n, False) for n in names] + [(n, True) for n in reversed(names)]


# one finger an entry; the unit and every copy centred on the wide devices
MATCHED = mirrored(["dummy", "xout_core", "xout_test", "xsu_down", "xwide_a", "xwide_b", "xunit", "xwide_c",
                    "xwide_d"])
LOGIC = [("xtest_switch", False), ("xkick", False), ("xready_n", False)]
PMOS = [("dummy", False), ("xmirror_n", False), ("xmirror_p", True), ("dummy", True), ("xready_p", False)]
PULL_UP = "xsu_up"
# bottom to top
TRACKS = ["RS", "NG", "PG", "TS", "IBCORE", "IBTEST", "TEST", "READY", "SU"]

Y_ROW = 1.9         # foot of every device's active
RAIL_TOP = 0.97     # the substrate rail's Metal1
TRACK0 = 4.4
PITCH = 0.6         # tracks
TRACK_W = 0.3
GAP = 0.6           # between fingers
LONE_GAP = 1.2      # before a device with its own gate contact, which sits beside it
GROUP_GAP = 2.0
R_PITCH = 1.35      # resistor strips, their implants and salicide blocks apart
R_FOOT = 2.0        # a segment's body starts here, its head's implant 0.3 um clear of the rail's
UP_BAND = 0.6       # from the pmos row's well to the upper band's


def chain(devices):
    """The degeneration's rhigh segments in series order, from the node that is not VSS."""
    segments = {n: nets for n, (model, nets, _) in devices.items() if model == "rhigh"}
    ends = [net for nets in segments.values() for net in nets[:2]]
    start = [net for net in ends if ends.count(net) == 1 and net != "VSS"]
    assert len(start) == 1, "one open end besides VSS"
    order, net = [], start[0]
    while net != "VSS":
        name = next(n for n, nets in segments.items() if net in nets[:2] and n not in order)
        order.append(name)
        net = [m for m in segments[name][:2] if m != net][0]
    assert sorted(order) == sorted(segments), "every segment in one series chain"
    return order


def fingers(devices, entries):
    """Each entry's model, nets (drain, gate, source, bulk), finger size and orientation; a dummy takes the
    size of the first device in the row and the bulk on every pin."""
    model, nets, size = next(devices[n] for n, _ in entries if n != "dummy")
    dummy = (model, [nets[3]] * 4, size["w"] / size["ng"], size["l"])
    out = []
    for name, flip in entries:
        if name == "dummy":
            out.append((name, *dummy, flip))
        else:
            model, nets, size = devices[name]
            out.append((name, model, nets, size["w"] / size["ng"], size["l"], flip))
    return out



class Drawing(kit.Drawing):
    def __init__(self):
        super().__init__(TOP)
        self.reach = {net: [] for net in TRACKS}
        self.y_vdd = None

    def track_y(self, net):
        return TRACK0 + TRACKS.index(net) * PITCH

    def up(self, net, x, y0):
        """Metal1 from y0 up to the net's track, Via1 on it."""
        yt = self.track_y(net)
        self.rect("Metal1", x - 0.08, y0, x + 0.08, yt)
        self.box("Metal1", x, yt, 0.29)
        self.box("Via1", x, yt, VIA)
        # pads of one net side by side, as a diode's gate and drain, are joined
        for xo in self.reach[net]:
            if abs(xo - x) < 0.8:
                self.rect("Metal1", min(x, xo), yt - 0.145, max(x, xo), yt + 0.145)
        self.reach[net].append(x)


def row(d, devices, entries, x):
    """A row of single fingers on Y_ROW: adjacent fingers on one gate net share a poly bar under them with one
    contact in their middle gap, a lone gate has its contact beside it; dummies are tied through their own
    gate contact. Strips on the bulk go to the rail (VSS down, VDD up), the rest up to their tracks. Gives
    the right edge."""
    items = fingers(devices, entries)
    placed = []
    for k, (name, model, nets, w, l, flip) in enumerate(items):
        if k:
            x += LONE_GAP if kit.lone(items, k) else GAP
        cell = pcell("pmos" if "pmos" in model else "nmos", {"w": um(w), "l": um(l), "ng": 1})
        d.place(cell, x, Y_ROW)
        placed.append((x, cell))
        x += outline(cell)[2]
    for k, (name, model, nets, w, l, flip) in enumerate(items):
        x0, cell = placed[k]
        (left, right), _, _, height = outline(cell)
        drain, gate, source, bulk = nets
        for strip, net in ((left, drain if flip else source), (right, source if flip else drain)):
            xs = x0 + strip
            if net == "VSS":
                d.rect("Metal1", xs - 0.08, RAIL_TOP - 0.2, xs + 0.08, Y_ROW + 0.2)
            elif net == "VDD":
                d.rect("Metal1", xs - 0.08, Y_ROW + height - 0.2, xs + 0.08, d.y_vdd)
            else:
                d.up(net, xs, Y_ROW + height - 0.2)
        if name == "dummy":
            kit.tie_dummy(d, x0, Y_ROW, cell)
    implants = [(x0 + a[0], a[1], x0 + b[0], b[1]) for x0, cell in placed
                for a, b in [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == LAYERS["pSD"]]]
    if implants:
        # one implant over the row, as the gaps between fingers are under pSD.b
        d.rect("pSD", min(i[0] for i in implants), Y_ROW + min(i[1] for i in implants),
               max(i[2] for i in implants), Y_ROW + max(i[3] for i in implants))
    for group in kit.gate_groups(items):
        g0, g1, xc = kit.gate_span(placed, group)
        d.up(items[group[0]][2][1], xc, kit.gate_bar(d, g0, g1, xc, Y_ROW))
    return x


def resistor(d, devices, x):
    """The segments side by side in series order between a dummy strip at each end, joined head to head, top
    and bottom in turn; the first segment's foot on its track by Metal2, the last one's on the rail. The
    dummies lie on the rail in Metal1 head to head. Gives the right edge."""
    order = chain(devices)
    sizes = {(p["w"], p["l"], p.get("b", 0)) for n, (_, _, p) in devices.items() if n in order}
    assert len(sizes) == 1 and len(order) % 2 == 0, "equal straight segments, both ends at the foot"
    w, l, _ = sizes.pop()
    cell = pcell("rhigh", {"w": um(w), "l": um(l), "b": 0})
    length, width = l * 1e6, w * 1e6
    bottom, top = R_FOOT - 0.28, R_FOOT + length + 0.28
    strips = [x + k * R_PITCH for k in range(len(order) + 2)]
    for xs in strips:
        d.place(cell, xs, R_FOOT)
    for xs in (strips[0], strips[-1]):
        d.rect("Metal1", xs + 0.02, RAIL_TOP - 0.2, xs + width - 0.02, top + 0.13)
    for k in range(1, len(order)):
        y = top if k % 2 else bottom
        d.rect("Metal1", strips[k] + 0.02, y - 0.13, strips[k + 1] + width - 0.02, y + 0.13)
    first, last = strips[1] + width / 2, strips[len(order)] + width / 2
    d.rect("Metal1", last - 0.15, RAIL_TOP - 0.2, last + 0.15, bottom)
    net = devices[order[0]][1][0]
    d.box("Via1", first, bottom, VIA)
    d.rect("Metal2", first - 0.15, bottom - 0.15, first + 0.15, d.track_y(net))
    d.reach[net].append(first)
    return strips[-1] + width


def pull_up(d, devices, x, y):
    """The start-up pull-up, one long finger under the supply rail: drain on the left down to its track, source
    up to the rail, gate on a poly tab at the right end and Metal1 down to the substrate rail. Gives the right
    edge of its cell."""
    model, (drain, gate, source, bulk), size = devices[PULL_UP]
    assert "pmos" in model and gate == "VSS" and source == bulk == "VDD" and size["ng"] == 1
    cell = pcell("pmos", {"w": um(size["w"]), "l": um(size["l"]), "ng": 1})
    d.place(cell, x, y)
    (left, right), _, _, height = outline(cell)
    (_, gy0), (gx1, _) = next(p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == LAYERS["GatPoly"])
    xd = x + left
    d.rect("Metal1", xd - 0.08, d.track_y(drain) - 0.1, xd + 0.08, y + height / 2)
    d.box("Metal1", xd, d.track_y(drain), 0.29)
    d.box("Via1", xd, d.track_y(drain), VIA)
    d.reach[drain].append(xd)
    d.rect("Metal1", x + right - 0.08, y + height / 2, x + right + 0.08, d.y_vdd)
    xt = x + gx1 - 0.5
    d.rect("GatPoly", xt - 0.15, y + gy0 - 0.45, xt + 0.15, y + gy0 + 0.05)
    d.box("Cont", xt, y + gy0 - 0.22, 0.16)
    d.rect("Metal1", xt - 0.15, RAIL_TOP - 0.2, xt + 0.15, y + gy0 - 0.07)
    return x + cell.bounding_box()[1][0]


def draw(devices):
    d = Drawing()
    drawn = kit.count([MATCHED, LOGIC, PMOS, [(PULL_UP, False)]])
    resistors = chain(devices)
    for name, (model, _, size) in devices.items():
        if name not in resistors:
            assert drawn.get(name) == size["ng"], f"{name}: {size['ng']} fingers, {drawn.get(name, 0)} drawn"
    assert set(drawn) - {"dummy"} <= set(devices), "every drawn finger is a device"

    # the upper band: pull-up under the supply rail
    y_up = TRACK0 + len(TRACKS) * PITCH + 1.0
    d.y_vdd = y_up + 1.7
    right = pull_up(d, devices, 0.6, y_up + 0.31)
    width = right + 0.3

    # the lower band, left to right
    x = row(d, devices, MATCHED, 0.9)
    x = row(d, devices, LOGIC, x + GROUP_GAP)
    x_well = x + GROUP_GAP - 0.9
    x = row(d, devices, PMOS, x + GROUP_GAP)
    d.rect("NWell", x_well, Y_ROW - 0.4, x + 0.9, y_up)
    x = resistor(d, devices, x + GROUP_GAP + 0.5)
    assert x < right - 2.0, "the lower band fits under the pull-up"

    # rails, tracks and ports
    d.place(pcell("ptap1", {"w": um((width - 0.1) * 1e-6), "l": "1u"}), 0.05, 0.0)
    d.place(pcell("ntap1", {"w": um((width - 0.6) * 1e-6), "l": "1u"}), 0.3, d.y_vdd - 0.5)
    d.rect("NWell", 0.0, y_up, width, d.y_vdd + 0.74)
    for net in TRACKS:
        xs = d.reach[net] + ([0.0] if net in EDGE_PORTS else [])
        assert len(xs) > 1, f"{net} reaches one place"
        y = d.track_y(net)
        d.rect("Metal2", max(min(xs) - 0.2, 0.0), y - TRACK_W / 2, max(xs) + 0.2, y + TRACK_W / 2)
    for net in EDGE_PORTS:
        d.label(net, 0.15, d.track_y(net), "Metal2")
    d.label("VSS", 1.0, 0.5, "Metal1")
    d.label("VDD", 1.0, d.y_vdd, "Metal1")
    return d


if __name__ == "__main__":
    kit.build(TOP, SCHEMATIC, PNG, draw)
