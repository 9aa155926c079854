import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

# GDS numbers from the layer properties of the kit's KLayout technology
# (ihp-sg13g2 libs.tech/klayout, names as Activ.drawing, nSD.block, ...)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# The kit's KLayout DRC derives its layers so: N+ Activ is Activ outside pSD
# and nSD.block, P+ Activ is Activ inside pSD, and PWell is everything outside
# NWell and PWell.block. A substrate tie is P+ Activ in PWell. nSD (7/0) takes
# no part in these derivations.

# SG13G2 layout rules, section 7.2
LU_B_UM = 20.0
# distance is found to the database grid
LU_B_TOLERANCE_UM = 0.001
# points times edges held at once
CHUNK = 2_000_000


class RuleError(RuntimeError):
    pass


@dataclass(frozen=True)
class SpaceRule:
    name: str
    layer: str
    width_um: float  # a line wider than this
    run_um: float  # beside a parallel run longer than this
    space_um: float  # keeps at least this space


# SG13G2 layout rules, sections 5.16 (M1.e, M1.f), 5.17 (Mn.e, Mn.f) and 5.25 (TM2.bR)
SPACE_RULES = [
    SpaceRule("metal1_wide_space", "Metal1", 0.3, 1.0, 0.22),
    SpaceRule("metal1_very_wide_space", "Metal1", 10.0, 10.0, 0.6),
    *[
        rule
        for n in range(2, 6)
        for rule in (
            SpaceRule(f"metal{n}_wide_space", f"Metal{n}", 0.39, 1.0, 0.24),
            SpaceRule(f"metal{n}_very_wide_space", f"Metal{n}", 10.0, 10.0, 0.6),
        )
    ],
    SpaceRule("topmetal2_wide_space", "TopMetal2", 5.0, 50.0, 5.0),
]


@dataclass
class Result:
    name: str
    worst: float | None  # None when the layout holds nothing the rule applies to
    limit: float
    at_most: bool
    where: tuple[float, float] | None = None
    note: str = ""

    @property
    def violation(self):
        # 0.1 nm is finer than any database grid and absorbs float rounding
        if self.worst is None:
            return False
        if self.at_most:
            return self.worst > self.limit + 1e-4
        return self.worst < self.limit - 1e-4

    def line(self):
        value = "none" if self.worst is None else "inf" if math.isinf(self.worst) else f"{self.worst:.3f}"
        bound = "at most" if self.at_most else "at least"
        verdict = "VIOLATION" if self.violation else "pass"
        where = "" if self.where is None else f" at ({self.where[0]:.3f}, {self.where[1]:.3f})"
        note = f" ({self.note})" if self.note else ""
        return f"{self.name}_worst_um = {value}  limit {self.limit:g} {bound}  {verdict}{where}{note}"


def read_cell(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from error
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = " ".join(top.name for top in tops) or "none"
        raise RuleError(f"{path} has {len(tops)} top cells ({names}); name one with --cell")
    return layout, tops[0]


def region(layout, cell, layer):
    """Shapes of one layer in the cell and all below it, merged."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def edge_arrays(edges, dbu):
    """Start and end points of each edge in um."""
    rows = [(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in edges.each()]
    points = np.array(rows, dtype=float).reshape(-1, 4) * dbu
    return points[:, :2], points[:, 2:]


def distance_to_edges(points, starts, ends):
    """Distance from each point to the nearest of the edges."""
    ax, ay = starts.T
    dx, dy = (ends - starts).T
    length2 = dx**2 + dy**2
    nearest = np.empty(len(points))
    step = max(1, CHUNK // len(starts))
    for first in range(0, len(points), step):
        px = points[first : first + step, 0, None] - ax
        py = points[first : first + step, 1, None] - ay
        t = np.clip((px * dx + py * dy) / length2, 0.0, 1.0)
        nearest[first : first + step] = np.sqrt(((px - t * dx) ** 2 + (py - t * dy) ** 2).min(1))
    return nearest


def trapezoids(area, dbu):
    """The area as trapezoids with horizontal bases: rows of y0, y1, xl0, xr0, xl1, xr1 in um."""
    rows = []
    for polygon in area.decompose_trapezoids_to_region().each():
        points = [(p.x, p.y) for p in polygon.each_point_hull()]
        bottom = min(y for _, y in points)
        top = max(y for _, y in points)
        low = [x for x, y in points if y == bottom]
        high = [x for x, y in points if y == top]
        rows.append((bottom, top, min(low), max(low), min(high), max(high)))
    return np.array(rows, dtype=float).reshape(-1, 6) * dbu


def corners(cells):
    y0, y1, xl0, xr0, xl1, xr1 = cells.T
    return np.stack(
        [np.stack([xl0, y0], -1), np.stack([xr0, y0], -1), np.stack([xr1, y1], -1), np.stack([xl1, y1], -1)], 1
    )


def halve(cells):
    """Cut each trapezoid across its longer dimension."""
    y0, y1, xl0, xr0, xl1, xr1 = cells.T
    ym, xlm, xrm = (y0 + y1) / 2, (xl0 + xl1) / 2, (xr0 + xr1) / 2
    xmb, xmt = (xl0 + xr0) / 2, (xl1 + xr1) / 2
    tall = (y1 - y0) >= np.maximum(xr0 - xl0, xr1 - xl1)
    lower = np.stack([y0, ym, xl0, xr0, xlm, xrm], 1)
    upper = np.stack([ym, y1, xlm, xrm, xl1, xr1], 1)
    left = np.stack([y0, y1, xl0, xmb, xl1, xmt], 1)
    right = np.stack([y0, y1, xmb, xr0, xmt, xr1], 1)
    return np.concatenate([np.where(tall[:, None], lower, left), np.where(tall[:, None], upper, right)])


def farthest_point(cells, starts, ends, tolerance=LU_B_TOLERANCE_UM):
    """Largest distance from any point of the cells to the nearest edge, and where.

    Branch and bound: distance is 1-Lipschitz, so no point of a cell lies farther
    than d(centre) + radius. Cells that cannot beat the best found by more than
    the tolerance are dropped, the rest are halved.
    """
    vertices = corners(cells).reshape(-1, 2)
    distance = distance_to_edges(vertices, starts, ends)
    best = distance.max()
    where = vertices[distance.argmax()]
    while len(cells):
        vertices = corners(cells)
        centre = vertices.mean(1)
        radius = np.sqrt(((vertices - centre[:, None, :]) ** 2).sum(-1)).max(1)
        distance = distance_to_edges(centre, starts, ends)
        if distance.max() > best:
            best = distance.max()
            where = centre[distance.argmax()]
        cells = halve(cells[distance + radius > best + tolerance])
    return float(best), (float(where[0]), float(where[1]))


def lu_b(layout, cell):
    """Largest distance from any part of N+ Activ in PWell to a substrate tie."""
    activ = region(layout, cell, ACTIV)
    if activ.is_empty():
        raise RuleError(f"LU.b: cell {cell.name} has no Activ ({ACTIV[0]}/{ACTIV[1]})")
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    pwell_block = region(layout, cell, PWELL_BLOCK)
    n_plus = activ - psd - region(layout, cell, NSD_BLOCK)
    p_plus = activ & psd
    n_plus_in_pwell = n_plus - nwell - pwell_block
    ties = p_plus - nwell - pwell_block
    if n_plus_in_pwell.is_empty():
        raise RuleError(f"LU.b: cell {cell.name} has no N+ Activ outside NWell")
    if ties.is_empty():
        return Result("lu_b", math.inf, LU_B_UM, at_most=True, note="no substrate tie")
    starts, ends = edge_arrays(ties.edges(), layout.dbu)
    worst, where = farthest_point(trapezoids(n_plus_in_pwell, layout.dbu), starts, ends)
    return Result("lu_b", worst, LU_B_UM, at_most=True, where=where)


def directions(starts, ends):
    """Unit direction of each edge, rounded so that parallel edges share one."""
    vector = ends - starts
    return np.round(vector / np.sqrt((vector**2).sum(1))[:, None], 9) + 0.0


def facing_space(sides, edges, run_um):
    """Smallest space from a side to an edge that faces it over a run longer than run_um.

    KLayout runs the edges of merged polygons clockwise, so the outside of an
    edge lies on its left. A neighbour faces a side when it runs the other way,
    lies on the side's left, and their projections on the side overlap by more
    than the run.
    """
    a, b = sides
    c, d = edges
    side_direction = directions(a, b)
    edge_direction = directions(c, d)
    best, where = None, None
    for u in np.unique(side_direction, axis=0):
        n = np.array([-u[1], u[0]])
        mine = (side_direction == u).all(1)
        facing = (edge_direction == -u + 0.0).all(1)
        if not facing.any():
            continue
        # positions along the side's direction and out from it
        a_along, b_along, a_out = a[mine] @ u, b[mine] @ u, a[mine] @ n
        c_along, d_along, c_out = c[facing] @ u, d[facing] @ u, c[facing] @ n
        low_far, high_far = np.minimum(c_along, d_along), np.maximum(c_along, d_along)
        step = max(1, CHUNK // len(c_out))
        for first in range(0, len(a_out), step):
            part = slice(first, first + step)
            space = c_out[None, :] - a_out[part, None]
            low = np.maximum(a_along[part, None], low_far[None, :])
            high = np.minimum(b_along[part, None], high_far[None, :])
            # strict limits on the run, kept off float rounding by 0.1 nm
            space = np.where((space > 1e-4) & (high - low > run_um + 1e-4), space, np.inf)
            i, j = np.unravel_index(space.argmin(), space.shape)
            if np.isfinite(space[i, j]) and (best is None or space[i, j] < best):
                best = float(space[i, j])
                middle = u * (low[i, j] + high[i, j]) / 2 + n * (a_out[first + i] + best / 2)
                where = (float(middle[0]), float(middle[1]))
    return best, where


def wide_space(layout, cell, rule):
    """Smallest space beside the parts of a layer wider than the rule's width."""
    layer = METALS[rule.layer]
    metal = region(layout, cell, layer)
    if metal.is_empty():
        raise RuleError(f"{rule.name}: cell {cell.name} has no {rule.layer} ({layer[0]}/{layer[1]})")
    width = round(rule.width_um / layout.dbu)
    if width % 2:
        raise RuleError(f"{rule.name}: width {rule.width_um} um is an odd number of database units")
    # opening by the width keeps only the parts wider than it
    wide = metal.sized(-(width // 2)).sized(width // 2) & metal
    sides = wide.edges() & metal.edges()
    if sides.is_empty():
        return Result(rule.name, None, rule.space_um, at_most=False, note=f"no line wider than {rule.width_um:g} um")
    space, where = facing_space(edge_arrays(sides, layout.dbu), edge_arrays(metal.edges(), layout.dbu), rule.run_um)
    if space is None:
        return Result(
            rule.name, None, rule.space_um, at_most=False, note=f"no neighbour over a run above {rule.run_um:g} um"
        )
    return Result(rule.name, space, rule.space_um, at_most=False, where=where)


def measure(path, cell_name=None, metals=tuple(METALS)):
    """Every rule's result, and the reasons of those that could not be measured."""
    layout, cell = read_cell(path, cell_name)
    results, errors = [], []
    for check in [lambda: lu_b(layout, cell)] + [
        (lambda rule=rule: wide_space(layout, cell, rule)) for rule in SPACE_RULES if rule.layer in metals
    ]:
        try:
            results.append(check())
        except RuleError as error:
            errors.append(str(error))
    return results, errors


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m layout.rules",
        description="Measure LU.b and the wide-metal spacing rules of SG13G2 on a GDS.",
        epilog="Exits 1 on a violation and 2 when a rule cannot be measured.",
    )
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell to measure (default: the only top cell)")
    parser.add_argument(
        "--metals", default=",".join(METALS), help="metal layers that must be present and are measured"
    )
    args = parser.parse_args(argv)
    metals = [name for name in args.metals.split(",") if name]
    unknown = [name for name in metals if name not in METALS]
    if unknown or not metals:
        parser.error(f"--metals takes names among {', '.join(METALS)}")
    try:
        results, errors = measure(args.gds, args.cell, metals)
    except RuleError as error:
        print(f"layout.rules: error: {error}", file=sys.stderr)
        return 2
    for result in results:
        print(result.line())
    for error in errors:
        print(f"layout.rules: error: {error}", file=sys.stderr)
    if errors:
        return 2
    return 1 if any(result.violation for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
