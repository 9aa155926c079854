"""ngspice sweeps of sg13_lv_nmos and sg13_lv_pmos into gm/ID and flicker tables.

gm, gds and Cgg come from the PSP103 operating point of the device inside the
kit's subcircuit. Numeric derivatives and an AC gate current must agree with
them, or the sweep fails.
"""

import argparse
import concurrent.futures
import csv
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
CORNERS = {"tt": ("mos_tt", 27.0), "slow": ("mos_ss", 0.0), "fast": ("mos_ff", 70.0)}
LENGTHS_UM = (0.13, 0.25, 0.5, 1.0, 2.0, 4.0, 10.0)
WIDTH_UM = 1.0
VDS = 0.3
VDS_STEP = 0.01
VGS_STOP = 0.9
VGS_STEP = 0.005
CHECK_VGS = 0.5
CHECK_HZ = 1e6
NOISE_GM_ID = (25.0, 20.0, 15.0, 10.0)
NOISE_HZ = (1e2, 1e3, 1e4, 1e5)
MAX_JOBS = 3
JOB_TIMEOUT_S = 300

OP_NAMES = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth", "vdss")
NOISE_OP_NAMES = ("ids", "gm", "sfl")

TABLE_COLUMNS = (
    "length_um", "width_um", "vgs_V", "vds_V", "id_A", "id_per_w_A_per_um",
    "gm_S", "gds_S", "gm_id_per_V", "gm_gds", "cgg_F", "ft_Hz", "vth_V",
    "vdsat_V", "gm_numeric_S", "gds_numeric_S",
)
FLICKER_COLUMNS = (
    "device", "length_um", "width_um", "gm_id_target_per_V", "gm_id_per_V", "vgs_V",
    "id_A", "gm_S", "noise_1k_V_per_rtHz", "flicker_1k_V_per_rtHz",
    "white_V_per_rtHz", "flicker_area_V2_um2_per_Hz",
)

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


class SweepError(RuntimeError):
    pass


# derived figures

def derivative(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 3:
        raise SweepError("derivative needs matching arrays of at least 3 points")
    if np.any(np.diff(x) <= 0):
        raise SweepError("derivative needs a strictly increasing abscissa")
    return np.gradient(y, x, edge_order=2)


def gm_over_id(vgs, ids):
    ids = np.asarray(ids, dtype=float)
    if np.any(ids <= 0):
        raise SweepError("gm/ID needs a positive drain current")
    return derivative(vgs, ids) / ids


def output_conductance(vds, ids):
    return derivative(vds, ids)


def transit_hz(gm, cgg):
    return np.asarray(gm, dtype=float) / (2 * math.pi * np.asarray(cgg, dtype=float))


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def fit_flicker(freq_hz, density_v_per_rthz):
    """Fit S(f) = A/f + B to a gate-referred density; returns (A, B) in V^2."""
    freq = np.asarray(freq_hz, dtype=float)
    power = np.asarray(density_v_per_rthz, dtype=float) ** 2
    if freq.size < 2 or freq.shape != power.shape:
        raise SweepError("flicker fit needs at least two frequencies")
    basis = np.column_stack([1 / freq, np.ones_like(freq)])
    (a, b), *_ = np.linalg.lstsq(basis, power, rcond=None)
    if a <= 0:
        raise SweepError(f"flicker fit gave no 1/f part (A = {a:g})")
    residual = np.max(np.abs(basis @ [a, b] - power) / power)
    if residual > 0.05:
        raise SweepError(f"spectrum is not A/f + B (residual {residual:.1%})")
    return a, max(b, 0.0)


def monotonic_branch(gm_id):
    """Index range (start, stop) where gm/ID falls strictly with VGS."""
    gm_id = np.asarray(gm_id, dtype=float)
    # last point of a flat top, so that the branch is strictly falling
    start = gm_id.size - 1 - int(np.argmax(gm_id[::-1]))
    stop = start + 1
    while stop < gm_id.size and gm_id[stop] < gm_id[stop - 1]:
        stop += 1
    if stop - start < 2:
        raise SweepError("gm/ID has no falling branch")
    return start, stop


def vgs_at(gm_id_target, vgs, gm_id):
    start, stop = monotonic_branch(gm_id)
    branch_vgs = np.asarray(vgs, dtype=float)[start:stop]
    branch = np.asarray(gm_id, dtype=float)[start:stop]
    if not branch[-1] <= gm_id_target <= branch[0]:
        return None
    return float(np.interp(gm_id_target, branch[::-1], branch_vgs[::-1]))


# ngspice output

def read_wrdata(path, names, rows=None):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) strictly."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise SweepError(f"{path}: empty")
    header = lines[0].split()
    if header[1:] != list(names):
        raise SweepError(f"{path}: header {header[1:]} is not {list(names)}")
    data = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise SweepError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path}:{number}: non-finite value")
        data.append(values)
    if not data:
        raise SweepError(f"{path}: no data rows")
    if rows is not None and len(data) != rows:
        raise SweepError(f"{path}: {len(data)} rows, expected {rows}")
    array = np.array(data)
    result = {"scale": array[:, 0]}
    for column, name in enumerate(names, start=1):
        result[name] = array[:, column]
    return result


def check_log(path):
    text = Path(path).read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if "error" in line.lower() or "singular" in line.lower()
           or "timestep too small" in line.lower() or "no convergence" in line.lower()]
    if bad:
        raise SweepError(f"{path}: " + "; ".join(line.strip() for line in bad[:3]))


def run_decks(decks, folder):
    """Run ngspice decks, at most MAX_JOBS at a time; raise on any failure."""
    if shutil.which("ngspice") is None:
        raise SweepError("ngspice not found on PATH")
    environment = dict(os.environ)
    if "PDK_ROOT" not in environment:
        raise SweepError("PDK_ROOT is not set")
    environment["PDK"] = "ihp-sg13g2"

    def run(deck):
        log = deck.with_suffix(".log")
        with open(log, "w") as handle:
            completed = subprocess.run(
                ["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                stderr=subprocess.STDOUT, env=environment, timeout=JOB_TIMEOUT_S)
        if completed.returncode != 0:
            raise SweepError(f"{deck.name}: ngspice exit {completed.returncode}, see {log}")
        check_log(log)

    with concurrent.futures.ThreadPoolExecutor(max_workers=MAX_JOBS) as pool:
        for future in [pool.submit(run, deck) for deck in decks]:
            future.result()


# decks

def instance(device, index):
    return f"@n.x{index}.n{DEVICES[device]}"


def sweep_points():
    return int(round(VGS_STOP / VGS_STEP)) + 1


def polarity(device):
    # pmos sources are reversed so that one positive sweep serves both types
    return "0 {node}" if device == "pmos" else "{node} 0"


def deck_head(title, device, corner):
    """Title, corner, options and the drain source of a sweep deck."""
    section, celsius = CORNERS[corner]
    return [
        f"{title} {DEVICES[device]} {section} {celsius:g} C",
        f".lib cornerMOSlv.lib {section}",
        ".option num_threads=1",
        f".temp {celsius:g}",
        f"vd {polarity(device).format(node='d')} {VDS}",
    ]


def dc_deck(device, corner):
    cell = DEVICES[device]
    lines = deck_head("gm/ID sweep", device, corner)
    lines.append(f"vg {polarity(device).format(node='g')} dc 0 ac 1")
    for index, length in enumerate(LENGTHS_UM, start=1):
        lines.append(f"vsense{index} g g{index} 0")
        lines.append(f"vdrain{index} d d{index} 0")
        lines.append(f"x{index} d{index} g{index} 0 0 {cell} w={WIDTH_UM}u l={length}u ng=1")

    ops = [f"{instance(device, index)}[{name}]"
           for index in range(1, len(LENGTHS_UM) + 1) for name in OP_NAMES]
    currents = [f"i(vdrain{index})" for index in range(1, len(LENGTHS_UM) + 1)]
    senses = [f"v{kind}{index}#branch" for kind in ("sense", "drain")
              for index in range(1, len(LENGTHS_UM) + 1)]
    gates = [f"imag(i(vsense{index}))" for index in range(1, len(LENGTHS_UM) + 1)]
    sweep = f"dc vg 0 {VGS_STOP} {VGS_STEP}"
    lines += [
        ".control",
        "save " + " ".join(senses + ops),
        "set wr_singlescale",
        "set wr_vecnames",
        sweep,
        f"wrdata {device}_{corner}_op.txt " + " ".join(ops),
        f"alter vd dc={VDS - VDS_STEP:g}",
        sweep,
        f"wrdata {device}_{corner}_low.txt " + " ".join(currents),
        f"alter vd dc={VDS + VDS_STEP:g}",
        sweep,
        f"wrdata {device}_{corner}_high.txt " + " ".join(currents),
        f"alter vd dc={VDS:g}",
        f"alter vg dc={CHECK_VGS:g}",
        f"ac lin 1 {CHECK_HZ:g} {CHECK_HZ:g}",
        f"wrdata {device}_{corner}_ac.txt " + " ".join(gates),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def noise_deck(device, corner, biases):
    """biases: list of (length index, target gm/ID, vgs)."""
    cell = DEVICES[device]
    lines = deck_head("flicker sweep", device, corner)
    for index, length in enumerate(LENGTHS_UM, start=1):
        lines += [
            f"vg{index} {polarity(device).format(node=f'g{index}')} dc 0 ac 1",
            f"x{index} d{index} g{index} 0 0 {cell} w={WIDTH_UM}u l={length}u ng=1",
            f"vsense{index} d{index} d 0",
            f"h{index} out{index} 0 vsense{index} 1",
        ]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for run, (index, _target, vgs) in enumerate(biases):
        ops = [f"{instance(device, index)}[{name}]" for name in NOISE_OP_NAMES]
        lines += [
            f"alter vg{index} dc={vgs:.6f}",
            f"noise v(out{index}) vg{index} dec 1 {NOISE_HZ[0]:g} {NOISE_HZ[-1]:g}",
            # every noise run leaves two plots, the spectrum and its integral
            f"setplot noise{2 * run + 1}",
            f"wrdata {device}_{corner}_noise{run}.txt inoise_spectrum onoise_spectrum",
            # a dc sweep of one point keeps the operating point in a wrdata table
            f"dc vg{index} {vgs:.6f} {vgs:.6f} 1",
            f"wrdata {device}_{corner}_noiseop{run}.txt " + " ".join(ops),
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# tables

def build_table(device, corner, folder):
    points = sweep_points()
    count = len(LENGTHS_UM)
    op_names = [f"{instance(device, index)}[{name}]"
                for index in range(1, count + 1) for name in OP_NAMES]
    current_names = [f"i(vdrain{index})" for index in range(1, count + 1)]
    operating = read_wrdata(folder / f"{device}_{corner}_op.txt", op_names, points)
    low = read_wrdata(folder / f"{device}_{corner}_low.txt", current_names, points)
    high = read_wrdata(folder / f"{device}_{corner}_high.txt", current_names, points)
    gates = read_wrdata(folder / f"{device}_{corner}_ac.txt",
                        [f"imag(i(vsense{index}))" for index in range(1, count + 1)], 1)

    vgs = operating["scale"]
    expected = np.round(np.arange(points) * VGS_STEP, 9)
    if np.max(np.abs(vgs - expected)) > 1e-6:
        raise SweepError(f"{device} {corner}: sweep scale is not 0 to {VGS_STOP} V")

    rows, checks = [], []
    for index, length in enumerate(LENGTHS_UM, start=1):
        name = instance(device, index)
        value = {key: operating[f"{name}[{key}]"] for key in OP_NAMES}
        ids = np.abs(value["ids"])
        gm = np.abs(value["gm"])
        gds = np.abs(value["gds"])
        # the model's cgg leaves out the overlap, which is near 0.6 fF/um here
        cgg = value["cgg"] + value["cgsol"] + value["cgdol"]
        gm_numeric = np.abs(derivative(vgs, ids))
        # terminal current, because the model's gds holds the drain leakage terms too
        drain = f"i(vdrain{index})"
        gds_numeric = np.abs(high[drain] - low[drain]) / (2 * VDS_STEP)

        # gate capacitance check against the AC gate current
        check_row = int(round(CHECK_VGS / VGS_STEP))
        cgg_ac = abs(gates[f"imag(i(vsense{index}))"][0]) / (2 * math.pi * CHECK_HZ)
        cgg_error = abs(cgg[check_row] / cgg_ac - 1)
        if cgg_error > 0.02:
            raise SweepError(f"{device} {corner} L={length}: cgg {cgg[check_row]:.4g} F "
                             f"disagrees with AC {cgg_ac:.4g} F")

        # numeric gm and gds where the current is well above leakage
        valid = ids > 1e-9
        gm_error = np.max(np.abs(gm_numeric[valid] / gm[valid] - 1))
        gds_error = np.max(np.abs(gds_numeric[valid] / gds[valid] - 1))
        if gm_error > 0.03 or gds_error > 0.1:
            raise SweepError(f"{device} {corner} L={length}: numeric gm off by {gm_error:.1%}, "
                             f"gds by {gds_error:.1%}")
        checks.append((length, gm_error, gds_error, cgg_error))

        for k in range(points):
            rows.append({
                "length_um": length,
                "width_um": WIDTH_UM,
                "vgs_V": vgs[k],
                "vds_V": VDS,
                "id_A": ids[k],
                "id_per_w_A_per_um": ids[k] / WIDTH_UM,
                "gm_S": gm[k],
                "gds_S": gds[k],
                "gm_id_per_V": gm[k] / ids[k],
                "gm_gds": gm[k] / gds[k],
                "cgg_F": cgg[k],
                "ft_Hz": gm[k] / (2 * math.pi * cgg[k]),
                "vth_V": abs(value["vth"][k]),
                "vdsat_V": abs(value["vdss"][k]),
                "gm_numeric_S": gm_numeric[k],
                "gds_numeric_S": gds_numeric[k],
            })
    return rows, checks


def noise_biases(rows):
    biases, skipped = [], []
    for index, length in enumerate(LENGTHS_UM, start=1):
        curve = [row for row in rows if row["length_um"] == length]
        vgs = [row["vgs_V"] for row in curve]
        gm_id = [row["gm_id_per_V"] for row in curve]
        for target in NOISE_GM_ID:
            point = vgs_at(target, vgs, gm_id)
            if point is None:
                skipped.append((length, target))
            else:
                biases.append((index, target, point))
    return biases, skipped


def build_flicker(device, corner, biases, folder):
    rows = []
    op_names = None
    for run, (index, target, vgs) in enumerate(biases):
        length = LENGTHS_UM[index - 1]
        spectrum = read_wrdata(folder / f"{device}_{corner}_noise{run}.txt",
                               ["inoise_spectrum", "onoise_spectrum"], len(NOISE_HZ))
        if np.max(np.abs(spectrum["scale"] / np.array(NOISE_HZ) - 1)) > 1e-6:
            raise SweepError(f"{device} {corner} noise{run}: unexpected frequencies")
        op_names = [f"{instance(device, index)}[{name}]" for name in NOISE_OP_NAMES]
        operating = read_wrdata(folder / f"{device}_{corner}_noiseop{run}.txt", op_names, 1)
        ids = abs(operating[op_names[0]][0])
        gm = abs(operating[op_names[1]][0])
        sfl = operating[op_names[2]][0]

        # the gain from gate to sensed current must be gm
        gain = spectrum["onoise_spectrum"] / spectrum["inoise_spectrum"]
        if np.max(np.abs(gain / gm - 1)) > 0.01:
            raise SweepError(f"{device} {corner} L={length}: noise gain is not gm")

        a, b = fit_flicker(spectrum["scale"], spectrum["inoise_spectrum"])
        flicker = math.sqrt(a / 1e3)
        flicker_op = math.sqrt(sfl / 1e3) / gm
        if abs(flicker / flicker_op - 1) > 0.05:
            raise SweepError(f"{device} {corner} L={length}: fitted flicker {flicker:.3g} "
                             f"disagrees with the model's {flicker_op:.3g} V/rtHz")
        total = float(np.interp(1e3, spectrum["scale"], spectrum["inoise_spectrum"]))
        rows.append({
            "device": device,
            "length_um": length,
            "width_um": WIDTH_UM,
            "gm_id_target_per_V": target,
            "gm_id_per_V": gm / ids,
            "vgs_V": vgs,
            "id_A": ids,
            "gm_S": gm,
            "noise_1k_V_per_rtHz": total,
            "flicker_1k_V_per_rtHz": flicker,
            "white_V_per_rtHz": math.sqrt(b),
            "flicker_area_V2_um2_per_Hz": flicker ** 2 * WIDTH_UM * length,
        })
    return rows


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: row[key] if isinstance(row[key], str) else f"{row[key]:.9g}"
                             for key in columns})


def sweep(folder):
    folder = Path(folder).resolve()
    raw = folder / "raw"
    raw.mkdir(parents=True, exist_ok=True)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SweepError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise SweepError(f"{spiceinit}: missing")
    shutil.copy(spiceinit, raw / ".spiceinit")
    for stale in list(raw.glob("*.txt")) + list(raw.glob("*.log")):
        stale.unlink()

    pairs = [(device, corner) for device in DEVICES for corner in CORNERS]
    started = time.monotonic()
    decks = []
    for device, corner in pairs:
        deck = raw / f"{device}_{corner}_dc.cir"
        deck.write_text(dc_deck(device, corner))
        decks.append(deck)
    run_decks(decks, raw)

    tables, all_biases = {}, {}
    decks = []
    for device, corner in pairs:
        rows, checks = build_table(device, corner, raw)
        write_csv(folder / f"{device}_{corner}.csv", TABLE_COLUMNS, rows)
        tables[device, corner] = rows
        worst_gm = max(check[1] for check in checks)
        worst_gds = max(check[2] for check in checks)
        worst_cgg = max(check[3] for check in checks)
        print(f"{device} {corner}: {len(rows)} points, numeric gm within {worst_gm:.2%}, "
              f"gds within {worst_gds:.2%}, cgg vs AC within {worst_cgg:.2%}")

        biases, skipped = noise_biases(rows)
        for length, target in skipped:
            print(f"{device} {corner}: gm/ID {target:g} out of reach at L = {length:g} um")
        all_biases[device, corner] = biases
        deck = raw / f"{device}_{corner}_noise.cir"
        deck.write_text(noise_deck(device, corner, biases))
        decks.append(deck)
    run_decks(decks, raw)

    for corner in CORNERS:
        rows = []
        for device in DEVICES:
            rows += build_flicker(device, corner, all_biases[device, corner], raw)
        write_csv(folder / f"flicker_{corner}.csv", FLICKER_COLUMNS, rows)
        print(f"{corner}: {len(rows)} flicker points")

    print(f"sweep took {time.monotonic() - started:.1f} s")
    return tables


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gmid.sweep")
    parser.add_argument("--out", required=True, help="run folder for decks and tables")
    args = parser.parse_args(argv)
    try:
        sweep(args.out)
    except (SweepError, subprocess.TimeoutExpired, OSError) as error:
        print(f"gmid sweep failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
