"""The admittance deck holds every model node and both inputs at the operating
point with a voltage source and excites one source at a time, so that the
currents in the sources give

    i_k = sum_j (G_kj + j w C_kj) v_j

with devices and wiring together.
"""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from model.cfpfc import NODES

INPUTS = ("inp", "inn")
SOURCES = NODES + INPUTS

# one AC point, low against every stage pole
FREQUENCY = 1e3
# pair swing for the saturation current
SWING = 0.3

# cap_cmim in the kit's models, per um2 and per um of edge, and its corner spread
CMIM_AREA = 1.5e-15
CMIM_EDGE = 40e-18
CMIM_CORNER = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}

VALUE = re.compile(r"^\s*([A-Za-z_][\w.()]*)\s*=\s*(\S+)\s*$")


class BenchError(RuntimeError):
    pass


def node_name(node):
    """The node's name in a deck whose core instance is xcore."""
    return node if node in ("out", "inp", "inn") else f"xcore.{node}"


def run(deck, folder):
    """Run ngspice on a deck in folder and return its output; raise on any error."""
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (Path(folder) / (Path(deck).stem + ".log")).write_text(output)
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped on {deck} with exit {result.returncode}")
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "singular matrix" in lowered:
            raise BenchError(f"ngspice on {deck}: {line.strip()}")
    return output


def printed_values(output, names):
    """The values of 'name = value' lines for each of names, as floats."""
    values = {}
    for line in output.splitlines():
        match = VALUE.match(line)
        if match and match.group(1).lower() in names:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError as error:
                raise BenchError(f"not a number: {line.strip()}") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"no value printed for {', '.join(missing)}")
    for name, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    return values


def deck_head(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}", "vdd vdd 0 {vdd}",
            "xbias 0 ib ibtest ready vdd 0 scumble_bias"]


def operating_point(folder, header, netlist, level, load=20e-12):
    """Node voltages of the core as a follower with INP at level."""
    lines = deck_head("core operating point", header, netlist) + [
        "xcore inp out out ib vdd 0 scumble_core",
        f"vinp inp 0 {level}",
        f"cl out 0 {load}",
        ".control",
        "op",
    ]
    names = list(NODES)
    for node in names:
        lines.append(f"echo {node} = $&v({node_name(node)})")
    lines += [".endc", ".end"]
    deck = Path(folder) / f"op_{level}.sp"
    deck.write_text("\n".join(lines) + "\n")
    point = printed_values(run(deck, folder), names)
    point["inp"] = level
    point["inn"] = point["out"]
    return point


def forced_deck(title, header, netlist, point):
    lines = deck_head(title, header, netlist) + ["xcore inp inn out ib vdd 0 scumble_core"]
    for node in SOURCES:
        lines.append(f"vf_{node} {node_name(node)} 0 dc {point[node]:.9e} ac 0")
    return lines


def admittances(folder, header, netlist, point, frequency=FREQUENCY):
    """G and C over NODES (rows) and SOURCES (columns) at the operating point."""
    lines = forced_deck("core admittances", header, netlist, point) + [".control"]
    names = []
    for column in SOURCES:
        lines += [f"alter @vf_{column}[acmag] = 1", f"ac lin 1 {frequency} {frequency}"]
        for row in NODES:
            # the source's current flows into its positive node from the circuit
            lines += [f"let yr = -real(i(vf_{row}))",
                      f"let yi = -imag(i(vf_{row}))",
                      f"echo g_{row}_{column} = $&yr",
                      f"echo b_{row}_{column} = $&yi"]
            names += [f"g_{row}_{column}", f"b_{row}_{column}"]
        lines.append(f"alter @vf_{column}[acmag] = 0")
    lines += [".endc", ".end"]
    deck = Path(folder) / f"y_{point['inp']}.sp"
    deck.write_text("\n".join(lines) + "\n")
    values = printed_values(run(deck, folder), names)
    G = np.array([[values[f"g_{row}_{column}"] for column in SOURCES] for row in NODES])
    B = np.array([[values[f"b_{row}_{column}"] for column in SOURCES] for row in NODES])
    return G, B / (2 * math.pi * frequency)


def pair_saturation(folder, header, netlist, point, swing=SWING):
    """Half the change of each node's current as INP swings by +-swing, nodes held."""
    lines = forced_deck("pair saturation", header, netlist, point) + [".control"]
    names = []
    for sign, label in ((1, "high"), (-1, "low")):
        lines += [f"alter vf_inp dc = {point['inp'] + sign * swing:.9e}", "op"]
        for row in NODES:
            lines.append(f"echo {label}_{row} = $&i(vf_{row})")
            names.append(f"{label}_{row}")
    lines += [".endc", ".end"]
    deck = Path(folder) / f"sat_{point['inp']}.sp"
    deck.write_text("\n".join(lines) + "\n")
    values = printed_values(run(deck, folder), names)
    return np.array([0.5 * abs(values[f"low_{row}"] - values[f"high_{row}"]) for row in NODES])


def compensation_caps(netlist, corner="typ"):
    """Cm (n1 to OUT) and Cp (n3 to n1) summed over the core's cap_cmim instances."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+scumble_core\b(.*?)^\.ends", text, re.S | re.M | re.I)
    if not match:
        raise BenchError(f"{netlist} holds no scumble_core")
    scale = CMIM_CORNER[corner]
    caps = {"Cm": 0.0, "Cp": 0.0}
    pairs = {frozenset(("n1", "out")): "Cm", frozenset(("n1", "n3")): "Cp"}
    for line in match.group(1).splitlines():
        fields = line.split()
        if len(fields) < 4 or fields[3].lower() != "cap_cmim":
            continue
        size = dict(field.lower().split("=", 1) for field in fields[4:] if "=" in field)
        try:
            w, l = (float(size[key].rstrip("u")) for key in ("w", "l"))
        except (KeyError, ValueError) as error:
            raise BenchError(f"cap_cmim without a readable w and l: {line.strip()}") from error
        name = pairs.get(frozenset((fields[1].lower(), fields[2].lower())))
        if name:
            caps[name] += scale * (CMIM_AREA * w * l + CMIM_EDGE * 2 * (w + l))
    return caps
