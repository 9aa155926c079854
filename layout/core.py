"""Draws scumble_core: build/layout/scumble_core.gds and doc/core.png.

Device sizes are read from the core's subcircuits, so a resize is redrawn by running this again.
The kit's PCells are made one at a time by KLayout under $PYTHON_EXE.
"""

from collections import namedtuple

import gdstk
import numpy as np

from layout import kit
from layout.kit import LAYERS, TEXT, VIA, outline, pcell, um

SCHEMATIC = ["spice/core.spice", "spice/input_stage.spice", "spice/gain_n.spice",
             "spice/gain_p.spice", "spice/output_stage.spice", "spice/heavy.spice", "spice/trim.spice"]
TOP = "scumble_core"
PNG = "doc/core.png"
PORTS = ["INP", "INN", "OUT", "IB", "HEAVY", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "VDD", "VSS"]

# MIM squares by row, top row first
FLOORPLAN = [["xheavy.xcmh_a", "xheavy.xcmh_b", "xcp"], ["xcm_a", "xcm_b", "xheavy.xcph"]]
# devices sit under these squares alone, whose bottom plate is OUT
QUIET = ["xheavy.xcmh_a", "xheavy.xcmh_b", "xcm_a", "xcm_b"]
# the gap that holds each square's top plate contact
ISLAND_SIDE = {"xheavy.xcmh_a": "right", "xheavy.xcmh_b": "left", "xcp": "left",
               "xcm_a": "right", "xcm_b": "left", "xheavy.xcph": "left"}

# device bands, top to bottom: groups of (kind, devices, dummies at the ends)
PULL_DOWN = "xoutput.xpull_down"
FOLD = {PULL_DOWN: 4}
MIRROR = ["xinput.xmirror_d1", "xinput.xmirror_o1", "xinput.xmirror_d2", "xinput.xmirror_o2",
          "xinput.xmirror_o3", "xinput.xmirror_d3", "xinput.xmirror_o4", "xinput.xmirror_d4"]
PAIR = ["xinput.xpair_p", "xinput.xpair_n"]
PMOS = ["xinput.xtail_a", "xinput.xtail_b", "xmaster", "xvbn_source", "xheavy.xreplica_m_source",
        "xheavy.xreplica_p_source", "xheavy.xinvert_p", "xgain_n.xload", "xgain_p.xdriver", "xoutput.xpull_up"]
# offset trim: the sink and diode units by row, top row first, between a row of dummies above and below;
# each side's sinks on a checkerboard, each bit centred on the middle column
TRIM_ARRAY = [
    ["up3", "down3", "up1", "down3", "up3"],
    ["down2", "up2", "down1", "up2", "down2"],
    ["up3", "down3", "up0", "down3", "up3"],
    ["down3", "up3", "down0", "up3", "down3"],
    ["up2", "down2", "up1", "down2", "up2"],
    ["down3", "up3", "down1", "up3", "down3"],
    ["diode"] * 5,
    ["diode"] * 5,
]
# switch rows bottom first, the sign switches last; the reference chain bottom first, from REF to VDD
TRIM_UP = ["xtrim.xup_bit0", "xtrim.xup_bit1", "xtrim.xup_bit2", "xtrim.xup_bit3", "xtrim.xup_sign"]
TRIM_DOWN = ["xtrim.xdown_bit0", "xtrim.xdown_bit1", "xtrim.xdown_bit2", "xtrim.xdown_bit3", "xtrim.xdown_sign"]
TRIM_INVERTER = ["xtrim.xinvert_n", "xtrim.xinvert_p"]
TRIM_CHAIN = [f"xtrim.xref_{k}" for k in range(1, 9)]


def trim_units():
    """TRIM_ARRAY with device names, bottom row first: xtrim.xup3_1 is the first up3 met from the top left."""
    count, rows = {}, []
    for row in TRIM_ARRAY:
        rows.append([])
        for kind in row:
            count[kind] = count.get(kind, 0) + 1
            rows[-1].append(f"xtrim.x{kind}_{count[kind]}")
    return rows[::-1]


TRIM = [n for row in trim_units() for n in row] + TRIM_UP + TRIM_DOWN + TRIM_INVERTER + TRIM_CHAIN
BANDS = [
    [("nmos", [PULL_DOWN + "/1", PULL_DOWN + "/2"], True)],
    [("nmos", [PULL_DOWN + "/3", PULL_DOWN + "/4"], True)],
    [("pair", PAIR, True), ("pmos", PMOS, False)],
    [("nmos", ["xvbn_1", "xvbn_2", "xvbn_3", "xvbn_4", "xgain_n.xdriver", "xgain_p.xfeedforward",
               "xgain_p.xload"], True)],
    [("nmos", MIRROR, True)],
    [("nmos", ["xheavy.xreplica_m_1", "xheavy.xreplica_m_2", "xheavy.xreplica_p_1", "xheavy.xreplica_p_2"], True),
     ("nmos", ["xheavy.xswitch_m", "xheavy.xhold_m", "xheavy.xswitch_p", "xheavy.xhold_p", "xheavy.xinvert_n"],
      False)],
    [("trim", TRIM, True)],
]
# track order in a channel, top first; the rest follow in the order met
FIRST_TRACKS = ["N1", "OUT"]
# nets whose trunks choose their columns first
TRUNKS_FIRST = ["N1", "N3", "N2", "N1D", "OUT"]

SLOT = 0.8          # pitch of a device's drops
GAP = 2.0           # between devices in a group
LEAD = 1.6          # from a group's tap end to its first device
GROUP_GAP = 4.0     # between groups in a band, more than NW.b1 between wells
TRACK = 1.0         # channel track pitch
TRACK_W = 0.3
X_BANDS = 1.0       # left end of every band
SQUARE_GAP = 4.4    # between MIM squares, room for a top plate contact
PLATE = 0.6         # the PCell's Metal5 beyond its MIM
STITCH = 5.0        # pitch of Via4 from a track to the bottom plate above it
UNIT_PITCH = 1.6    # rows of the trim's units
STRIP_LENGTH = 0.6  # a Metal1 strip of 0.16 um needs 0.09 um2
SWITCH_PITCH = 2.2  # rows of the trim's switches
CHAIN_PITCH = 2.1   # the reference chain's devices
UP_CLEAR = 0.65     # from a line up into the channel above to a drop of the band above
BUS_PITCH = 1.6     # the trim's drain buses, apart for less n1 to n1d coupling


class Drawing(kit.Drawing):
    def __init__(self):
        super().__init__(TOP)
        self.drops = []
        self.ups = []
        self.via3 = []
        self.spans = {}
        self.pads = {}

    def drop(self, net, x, bars):
        """Vias up to Metal3 on bars [(layer, y)] of net at x; the channel draws the Metal3 down to its track."""
        for layer, y in bars:
            if layer == "Metal1":
                self.box("Via1", x, y, VIA)
                self.rect("Metal2", x - 0.2, y - 0.24, x + 0.2, y + 0.16)
            self.box("Via2", x, y, VIA)
        self.drops.append((net, x, max(y for _, y in bars) + 0.2))


def mos(d, model, nets, w, l, ng, x, y, slots, span=3):
    """A kit MOS at (x, y), its gates joined by poly below the active, its drains and sources on Metal2
    bars across it; its nets drop at the given slots, of span slots across. Gives its right edge."""
    cell = pcell("pmos" if "pmos" in model else "nmos", {"w": um(w), "l": um(l), "ng": ng})
    d.place(cell, x, y)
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
    d.rect("GatPoly", x + gates[0][0], y - 0.64, right, y - 0.18)
    for g0, g1 in gates:
        d.box("Cont", x + (g0 + g1) / 2, y - 0.41, 0.16)
    d.rect("Metal1", x + gates[0][0], y - 0.56, right, y - 0.26)
    # drains low, sources high; the kit draws a source first
    bars = {gate: [("Metal1", y - 0.41)]}
    for i, strip in enumerate(strips):
        yb = y + width - 0.15 if i % 2 == 0 else y + 0.15
        d.box("Via1", x + strip + 0.08, yb, VIA)
        d.box("Metal1", x + strip + 0.08, yb, 0.29)
    for net, yb in ((drain, y + 0.15), (source, y + width - 0.15)):
        d.rect("Metal2", x, yb - 0.15, right, yb + 0.15)
        bars.setdefault(net, []).append(("Metal2", yb))
    for net, xd in zip(names, xs):
        d.drop(net, xd, bars[net])
    return right


def tap(d, kind, x0, x1, y):
    """A substrate or well tie strip from x0 to x1, 1 um high; gives its Metal1 as a bar."""
    d.place(pcell(kind, {"w": um((x1 - x0) * 1e-6), "l": "1u"}), x0, y)
    return ("Metal1", y + 0.5)


def part(devices, entry):
    """A placed device, or one part of a folded one (NAME/K): model, nets, w, l, ng."""
    name = entry.partition("/")[0]
    model, nets, p = devices[name]
    parts = FOLD.get(name, 1)
    assert p["ng"] % parts == 0, f"{name}: {p['ng']} fingers do not fold in {parts}"
    return model, nets, p["w"] / parts, p["l"], p["ng"] // parts


def group(d, devices, kind, entries, dummies, x0, y):
    """A row of one kind on its bulk, dummies at the ends if asked, its tie strip above; gives the right edge
    and the lowest and highest y."""
    bulk = "VSS" if kind == "nmos" else "VDD"
    items = [part(devices, e) for e in entries]
    assert all(kind in model and nets[3] == bulk for model, nets, _, _, _ in items), f"{kind} row on {bulk}"
    if dummies:
        model, _, w, l, ng = items[0]
        items = [(model, [bulk] * 4, w / ng, l, 1)] + items + [(model, [bulk] * 4, w / ng, l, 1)]
    x, ties = x0 + LEAD, [x0 + LEAD / 2]
    for model, nets, w, l, ng in items:
        if x > x0 + LEAD:
            ties.append(x - GAP / 2)
        x = round(mos(d, model, nets, w, l, ng, x, y, [0, 1, 2]) + GAP, 2)
    right = x - GAP
    height = max(w / ng for _, _, w, _, ng in items) * 1e6
    strip = tap(d, "ptap1" if kind == "nmos" else "ntap1", x0, right, y + height + 1.5)
    for xt in ties:
        d.drop(bulk, xt, [strip])
    if kind == "pmos":
        d.rect("NWell", x0 - 0.4, y - 1.0, right + 0.5, y + height + 3.0)
    return right, y - 0.65, y + height + 3.0


def pair(d, devices, entries, dummies, x0, y):
    """The input pair: two rows of fingers, ABBA over BAAB, dummies at the row ends, in a well of its own
    tied to the pair's bulk by a strip below and above."""
    a, b = (devices[n] for n in entries)
    assert a[2] == b[2] and a[2]["ng"] % 2 == 0, "the pair's halves are equal, in an even number of fingers"
    ng = a[2]["ng"]
    well = a[1][3]
    fw, fl = a[2]["w"] / ng, a[2]["l"]
    rows = [("ABBA" * ng)[:ng], ("BAAB" * ng)[:ng]]
    if dummies:
        rows = ["D" + row + "D" for row in rows]
    finger_dummy = ("sg13_lv_pmos", [well] * 4)
    row_y = y
    for r, row in enumerate(rows):
        x = x0 + LEAD
        for c in row:
            model, nets = {"A": a[:2], "B": b[:2], "D": finger_dummy}[c]
            x = round(mos(d, model, nets, fw, fl, 1, x, row_y, [0, 1, 2] if r == 0 else [3, 4, 5], 6) + GAP, 2)
        row_y += fw * 1e6 + 2.5
    right = x - GAP
    strips = [tap(d, "ntap1", x0, right, y - 2.5), tap(d, "ntap1", x0, right, row_y - 1.0)]
    d.drop(well, x0 + LEAD / 2, strips)
    d.rect("NWell", x0 - 0.4, y - 3.0, right + 0.5, row_y + 0.5)
    return right, y - 3.0, row_y + 0.5


def free_x(targets, above, taken, span=1.0):
    """The x nearest a target, within span of it, that keeps UP_CLEAR from the drops above ([(net, x)]) and a slot
    from the lines already taken; None where there is none."""
    for target in targets:
        for step in range(int(round(span / 0.1)) + 1):
            for x in (target - step * 0.1, target + step * 0.1):
                if all(abs(x - a) > UP_CLEAR for _, a in above) and all(abs(x - t) >= SLOT - 1e-6 for t in taken):
                    return round(x, 3)
    return None


def line(d, net, x, ys, up, taken=None):
    """A Metal3 line of net at x through Via2 at each of ys: down to the band's channel or up into the one above."""
    for yv in ys:
        d.box("Via2", x, yv, VIA)
    if up:
        d.ups.append((net, x, min(ys) - 0.2))
        if taken is not None:
            taken.append(x)
    else:
        d.drops.append((net, x, max(ys) + 0.2))


def gate_via(d, x, y, xg):
    """A contact on a poly pad under the gate at xg and a Via1 beside it on one Metal1 pad, for a device on y."""
    d.rect("GatPoly", x + xg - 0.4, y - 0.64, x + xg - 0.1, y - 0.18)
    d.box("Cont", x + xg - 0.25, y - 0.41, 0.16)
    d.rect("Metal1", x + xg - 0.45, y - 0.56, x + xg + 0.45, y - 0.26)


def stub(d, x_strip, y, x_line):
    """Via1 on a strip and Metal2 from it to a line at x_line."""
    d.box("Via1", x_strip, y, VIA)
    d.box("Metal1", x_strip, y, 0.29)
    d.rect("Metal2", min(x_strip - 0.1, x_line - 0.15), y - 0.145, max(x_strip + 0.1, x_line + 0.15), y + 0.145)


def trim(d, devices, entries, dummies, x0, y, above):
    """The offset trim: its units in columns between dummy rows and substrate strips, then the switches, the sign
    inverter and the reference chain in a well of its own. REF and the bit lines go down to the band's channel;
    N1, N1D, VSS, VDD and IB go up into the channel above, clear of its band's drops (above). The TRIM ports are
    labelled on Metal4 pads in the band. Gives the right edge, lowest and highest y."""
    # The sinks' drains join on Metal2 buses over the top dummy row, not on tracks in the channel above: the
    # squares over the band have OUT on their bottom plate, and Metal2 is the lowest metal free there.
    assert sorted(entries) == sorted(TRIM) and dummies, "the trim is drawn whole, with its dummy rows"
    rows = trim_units()
    model, (_, ref, _, bulk), size = devices[rows[0][0]]
    cell = pcell("nmos", {"w": um(size["w"]), "l": um(size["l"]), "ng": 1})
    (left, right), (g0, g1), width, height = outline(cell)
    xg = (g0 + g1) / 2
    y_last = y + (len(rows) + 1) * UNIT_PITCH
    drains = sorted({devices[n][1][0] for row in rows for n in row} - {ref})
    buses = {net: y_last + height + 0.45 + k * BUS_PITCH for k, net in enumerate(drains)}
    top = y_last + height + 1.5 + (len(drains) - 1) * BUS_PITCH
    bottom = y - 2.5
    taken, on_bus = [], {net: [] for net in drains}

    # unit columns; a column's gates and diode drains on one Metal2 line, sources and drains on Metal3 lines
    # over the gates, sources down and drains up
    pitch = width + GAP
    for c in range(len(rows[0])):
        xk = x0 + LEAD + c * pitch
        column = [None] + [row[c] for row in rows] + [None]
        downs, ups, gates, tied = {}, {}, [], 0
        for r, name in enumerate(column):
            yr = y + r * UNIT_PITCH
            ym = yr + height / 2
            d.place(cell, xk, yr)
            gate_via(d, xk, yr, xg)
            # a narrow unit's contact strips fall short of M1.d's least area, so each is lengthened upwards
            for strip in (left, right):
                d.rect("Metal1", xk + strip - 0.08, yr, xk + strip + 0.08, yr + max(height, STRIP_LENGTH))
            if name is None:
                continue
            m, (drain, gate, source, b), p = devices[name]
            assert (m, gate, b, p) == (model, ref, bulk, size), f"{name} is a unit on REF"
            d.box("Via1", xk + xg + 0.25, yr - 0.41, VIA)
            gates.append(yr - 0.41)
            if source == bulk:
                assert tied == r - 1, f"{name}: the units on the bulk lie at the column's foot"
                tied = r
            else:
                downs.setdefault(source, []).append(ym)
            if drain == ref:
                stub(d, xk + right, ym, xk + xg + 0.25)
            else:
                ups.setdefault(drain, []).append(ym)
        d.rect("Metal2", xk + xg + 0.1, min(gates) - 0.2, xk + xg + 0.4, max(gates) + 0.2)
        line(d, ref, xk + xg + 0.25, [min(gates)], False)
        for k, net in enumerate(sorted(downs)):
            x = xk + left + 0.85 + k * SLOT
            for yv in downs[net]:
                stub(d, xk + left, yv, x)
            line(d, net, x, downs[net], False)
        # Three slots apart: nearer, the lines couple n1 to n1d; further, the n1d stubs under OUT grow.
        for k, net in enumerate(sorted(ups)):
            assert min(ups[net]) > y + tied * UNIT_PITCH + height, f"{net} passes a diode's drain"
            x = xk + right - 0.85 - k * 3 * SLOT
            for yv in ups[net]:
                stub(d, xk + right, yv, x)
                d.box("Via2", x, yv, VIA)
            d.box("Via2", x, buses[net], VIA)
            d.rect("Metal3", x - 0.15, min(ups[net]) - 0.2, x + 0.15, buses[net] + 0.2)
            on_bus[net].append(x)
        # dummies and the units on the bulk, in Metal1 to the strips
        d.rect("Metal1", xk + left - 0.08, bottom + 0.9, xk + left + 0.08, y + tied * UNIT_PITCH + height)
        d.rect("Metal1", xk + right - 0.08, bottom + 0.9, xk + right + 0.08, y + height)
        d.rect("Metal1", xk + xg - 0.15, bottom + 0.9, xk + xg + 0.15, y - 0.26)
        for x in (xk + left, xk + right):
            d.rect("Metal1", x - 0.08, y_last, x + 0.08, top + 0.1)
        d.rect("Metal1", xk + xg - 0.15, y_last - 0.56, xk + xg + 0.15, top + 0.1)
    array_right = x0 + LEAD + len(rows[0]) * pitch - GAP
    ties = [x0 + LEAD / 2] + [x0 + LEAD + c * pitch + width + GAP / 2 for c in range(len(rows[0]))]
    for x in ties:
        d.rect("Metal1", x - 0.15, bottom + 0.9, x + 0.15, top + 0.1)
    # one line up from each bus, beside the band above's drops of its net where it has some
    lines = [x for xs in on_bus.values() for x in xs]
    for net, yb in buses.items():
        near = [x for other, x in above if other == net]
        target = sum(near) / len(near) if near else x0 + LEAD + len(rows[0]) * pitch / 2
        x = free_x([target], above, taken + lines, 20.0)
        assert x and x0 + LEAD < x < array_right, f"no free line up for {net} over the trim's units"
        xs = on_bus[net] + [x]
        d.rect("Metal2", min(xs) - 0.15, yb - 0.15, max(xs) + 0.15, yb + 0.15)
        line(d, net, x, [yb], True, taken)
    taken += lines

    # switches: the up side's beside the down side's, a bit's pair on one poly gate; the sign switches on top
    up, down = ([devices[n] for n in names] for names in (TRIM_UP, TRIM_DOWN))
    us, ds = up[-1][1][0], down[-1][1][0]
    signb, trim4 = up[-1][1][1], down[-1][1][1]
    xu = array_right + GAP + len(up[:-1]) * SLOT
    cells = [[pcell("nmos", {"w": um(p["w"]), "l": um(p["l"]), "ng": 1}) for _, _, p in side] for side in (up, down)]
    (ul, ur), (ug0, _), _, _ = outline(cells[0][0])
    xc = xu + ur + 0.59
    xd = xc + 0.45
    (dl, dr), (dg0, dg1), _, _ = outline(cells[1][0])
    ys = [y + 0.5 + k * SWITCH_PITCH for k in range(len(up))]
    for k, ((_, nu, _), (_, nd, _), yk) in enumerate(zip(up, down, ys)):
        hu, hd = outline(cells[0][k])[3], outline(cells[1][k])[3]
        assert outline(cells[0][k])[0] == [ul, ur] and outline(cells[1][k])[0] == [dl, dr], "switches line up"
        assert us in (nu[0], nu[2]) and ds in (nd[0], nd[2]) and nu[3] == nd[3] == bulk
        d.place(cells[0][k], xu, yk)
        d.place(cells[1][k], xd, yk)
        stub(d, xu + ur, yk + hu / 2, xu + ur)
        stub(d, xd + dl, yk + hd / 2, xd + dl)
        # bit k's lines k slots out from their switches, so no stub crosses another bit's line
        for x, net, h, x_line in ((xu + ul, nu[2] if nu[0] == us else nu[0], hu, xu + ul - 0.85 - k * SLOT),
                                  (xd + dr, nd[2] if nd[0] == ds else nd[0], hd, xd + dr + 0.74 + k * SLOT)):
            if net == bulk:
                d.rect("Metal1", x - 0.08, yk + h - 0.1, x + 0.08, top + 0.1)
            else:
                stub(d, x, yk + h / 2, x_line)
                line(d, net, x_line, [yk + h / 2], False)
        # the gate pad under the pair, vias up to a Metal4 pad
        if k < len(up) - 1:
            assert nu[1] == nd[1], "a bit's switches share their gate"
            d.rect("GatPoly", xu + ug0, yk - 0.64, xd + dg1, yk - 0.18)
        else:
            d.rect("GatPoly", xu + ug0, yk - 0.64, xc + 0.15, yk - 0.18)
        d.box("Cont", xc, yk - 0.41, 0.16)
        d.rect("Metal1", xc - 0.15, yk - 1.05, xc + 0.15, yk - 0.26)
        d.vias(xc, yk - 0.85, "Metal4")
        if k < len(up) - 1:
            d.pads[nu[1]] = (xc, yk - 0.85)
    for x in (xu + ur, xd + dl):
        d.rect("Metal2", x - 0.15, ys[0] - 0.1, x + 0.15, ys[-1] + outline(cells[0][-1])[3] / 2 + 0.2)
    x_nmos = xd + dr + 0.74 + (len(up) - 2) * SLOT + 0.15

    # sign inverter: its nmos beside the down sign switch on the same gate, its pmos in the chain's well
    y4 = ys[-1]
    inv_n, inv_p = (devices[n] for n in TRIM_INVERTER)
    assert inv_n[1] == [signb, trim4, bulk, bulk] and inv_p[1][:2] == [signb, trim4], "the sign line inverter"
    vdd = inv_p[1][2]
    xc2 = xd + dr + 0.59
    xn = xc2 + 0.45
    cn = pcell("nmos", {"w": um(inv_n[2]["w"]), "l": um(inv_n[2]["l"]), "ng": 1})
    (nl, nr), (_, ng1), n_w, n_h = outline(cn)
    d.place(cn, xn, y4)
    d.rect("GatPoly", xd + dg0, y4 - 0.64, xn + ng1, y4 - 0.18)
    d.box("Cont", xc2, y4 - 0.41, 0.16)
    d.rect("Metal1", xc2 - 0.15, y4 - 1.05, xc2 + 0.15, y4 - 0.26)
    d.vias(xc2, y4 - 0.85, "Metal4")
    d.pads[trim4] = (xc2, y4 - 0.85)
    d.rect("Metal1", xn + nl - 0.08, y4 + n_h - 0.1, xn + nl + 0.08, top + 0.1)
    y_sign = y4 + outline(cells[0][-1])[3] + 0.8
    d.rect("Metal1", xn + nr - 0.08, y4 + n_h - 0.1, xn + nr + 0.08, y_sign)
    d.box("Metal1", xn + nr, y_sign, 0.29)
    d.vias(xn + nr, y_sign, "Metal4")
    x_nmos = max(x_nmos, xn + n_w)
    strip_right = x_nmos + 0.3

    # reference chain: a stack whose series nodes join strip to strip, on the right and left in turn
    chain = [devices[n] for n in TRIM_CHAIN]
    cp = pcell("pmos", {"w": um(chain[0][2]["w"]), "l": um(chain[0][2]["l"]), "ng": 1})
    (cl, cr), (cg0, cg1), c_w, c_h = outline(cp)
    cxg = (cg0 + cg1) / 2
    xw = strip_right + 1.0
    xp = xw + 0.6
    yc = y - 1.0
    ib = chain[0][1][1]
    ends = [{c[1][0], c[1][2]} for c in chain]
    assert all(len(a & b) == 1 for a, b in zip(ends, ends[1:])), "the chain is in series"
    assert ref in ends[0] and vdd in ends[-1], "the chain runs from REF to VDD"
    assert all(c[1][1] == ib and c[1][3] == vdd and c[2] == chain[0][2] for c in chain), "equal devices on IB"
    gates = []
    for j in range(len(chain)):
        yj = yc + j * CHAIN_PITCH
        d.place(cp, xp, yj)
        gate_via(d, xp, yj, cxg)
        d.box("Via1", xp + cxg + 0.25, yj - 0.41, VIA)
        gates.append(yj - 0.41)
        if j < len(chain) - 1:
            x = xp + (cr if j % 2 == 0 else cl)
            d.rect("Metal1", x - 0.08, yj + c_h / 2, x + 0.08, yj + CHAIN_PITCH + c_h / 2)
    x_ref = xp + cl
    d.box("Metal1", x_ref, yc + c_h / 2, 0.29)
    d.vias(x_ref, yc + c_h / 2, "Metal3")
    line(d, ref, x_ref, [yc + c_h / 2], False)
    y_top = yc + (len(chain) - 1) * CHAIN_PITCH
    d.rect("Metal1", xp + cl - 0.08, y_top + c_h - 0.1, xp + cl + 0.08, top + 0.1)
    d.rect("Metal2", xp + cxg + 0.1, min(gates) - 0.2, xp + cxg + 0.4, max(gates) + 0.2)
    x_ib = xp + cxg + 0.25
    assert free_x([x_ib], above, taken, 0.0) == round(x_ib, 3), "the chain's IB line meets a drop above"
    line(d, ib, x_ib, [max(gates)], True, taken)

    # the inverter's pmos, its gate and output on Metal4 from the nmos side
    xq = xp + c_w + 1.0
    cq = pcell("pmos", {"w": um(inv_p[2]["w"]), "l": um(inv_p[2]["l"]), "ng": 1})
    (ql, qr), (qg0, qg1), q_w, q_h = outline(cq)
    assert y_sign < y4 + q_h - 0.15, "the sign line meets the pmos output strip"
    d.place(cq, xq, y4)
    d.rect("GatPoly", xq + qg0, y4 - 0.64, xq + qg1, y4 - 0.18)
    xqg = xq + (qg0 + qg1) / 2
    d.box("Cont", xqg, y4 - 0.41, 0.16)
    d.rect("Metal1", xqg - 0.15, y4 - 1.05, xqg + 0.15, y4 - 0.26)
    d.vias(xqg, y4 - 0.85, "Metal4")
    d.rect("Metal4", xc2 - 0.2, y4 - 1.0, xqg + 0.2, y4 - 0.7)
    d.box("Metal1", xq + qr, y_sign, 0.29)
    d.vias(xq + qr, y_sign, "Metal4")
    d.rect("Metal1", xq + ql - 0.08, y4 + q_h - 0.1, xq + ql + 0.08, top + 0.1)
    # the up sign switch's gate, under the bit pads, up to the sign line
    d.rect("Metal4", xc - 0.15, y4 - 1.05, xc + 0.15, y_sign + 0.15)
    d.rect("Metal4", xc - 0.15, y_sign - 0.15, xq + qr + 0.2, y_sign + 0.15)
    xw_right = xq + q_w + 0.6
    d.rect("NWell", xw, yc - 1.0, xw_right, top + 1.3)

    # strips: substrate below and above the units and switches, the well's tie above the chain
    tap(d, "ptap1", x0, strip_right, bottom)
    tap(d, "ptap1", x0, strip_right, top)
    tap(d, "ntap1", xw + 0.4, xw_right - 0.4, top)
    x_vdd = free_x([xw_right - 1.2], above, taken, 3.0)
    assert x_vdd, "no free line up for the well's tie"
    d.vias(x_vdd, top + 0.5, "Metal3")
    line(d, vdd, x_vdd, [top + 0.5], True, taken)
    found = 0
    for target in ties + [xu]:
        x = free_x([target], above, taken, 1.0)
        if x is not None and x0 + 0.5 < x < strip_right - 0.5:
            d.vias(x, top + 0.5, "Metal3")
            line(d, bulk, x, [top + 0.5], True, taken)
            found += 1
    assert found >= 2, "the substrate strips want two lines up at least"
    return xw_right, bottom - 0.03, top + 1.3


def band(d, devices, groups, y, above=()):
    """One band's groups side by side from X_BANDS, devices on y; gives the right edge, lowest and highest y.
    above: the drops of the band above as [(net, x)], which lines up into its channel keep clear of."""
    x, low, high = X_BANDS, [], []
    for kind, entries, dummies in groups:
        if kind == "pair":
            right, lo, hi = pair(d, devices, entries, dummies, x, y)
        elif kind == "trim":
            right, lo, hi = trim(d, devices, entries, dummies, x, y, above)
        else:
            right, lo, hi = group(d, devices, kind, entries, dummies, x, y)
        low.append(lo)
        high.append(hi)
        x = right + GROUP_GAP
    return x - GROUP_GAP, min(low), max(high)


def squares(devices):
    """MIM squares from FLOORPLAN: {name: (x0, y0, x1, y1, plus, minus)} of each MIM, bottom row at y 0."""
    placed, y = {}, 0.0
    for row in reversed(FLOORPLAN):
        x, height = 0.0, 0.0
        for name in row:
            model, (plus, minus), p = devices[name]
            assert model == "cap_cmim"
            w, l = p["w"] * 1e6, p["l"] * 1e6
            placed[name] = (x, y, x + w, y + l, plus, minus)
            x += w + SQUARE_GAP
            height = max(height, l)
        y += height + SQUARE_GAP
    return placed


def island_x(square, side):
    """Centre of a top plate's Metal5 island in the gap beside its square."""
    x0, _, x1, _, _, _ = square
    return x1 + 1.75 if side == "right" else x0 - 1.75


def links(square):
    """Squares whose bottom plate is the top plate of the square just above it: {lower: (upper, x)}, joined
    across the gap by TopMetal1 and TopVia1 on a tab of the lower plate, with no track."""
    found = {}
    for low, (a0, _, a1, top, _, minus) in square.items():
        for up, (b0, bottom, b1, _, plus, _) in square.items():
            overlap = (max(a0, b0), min(a1, b1))
            if plus == minus and abs(bottom - top - SQUARE_GAP) < 1e-6 and overlap[1] - overlap[0] >= 6.0:
                found[low] = (up, sum(overlap) / 2)
    return found


# a placed band: y of its devices, its right edge, its channel's bottom and top, track y and pin xs by net
Placed = namedtuple("Placed", "y right bottom top tracks pins")


def stack(devices, requests, y_top):
    """Bands and their channels from y_top down, as Placed; requests {band: {net: [x]}} add nets to a
    channel, and so do the lines that a band sends up into the channel above it, as its last tracks."""
    drawn, above = [], ()
    for groups in BANDS:
        scratch = Drawing()
        drawn.append((scratch, *band(scratch, devices, groups, 0.0, above)))
        above = [(net, x) for net, x, _ in scratch.drops]
    plan = []
    for i, (scratch, right, low, high) in enumerate(drawn):
        pins = {}
        for net, x, _ in scratch.drops:
            pins.setdefault(net, []).append(x)
        for net, xs in requests.get(i, {}).items():
            pins.setdefault(net, []).extend(xs)
        for net, x, _ in (drawn[i + 1][0].ups if i + 1 < len(drawn) else []):
            pins.setdefault(net, []).append(x)
        assert not scratch.ups or i > 0, "the top band sends no line up"
        nets = [n for n in FIRST_TRACKS if n in pins] + [n for n in pins if n not in FIRST_TRACKS]
        y = y_top - high
        top = y + low - 0.5
        tracks = {net: top - TRACK / 2 - k * TRACK for k, net in enumerate(nets)}
        bottom = top - len(nets) * TRACK
        plan.append(Placed(y, right, bottom, top, tracks, pins))
        y_top = bottom - 0.8
    return plan


def plate_requests(caps, plan):
    """For each square, the channel and x where its top plate's island and its bottom plate's vias meet
    their nets' tracks: {band: {net: [x]}}."""
    requests = {}

    def choose(net, low, high, x):
        # a channel within the plate's side, where the net has pins nearest x, else nearest the middle
        inside = [i for i, row in enumerate(plan) if row.bottom >= low and row.top <= high]
        assert inside, f"no channel lies beside the plate of {net} between y {low:.1f} and {high:.1f}"
        having = [i for i in inside if net in plan[i].pins]
        if having:
            best = min(having, key=lambda i: min(abs(p - x) for p in plan[i].pins[net]))
        else:
            best = min(inside, key=lambda i: abs(plan[i].bottom + plan[i].top - low - high))
        requests.setdefault(best, {}).setdefault(net, []).append(x)

    linked = links(caps)
    for name, square in caps.items():
        x0, y0, x1, y1, plus, minus = square
        # bottom plate: a track of its net under it, reaching 1 um in
        px0, px1, py0, py1 = x0 - PLATE + 0.5, x1 + PLATE - 0.5, y0 - PLATE + 0.5, y1 + PLATE - 0.5
        under = [row for row in plan if row.bottom >= py0 and row.top <= py1 and minus in row.pins
                 and min(max(row.pins[minus]), px1) - max(min(row.pins[minus]), px0) >= 1.0]
        if not under and name not in linked:
            choose(minus, py0, py1, px0 + 1.0)
        # top plate: an island in the gap at a track's height
        choose(plus, y0 + 2.0, y1 - 3.0, island_x(square, ISLAND_SIDE[name]))
    return requests


def draw(devices):
    caps = [name for row in FLOORPLAN for name in row]
    entries = [e for groups in BANDS for _, names, _ in groups for e in names]
    wanted = [n for n in devices if devices[n][0] == "cap_cmim"]
    wanted = sorted([f"{n}/{k + 1}" if n in FOLD else n for n in devices if n not in wanted
                     for k in range(FOLD.get(n, 1))] + wanted)
    assert sorted(entries + caps) == wanted, "every device is placed once"
    square = squares(devices)
    y_top = max(s[3] for s in square.values()) - 0.5

    # A plate's contact adds a net to a channel, which moves the channels below; add
    # contacts until every plate finds its own, keeping those already added.
    requests = {}
    for _ in range(5):
        plan = stack(devices, requests, y_top)
        more = [(i, net, x) for i, wish in plate_requests(square, plan).items() for net, xs in wish.items()
                for x in xs if x not in requests.get(i, {}).get(net, [])]
        if not more:
            break
        for i, net, x in more:
            requests.setdefault(i, {}).setdefault(net, []).append(x)
    else:
        raise RuntimeError("the plate contacts do not settle in a channel")
    assert plan[-1].bottom >= -PLATE, "the bands reach below the squares"

    d = Drawing()
    drops, ups, above = [], [], ()
    for groups, row in zip(BANDS, plan):
        band(d, devices, groups, row.y, above)
        drops.append(d.drops)
        ups.append(d.ups)
        above = [(net, x) for net, x, _ in d.drops]
        d.drops, d.ups = [], []
    check_drops(drops)
    channels(d, plan, drops, trunks(plan, drops, ups), ups)
    plates(d, devices, square, plan)
    quiet(d, square)
    return d


def check_drops(drops):
    """Drops of one band run side by side down to the channel, so none may come near another."""
    for band_drops in drops:
        xs = sorted((x, net) for net, x, _ in band_drops)
        for (xa, na), (xb, nb) in zip(xs, xs[1:]):
            assert xb - xa > 0.6 or (na == nb and xb - xa < 1e-6), f"drops of {na} and {nb} meet at x {xa:.2f}"


def trunks(plan, drops, ups=None):
    """A Metal3 trunk for each net that more than one channel holds, in the free column that adds the least
    track to its channels; the nets of TRUNKS_FIRST choose first."""
    # every drop is a Metal3 segment from its band down to its track, every line up from its band to its track
    # in the channel above
    taken = [(x, row.tracks[net] - 0.2, top, net) for row, band_drops in zip(plan, drops) for net, x, top in band_drops]
    taken += [(x, low, plan[i - 1].tracks[net] + 0.2, net)
              for i, band_ups in enumerate(ups or []) for net, x, low in band_ups]
    channels = {}
    for i, row in enumerate(plan):
        for net in row.tracks:
            channels.setdefault(net, []).append(i)
    nets = [n for n in TRUNKS_FIRST if len(channels.get(n, [])) > 1]
    nets += sorted((n for n in channels if len(channels[n]) > 1 and n not in nets), key=lambda n: -len(channels[n]))
    left = min(x for x, *_ in taken) - 2.0
    right = max(max(xs) for row in plan for xs in row.pins.values()) + 2.0
    grid = np.arange(round(left, 1), right, 0.1)
    placed = {}
    for net in nets:
        ys = [plan[i].tracks[net] for i in channels[net]]
        low, high = min(ys) - 0.2, max(ys) + 0.2
        # a trunk may also run down one of its own net's drops, but not beside one
        candidates = np.concatenate([grid, [x for x, _, _, other in taken if other == net]])
        free = np.ones(len(candidates), bool)
        for x, y0, y1, other in taken:
            if y0 < high + 0.25 and y1 > low - 0.25:
                free &= (np.abs(candidates - x) > 0.65) | ((other == net) & (candidates == x))
        assert free.any(), f"no free column for the trunk of {net}"
        cost = np.zeros(len(candidates))
        for i in channels[net]:
            pins = plan[i].pins[net]
            cost += np.maximum(min(pins) - candidates, 0) + np.maximum(candidates - max(pins), 0)
        x = float(candidates[free][np.argmin(cost[free])])
        placed[net] = x
        taken.append((x, low, high, net))
    return placed


def channels(d, plan, drops, trunks, ups=None):
    """Each band's drops down to their tracks and lines up to the channel above, the tracks, the trunks between
    channels and the port labels; a port with no track is labelled on its pad in the band."""
    spans = {}
    for i, (row, band_drops) in enumerate(zip(plan, drops)):
        for net, x, top in band_drops:
            y = row.tracks[net]
            d.rect("Metal3", x - 0.15, y - 0.2, x + 0.15, top)
            d.box("Via3", x, y, VIA)
            d.via3.append((net, x, y))
        for net, x, low in (ups or [[]] * len(plan))[i]:
            y = plan[i - 1].tracks[net]
            d.rect("Metal3", x - 0.15, low, x + 0.15, y + 0.2)
            d.box("Via3", x, y, VIA)
            d.via3.append((net, x, y))
        for net, y in row.tracks.items():
            xs = row.pins[net] + ([trunks[net]] if net in trunks else [])
            d.rect("Metal4", min(xs) - 0.4, y - TRACK_W / 2, max(xs) + 0.4, y + TRACK_W / 2)
            spans.setdefault(net, []).append((y, min(xs) - 0.4, max(xs) + 0.4))
    for net, x in trunks.items():
        ys = [y for y, _, _ in spans[net]]
        d.rect("Metal3", x - 0.15, min(ys) - 0.2, x + 0.15, max(ys) + 0.2)
        for y in ys:
            d.box("Via3", x, y, VIA)
            d.via3.append((net, x, y))
    for net in PORTS:
        assert net in spans or net in d.pads, f"port {net} has no track"
        if net in spans:
            y, x0, _ = max(spans[net])
            x = x0 + 0.4
        else:
            x, y = d.pads[net]
        d.top.add(gdstk.Label(net, (x, y), layer=TEXT["Metal4"][0], texttype=TEXT["Metal4"][1]))
    d.spans = spans


def plates(d, devices, square, plan):
    """The squares, Via4 from their nets' tracks up to each bottom plate (or a link to the square above), and
    each top plate out through TopMetal1 and TopVia1 to a Metal5 island in the gap, Via4 down to its net's
    track."""
    linked, islands = links(square), []
    for name, (x0, y0, x1, y1, plus, minus) in square.items():
        d.place(pcell("cmim", {"w": um(devices[name][2]["w"]), "l": um(devices[name][2]["l"])}), x0, y0)
        # bottom plate: along each track of its net that runs under it, clear of the track's Via3
        px0, px1, py0, py1 = x0 - PLATE + 0.4, x1 + PLATE - 0.4, y0 - PLATE + 0.4, y1 + PLATE - 0.4
        made = 0
        for y, t0, t1 in d.spans.get(minus, []):
            if not py0 <= y <= py1:
                continue
            lo, hi = max(t0 + 0.3, px0), min(t1 - 0.3, px1)
            taken = [x for net, x, yv in d.via3 if net == minus and abs(yv - y) < 1e-6]
            x = lo
            while x <= hi:
                if all(abs(x - xt) > 0.5 for xt in taken):
                    d.box("Via4", x, y, VIA)
                    made += 1
                    x += STITCH
                else:
                    x += 0.2
        if name in linked:
            # tab up from the plate; the link keeps TM1.b from this square's own top plate
            xl = linked[name][1]
            d.rect("Metal5", xl - 1.0, y1 + PLATE - 0.1, xl + 1.0, y1 + 2.8)
            d.box("TopVia1", xl, y1 + 2.35, 0.42)
            d.rect("TopMetal1", xl - 1.0, y1 + 1.72, xl + 1.0, y1 + SQUARE_GAP + 1.0)
        else:
            assert made, f"{name}: no track of {minus} runs under its bottom plate"
        # top plate: TopMetal1 out to an island on the track of its net in the gap
        side = ISLAND_SIDE[name]
        xi = island_x((x0, y0, x1, y1, plus, minus), side)
        found = [y for y, t0, t1 in d.spans.get(plus, []) if t0 <= xi - 0.3 and xi + 0.3 <= t1
                 and y0 + 2.0 <= y <= y1 - 3.0]
        assert found, f"{name}: no track of {plus} reaches its island"
        y = found[0]
        assert all(net == plus or abs(x - xi) > 2.0 or abs(yo - y) > 4.0 for net, x, yo in islands), \
            f"{name}: its island meets another net's in the gap"
        islands.append((plus, xi, y))
        d.rect("Metal5", xi - 0.5, y - 0.3, xi + 0.5, y + 1.2)
        d.box("Via4", xi, y, VIA)
        d.box("TopVia1", xi, y + 0.75, 0.42)
        if side == "right":
            d.rect("TopMetal1", x1 - 1.0, y - 0.25, xi + 0.7, y + 1.75)
        else:
            d.rect("TopMetal1", xi - 0.7, y - 0.25, x0 + 1.0, y + 1.75)


def quiet(d, square):
    """No transistor or tie lies under a square outside QUIET."""
    for name, (x0, y0, x1, y1, _, _) in square.items():
        if name in QUIET:
            continue
        for ref in d.top.references:
            if ref.cell.name.startswith("cmim"):
                continue
            (a0, b0), (a1, b1) = ref.bounding_box()
            assert a1 <= x0 - PLATE or a0 >= x1 + PLATE or b1 <= y0 - PLATE or b0 >= y1 + PLATE, \
                f"{ref.cell.name} at ({a0:.1f}, {b0:.1f}) lies under {name}"


if __name__ == "__main__":
    kit.build(TOP, SCHEMATIC, PNG, draw)
