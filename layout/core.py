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
from collections import namedtuple

import gdstk
import numpy as np

SCHEMATIC = ["spice/core.spice", "spice/input_stage.spice", "spice/gain_n.spice",
             "spice/gain_p.spice", "spice/output_stage.spice", "spice/heavy.spice"]
TOP = "scumble_core"
BUILD = "build/layout"
PNG = "doc/core.png"
PORTS = ["INP", "INN", "OUT", "IB", "HEAVY", "VDD", "VSS"]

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
]
# track order in a channel, top first; the rest follow in the order met
FIRST_TRACKS = ["N1", "OUT"]
# nets whose trunks choose their columns first
TRUNKS_FIRST = ["N1", "N3", "N2", "N1D", "OUT"]

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
          "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0),
          "NWell": (31, 0)}
TEXT = {"Metal4": (50, 25)}
VIA = 0.19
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
        self.drops = []
        self.via3 = []
        self.spans = {}

    def rect(self, layer, x0, y0, x1, y1):
        grid = lambda v: round(v / 0.005) * 0.005
        self.top.add(gdstk.rectangle((grid(x0), grid(y0)), (grid(x1), grid(y1)), *LAYERS[layer]))

    def box(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, cell, x, y):
        if cell not in self.cells:
            self.cells.append(cell)
        self.top.add(gdstk.Reference(cell, (x, y)))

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


def band(d, devices, groups, y):
    """One band's groups side by side from X_BANDS, devices on y; gives the right edge, lowest and highest y."""
    x, low, high = X_BANDS, [], []
    for kind, entries, dummies in groups:
        if kind == "pair":
            right, lo, hi = pair(d, devices, entries, dummies, x, y)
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
    channel."""
    plan = []
    for i, groups in enumerate(BANDS):
        scratch = Drawing()
        right, low, high = band(scratch, devices, groups, 0.0)
        pins = {}
        for net, x, _ in scratch.drops:
            pins.setdefault(net, []).append(x)
        for net, xs in requests.get(i, {}).items():
            pins.setdefault(net, []).extend(xs)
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
    drops = []
    for groups, row in zip(BANDS, plan):
        band(d, devices, groups, row.y)
        drops.append(d.drops)
        d.drops = []
    check_drops(drops)
    channels(d, plan, drops, trunks(plan, drops))
    plates(d, devices, square, plan)
    quiet(d, square)
    return d


def check_drops(drops):
    """Drops of one band run side by side down to the channel, so none may come near another."""
    for band_drops in drops:
        xs = sorted((x, net) for net, x, _ in band_drops)
        for (xa, na), (xb, nb) in zip(xs, xs[1:]):
            assert xb - xa > 0.6 or (na == nb and xb - xa < 1e-6), f"drops of {na} and {nb} meet at x {xa:.2f}"


def trunks(plan, drops):
    """A Metal3 trunk for each net that more than one channel holds, in the free column that adds the least
    track to its channels; the nets of TRUNKS_FIRST choose first."""
    # every drop is a Metal3 segment from its band down to its track
    taken = [(x, row.tracks[net] - 0.2, top, net) for row, band_drops in zip(plan, drops) for net, x, top in band_drops]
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


def channels(d, plan, drops, trunks):
    """Each band's drops down to their tracks, the tracks, the trunks between channels and the port labels."""
    spans = {}
    for row, band_drops in zip(plan, drops):
        for net, x, top in band_drops:
            y = row.tracks[net]
            d.rect("Metal3", x - 0.15, y - 0.2, x + 0.15, top)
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
        assert net in spans, f"port {net} has no track"
        y, x0, _ = max(spans[net])
        d.top.add(gdstk.Label(net, (x0 + 0.4, y), layer=TEXT["Metal4"][0], texttype=TEXT["Metal4"][1]))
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


def plot(cell, path):
    """A drawing of the main layers, for the documents; the squares as outlines over the devices."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    shown = [("NWell", "#e8e0c8"), ("Activ", "#3c9a3c"), ("GatPoly", "#c83232"), ("Metal1", "#3264c8"),
             ("Metal2", "#8c50c8"), ("Metal3", "#c8a032"), ("Metal4", "#32a0a0"), ("Metal5", "#a0a0a0"),
             ("TopMetal1", "#505050")]
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(8, 8 * (y1 - y0) / (x1 - x0) + 0.4), dpi=110)
    for layer, colour in shown:
        polygons = cell.get_polygons(layer=LAYERS[layer][0], datatype=LAYERS[layer][1])
        if layer in ("Metal5", "TopMetal1"):
            axes.add_collection(PolyCollection([p.points for p in polygons], edgecolor=colour, linewidth=0.6,
                                               facecolor=colour if layer == "Metal5" else "none",
                                               alpha=0.12 if layer == "Metal5" else 0.6))
        else:
            axes.add_collection(PolyCollection([p.points for p in polygons], facecolor=colour, edgecolor="none",
                                               alpha=0.7))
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
