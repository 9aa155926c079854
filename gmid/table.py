"""Lookups in the gm/ID and flicker tables that gmid.sweep writes.

Every lookup is at VDS = 0.3 V with the bulk on the source. Voltages are
magnitudes, so a PMOS VGS is its VSG. Between two tabulated lengths a figure
is interpolated in log L (and in log of the figure where it is positive).
A figure outside the tables raises TableError.
"""

import csv
import math
from pathlib import Path

import numpy as np

from gmid.sweep import (CORNERS, DEVICES, FLICKER_COLUMNS, LENGTHS_UM, NOISE_GM_ID,
                        TABLE_COLUMNS, VGS_STEP, SweepError, monotonic_branch, sweep_points)

FOLDER = Path(__file__).resolve().parent.parent / "build" / "gmid"
MINIMUM_WIDTH_UM = 0.15

_cache = {}


class TableError(ValueError):
    pass


def _check_key(device, corner):
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}, expected one of {sorted(DEVICES)}")
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner!r}, expected one of {sorted(CORNERS)}")


def read_csv(path, columns):
    """Read a table strictly: exact header, every field present and numeric."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: table missing (run python -m gmid.sweep)")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != list(columns):
            raise TableError(f"{path}: header {header} is not {list(columns)}")
        rows = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(columns):
                raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
            row = {}
            for name, field in zip(columns, fields):
                if name == "device":
                    row[name] = field
                    continue
                try:
                    value = float(field)
                except ValueError:
                    raise TableError(f"{path}:{number}: {name} is not a number: {field!r}") from None
                if not math.isfinite(value):
                    raise TableError(f"{path}:{number}: {name} is not finite")
                row[name] = value
            rows.append(row)
    if not rows:
        raise TableError(f"{path}: no rows")
    return rows


def _load(path, columns):
    path = Path(path)
    try:
        stamp = path.stat().st_mtime_ns
    except FileNotFoundError:
        raise TableError(f"{path}: table missing (run python -m gmid.sweep)") from None
    key = (str(path), stamp)
    if key not in _cache:
        _cache[key] = read_csv(path, columns)
    return _cache[key]


def curves(device, corner, folder=None):
    """{length_um: {column: array}} on the falling gm/ID branch of each length."""
    _check_key(device, corner)
    rows = _load(Path(folder or FOLDER) / f"{device}_{corner}.csv", TABLE_COLUMNS)
    _check_lengths({row["length_um"] for row in rows}, f"{device}_{corner}.csv")
    grid = np.arange(sweep_points()) * VGS_STEP
    result = {}
    for length in sorted({row["length_um"] for row in rows}):
        curve = [row for row in rows if row["length_um"] == length]
        vgs = np.array([row["vgs_V"] for row in curve])
        if vgs.shape != grid.shape or np.max(np.abs(vgs - grid)) > 1e-6:
            raise TableError(f"{device}_{corner}.csv L={length}: VGS is not the sweep grid "
                             f"({len(vgs)} points, expected {len(grid)})")
        gm_id = np.array([row["gm_id_per_V"] for row in curve])
        try:
            start, stop = monotonic_branch(gm_id)
        except SweepError as error:
            raise TableError(f"{device}_{corner}.csv L={length}: {error}") from None
        result[length] = {name: np.array([row[name] for row in curve[start:stop]])
                          for name in TABLE_COLUMNS}
    return result


def _check_lengths(lengths, what):
    expected = set(LENGTHS_UM)
    if lengths != expected:
        missing = sorted(expected - lengths)
        extra = sorted(lengths - expected)
        raise TableError(f"{what}: lengths missing {missing}, unexpected {extra}")


def _at_length(table, length_um, value_of, logarithmic, what):
    lengths = sorted(table)
    if not lengths[0] * (1 - 1e-9) <= length_um <= lengths[-1] * (1 + 1e-9):
        raise TableError(f"{what}: L = {length_um} um outside {lengths[0]} to {lengths[-1]} um")
    for length in lengths:
        if math.isclose(length, length_um, rel_tol=1e-9):
            return value_of(table[length])
    upper = next(length for length in lengths if length > length_um)
    lower = lengths[lengths.index(upper) - 1]
    low, high = value_of(table[lower]), value_of(table[upper])
    fraction = math.log(length_um / lower) / math.log(upper / lower)
    if logarithmic:
        return math.exp(math.log(low) + fraction * (math.log(high) - math.log(low)))
    return low + fraction * (high - low)


def lookup(device, corner, length_um, gm_id, column, folder=None):
    """A table column at a given gm/ID (1/V) and length (um)."""
    if column not in TABLE_COLUMNS:
        raise TableError(f"unknown column {column!r}")
    table = curves(device, corner, folder)
    what = f"{device} {corner} {column}"

    def value_of(curve):
        branch = curve["gm_id_per_V"]
        if not branch[-1] <= gm_id <= branch[0]:
            raise TableError(f"{what}: gm/ID = {gm_id} outside {branch[-1]:.3g} to "
                             f"{branch[0]:.3g} 1/V at L = {curve['length_um'][0]:g} um")
        return float(np.interp(gm_id, branch[::-1], curve[column][::-1]))

    return _at_length(table, length_um, value_of, column != "vgs_V", what)


def density(device, corner, length_um, gm_id, folder=None):
    """ID/W in A/um."""
    return lookup(device, corner, length_um, gm_id, "id_per_w_A_per_um", folder)


def intrinsic_gain(device, corner, length_um, gm_id, folder=None):
    """gm/gds at VDS = 0.3 V."""
    return lookup(device, corner, length_um, gm_id, "gm_gds", folder)


def transit_hz(device, corner, length_um, gm_id, folder=None):
    """gm / (2 pi Cgg) in Hz, Cgg with overlap."""
    return lookup(device, corner, length_um, gm_id, "ft_Hz", folder)


def vgs(device, corner, length_um, gm_id, folder=None):
    """|VGS| in V."""
    return lookup(device, corner, length_um, gm_id, "vgs_V", folder)


def flicker_area(device, corner, length_um, gm_id, folder=None):
    """Gate-referred 1/f power at 1 kHz times W L, in V^2 um^2/Hz."""
    _check_key(device, corner)
    rows = _load(Path(folder or FOLDER) / f"flicker_{corner}.csv", FLICKER_COLUMNS)
    rows = [row for row in rows if row["device"] == device]
    if not rows:
        raise TableError(f"flicker_{corner}.csv holds no {device} rows")
    what = f"{device} {corner} flicker"
    table = {}
    for row in rows:
        table.setdefault(row["length_um"], []).append(row)
    _check_lengths(set(table), f"flicker_{corner}.csv {device}")
    ascending = sorted(NOISE_GM_ID)
    for length, points in table.items():
        # only the highest targets may be out of reach, so a gap is a lost line
        targets = sorted(row["gm_id_target_per_V"] for row in points)
        if len(targets) < 2 or targets != ascending[:len(targets)]:
            raise TableError(f"flicker_{corner}.csv {device} L={length}: bias points "
                             f"{targets}, expected a run of {ascending}")

    def value_of(points):
        points = sorted(points, key=lambda row: row["gm_id_per_V"])
        gm_ids = [row["gm_id_per_V"] for row in points]
        # the sweep biases at 25, 20, 15, 10; allow the small miss of its interpolation
        if not gm_ids[0] - 0.01 <= gm_id <= gm_ids[-1] + 0.01:
            raise TableError(f"{what}: gm/ID = {gm_id} outside {gm_ids[0]:.3g} to "
                             f"{gm_ids[-1]:.3g} 1/V at L = {points[0]['length_um']:g} um")
        return float(np.interp(gm_id, gm_ids, [row["flicker_area_V2_um2_per_Hz"] for row in points]))

    return _at_length(table, length_um, value_of, True, what)


def flicker_1k(device, corner, length_um, area_um2, gm_id, folder=None):
    """Gate-referred 1/f noise density at 1 kHz in V/rtHz for a gate of W L = area_um2."""
    if not area_um2 >= MINIMUM_WIDTH_UM * length_um:
        raise TableError(f"area {area_um2} um2 is below the minimum width at L = {length_um} um")
    return math.sqrt(flicker_area(device, corner, length_um, gm_id, folder) / area_um2)
