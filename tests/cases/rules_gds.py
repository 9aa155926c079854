import klayout.db as db

from layout.rules import ACTIV, METALS, NWELL, PSD

DBU_UM = 0.001


def write_gds(path, shapes, cell="scumble_core"):
    """Boxes in um, given as {(layer, datatype): [(x0, y0, x1, y1), ...]}, in one top cell."""
    layout = db.Layout()
    layout.dbu = DBU_UM
    top = layout.create_cell(cell)
    for (layer, datatype), boxes in shapes.items():
        index = layout.layer(layer, datatype)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def merge(*parts):
    shapes = {}
    for part in parts:
        for layer, boxes in part.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


def tie(x0, y0, x1, y1):
    """A substrate tie: P+ Activ with its pSD."""
    return {ACTIV: [(x0, y0, x1, y1)], PSD: [(x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)]}


def n_plus(x0, y0, x1, y1):
    return {ACTIV: [(x0, y0, x1, y1)]}


def n_well(x0, y0, x1, y1):
    return {NWELL: [(x0, y0, x1, y1)]}


def metal(name, *boxes):
    return {METALS[name]: list(boxes)}


def small_pads():
    """A 0.3 um pad on every metal layer, far from anything, so that each layer is present."""
    return merge(*[metal(name, (-50 - 10 * n, -50, -49.7 - 10 * n, -49.7)) for n, name in enumerate(METALS)])
