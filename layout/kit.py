"""Rule constants, the schematic reader, the kit's PCells and standard cells, and the plot, shared by the layout
scripts of scumble's blocks."""

import json
import os
import re
import subprocess
import tempfile

import gdstk

BUILD = "build/layout"
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
          "TopMetal2": (134, 0), "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0),
          "TopVia1": (125, 0), "TopVia2": (133, 0),
          "NWell": (31, 0), "pSD": (14, 0)}
# text purpose, which the kit's Magic reads as a port label inside a leaf cell
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}
VIA = 0.19          # Via1 to Via4
GRID = 0.005
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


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


def stdcell(name):
    """A kit standard cell from the kit's own GDS, with its polygons and pin labels, flattened."""
    if name not in stdcell.made:
        if stdcell.library is None:
            stdcell.library = gdstk.read_gds(os.path.join(os.environ["PDK_ROOT"], STDCELLS))
        found = [c for c in stdcell.library.cells if c.name == name]
        if not found:
            raise RuntimeError(f"no cell {name} in the kit's standard-cell GDS")
        stdcell.made[name] = found[0].copy(name).flatten()
    return stdcell.made[name]


stdcell.made = {}
stdcell.library = None


def count(rows):
    """Fingers drawn of each device, over rows of (device, ...) entries."""
    drawn = {}
    for entries in rows:
        for name, *_ in entries:
            drawn[name] = drawn.get(name, 0) + 1
    return drawn


def build(top, schematic, png, draw):
    """Draws the block from its schematic's devices, writes its GDS and its drawing, and prints its size."""
    devices = flatten(read_schematic(schematic), top)
    d = draw(devices)
    width, height = d.write()
    plot(d.top, png)
    print(f"{top}: {width:.1f} um x {height:.1f} um, {width * height:.0f} um2")


def outline(cell):
    """A one-finger PCell's strip centres, its gate's left and right edges and its active's width and height."""
    strips = sorted({round(p.bounding_box()[0][0] + 0.08, 3) for p in cell.polygons
                     if (p.layer, p.datatype) == LAYERS["Metal1"]})
    (g0, _), (g1, _) = next(p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == LAYERS["GatPoly"])
    _, (width, height) = max((p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == LAYERS["Activ"]),
                             key=lambda box: box[1][0] * box[1][1])
    assert len(strips) == 2, "one finger"
    return strips, (g0, g1), width, height


def tie_dummy(d, x0, y_row, cell):
    """A dummy finger's gate, drain and source on one Metal1 bar under its active."""
    (left, right), (g0, g1), _, _ = outline(cell)
    d.rect("GatPoly", x0 + g0, y_row - 0.64, x0 + g1, y_row - 0.18)
    d.box("Cont", x0 + (g0 + g1) / 2, y_row - 0.41, 0.16)
    d.rect("Metal1", x0 + left - 0.08, y_row - 0.56, x0 + right + 0.08, y_row - 0.26)
    for xs in (x0 + left, x0 + right):
        d.rect("Metal1", xs - 0.08, y_row - 0.56, xs + 0.08, y_row + 0.2)


def joined(items, k):
    """Finger k of a row of (device, model, nets, ...) shares a gate bar with finger k - 1."""
    return k > 0 and "dummy" not in (items[k][0], items[k - 1][0]) and items[k][2][1] == items[k - 1][2][1]


def lone(items, k):
    """Finger k has a gate bar of its own, with its contact beside it."""
    return items[k][0] != "dummy" and not joined(items, k) and not (k + 1 < len(items) and joined(items, k + 1))


def gate_groups(items):
    """The fingers of a row that share one gate bar, as lists of indices; dummies in none."""
    groups = []
    for k in range(len(items)):
        if joined(items, k):
            groups[-1].append(k)
        elif items[k][0] != "dummy":
            groups.append([k])
    return groups


def gate_span(placed, group, side="left"):
    """A group's gate bar from g0 to g1 and its contact at xc, over placed [(x, cell)]: in the middle gap of a
    group of several fingers, beside a lone finger on its side."""
    first, last = placed[group[0]], placed[group[-1]]
    g0 = first[0] + outline(first[1])[1][0]
    g1 = last[0] + outline(last[1])[1][1]
    if len(group) > 1:
        k = group[len(group) // 2]
        xc = (placed[k - 1][0] + outline(placed[k - 1][1])[2] + placed[k][0]) / 2
    elif side == "right":
        xc = first[0] + outline(first[1])[2] + 0.45
        g1 = xc + 0.15
    else:
        xc = first[0] - 0.45
        g0 = xc - 0.15
    return g0, g1, xc


def gate_bar(d, g0, g1, xc, y_row):
    """A poly bar under a row's gates from g0 to g1, with one contact and its Metal1 pad at xc; gives the pad's
    height."""
    d.rect("GatPoly", g0, y_row - 0.64, g1, y_row - 0.18)
    d.box("Cont", xc, y_row - 0.41, 0.16)
    d.box("Metal1", xc, y_row - 0.41, 0.26)
    return y_row - 0.41


class Drawing:
    """A top cell under construction, on the 5 nm grid, and the cells that it places."""

    def __init__(self, name):
        self.top = gdstk.Cell(name)
        self.cells = []

    def rect(self, layer, x0, y0, x1, y1):
        grid = lambda v: round(v / GRID) * GRID
        self.top.add(gdstk.rectangle((grid(x0), grid(y0)), (grid(x1), grid(y1)), *LAYERS[layer]))

    def box(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, cell, x, y, rotation=0, x_reflection=False):
        if cell not in self.cells:
            self.cells.append(cell)
        self.top.add(gdstk.Reference(cell, (x, y), rotation=rotation, x_reflection=x_reflection))

    def vias(self, x, y, top, pad=0.4):
        """Vias from Metal1 at (x, y) up to the metal top, a square pad on each metal above Metal1."""
        for k in range(1, int(top[-1])):
            self.box(f"Via{k}", x, y, VIA)
            self.box(f"Metal{k + 1}", x, y, pad)

    def label(self, net, x, y, layer):
        self.top.add(gdstk.Label(net, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))

    def write(self):
        """The top cell and every cell that it places into build/layout/NAME.gds; gives its width and height."""
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.top, *self.cells)
        os.makedirs(BUILD, exist_ok=True)
        library.write_gds(os.path.join(BUILD, self.top.name + ".gds"))
        (x0, y0), (x1, y1) = self.top.bounding_box()
        return x1 - x0, y1 - y0


def plot(cell, path, outlined=("Metal5", "TopMetal1", "TopMetal2")):
    """A drawing of the main layers, for the documents; the layers outlined as outlines over the devices."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    shown = [("NWell", "#e8e0c8"), ("Activ", "#3c9a3c"), ("GatPoly", "#c83232"), ("Metal1", "#3264c8"),
             ("Metal2", "#8c50c8"), ("Metal3", "#c8a032"), ("Metal4", "#32a0a0"), ("Metal5", "#a0a0a0"),
             ("TopMetal1", "#505050"), ("TopMetal2", "#c85020")]
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(8, 8 * (y1 - y0) / (x1 - x0) + 0.4), dpi=110)
    for layer, colour in shown:
        polygons = cell.get_polygons(layer=LAYERS[layer][0], datatype=LAYERS[layer][1])
        if layer in outlined:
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
    axes.set_title(f"{cell.name}, {x1 - x0:.0f} x {y1 - y0:.0f} um (make layout)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
