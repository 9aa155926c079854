"""The admittance deck holds every model node and both inputs at the operating
point with a voltage source and excites one source at a time, so that the
currents in the sources give

    i_k = sum_j (G_kj + j w C_kj) v_j

with devices and wiring together.
"""

import math
import os
import re
import sys
import subprocess
from pathlib import Path

import numpy as np

from model.cfpfc import BRANCHES, NODES

INPUTS = ("inp", "inn")
# the trim code is 00000, every pin 1 kOhm to ground
TRIM_PINS = "trim0 trim1 trim2 trim3 trim4"
SOURCES = NODES + INPUTS

# one AC point, low against every stage pole
FREQUENCY = 1e3
# pair swing for the saturation current
SWING = 0.3

# cap_cmim in the kit's models, per um2 and per um of edge, and its corner spread
CMIM_AREA = 1.5e-15
CMIM_EDGE = 40e-18
CMIM_CORNER = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}
# the compensation capacitors and the core nets that they join
CAPACITORS = {name: (NODES[a], NODES[b]) for name, (a, b) in BRANCHES.items()}

VALUE = re.compile(r"^\s*([A-Za-z_][\w.()]*)\s*=\s*(\S+)\s*$")


class BenchError(RuntimeError):
    pass


def node_name(node):
    """The node's name in a deck whose core instance is xcore."""
    return node if node in ("out", "inp", "inn") else f"xcore.{node}"


def signoff_files(bench):
    """The run folder, header and netlist that signoff gives a command bench; exits where they are not set."""
    try:
        return os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        sys.exit(f"{bench}: {error.args[0]} is not set; run it through signoff")


def run(deck, folder):
    """Run ngspice on a deck in folder and return its output; raise on any error."""
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (Path(folder) / (Path(deck).stem + ".log")).write_text(output)
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped on {deck} with exit {result.returncode}")
    check_output(output, deck)
    return output


def check_output(output, deck):
    """Raise on an ngspice error, and on a singular matrix that no later gmin or source stepping got past.

    ngspice falls back from the direct operating point to gmin stepping and then to source stepping, and
    warns of a singular matrix on the way; an operating point that one of them completed stands.
    """
    lines = [line.strip() for line in output.splitlines()]
    completed = [k for k, line in enumerate(lines) if "stepping completed" in line.lower()]
    for k, line in enumerate(lines):
        lowered = line.lower()
        recovered = bool(completed) and k < completed[-1]
        if lowered.startswith("error") or "fatal" in lowered or ("singular matrix" in lowered and not recovered):
            raise BenchError(f"ngspice on {deck}: {line}")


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


def deck_head(title, header, netlist, heavy):
    """Title, models, cells, supply, bias and the mode pin, driven as in the benches."""
    return [title, f".include {header}", f".include {netlist}", "vdd vdd 0 {vdd}",
            f"eheavy heavy_level 0 vdd 0 {int(bool(heavy))}", "rheavy heavy_level heavy 1k",
            *(f"rtrim{bit} trim{bit} 0 1k" for bit in range(5)),
            "xbias 0 ib ibtest ready vdd 0 scumble_bias"]


def deck_path(folder, kind, level, heavy):
    return Path(folder) / f"{kind}{'_heavy' if heavy else ''}_{level}.sp"


def operating_point(folder, header, netlist, level, heavy=False, load=20e-12):
    """Node voltages of the core as a follower with INP at level."""
    lines = deck_head("core operating point", header, netlist, heavy) + [
        f"xcore inp out out ib heavy {TRIM_PINS} vdd 0 scumble_core",
        f"vinp inp 0 {level}",
        f"cl out 0 {load}",
        ".control",
        "op",
    ]
    names = list(NODES)
    for node in names:
        lines.append(f"echo {node} = $&v({node_name(node)})")
    lines += [".endc", ".end"]
    deck = deck_path(folder, "op", level, heavy)
    deck.write_text("\n".join(lines) + "\n")
    point = printed_values(run(deck, folder), names)
    point["inp"] = level
    point["inn"] = point["out"]
    return point


def forced_deck(title, header, netlist, point, heavy):
    lines = deck_head(title, header, netlist, heavy) + [f"xcore inp inn out ib heavy {TRIM_PINS} vdd 0 scumble_core"]
    for node in SOURCES:
        lines.append(f"vf_{node} {node_name(node)} 0 dc {point[node]:.9e} ac 0")
    return lines


def admittances(folder, header, netlist, point, heavy=False, frequency=FREQUENCY):
    """G and C over NODES (rows) and SOURCES (columns) at the operating point."""
    lines = forced_deck("core admittances", header, netlist, point, heavy) + [".control"]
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
    deck = deck_path(folder, "y", point["inp"], heavy)
    deck.write_text("\n".join(lines) + "\n")
    values = printed_values(run(deck, folder), names)
    G = np.array([[values[f"g_{row}_{column}"] for column in SOURCES] for row in NODES])
    B = np.array([[values[f"b_{row}_{column}"] for column in SOURCES] for row in NODES])
    return G, B / (2 * math.pi * frequency)


def pair_saturation(folder, header, netlist, point, heavy=False, swing=SWING):
    """Half the change of each node's current as INP swings by +-swing, nodes held."""
    lines = forced_deck("pair saturation", header, netlist, point, heavy) + [".control"]
    names = []
    for sign, label in ((1, "high"), (-1, "low")):
        lines += [f"alter vf_inp dc = {point['inp'] + sign * swing:.9e}", "op"]
        for row in NODES:
            lines.append(f"echo {label}_{row} = $&i(vf_{row})")
            names.append(f"{label}_{row}")
    lines += [".endc", ".end"]
    deck = deck_path(folder, "sat", point["inp"], heavy)
    deck.write_text("\n".join(lines) + "\n")
    values = printed_values(run(deck, folder), names)
    return np.array([0.5 * abs(values[f"low_{row}"] - values[f"high_{row}"]) for row in NODES])


def subcircuits(text):
    """{name: (ports, instance lines)} of a netlist, continuation lines joined.

    ngspice keeps the first definition of a subcircuit, and signoff puts an
    extracted cell before the schematics, so the first one is kept here too.
    """
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text, re.S | re.M | re.I):
        ports = [word.lower() for word in match.group(2).split() if "=" not in word]
        found.setdefault(match.group(1).lower(), (ports, match.group(3).splitlines()))
    return found


def cmim_instances(cells, name, nets=None, path=""):
    """(plus net, minus net, line) of every cap_cmim in cell name and the cells it instantiates.

    nets maps the cell's ports to the nets of the core. A net inside an
    instance is named by its instance path, so it never matches a core net.
    """
    nets = nets or {}
    for line in cells[name][1]:
        words = [field.lower() for field in line.split() if "=" not in field]
        if not words or not words[0].startswith("x"):
            continue
        model, pins = words[-1], [nets.get(pin, path + pin) for pin in words[1:-1]]
        if model == "cap_cmim" and len(pins) == 2:
            yield pins[0], pins[1], line
        elif model in cells and len(pins) == len(cells[model][0]):
            yield from cmim_instances(cells, model, dict(zip(cells[model][0], pins)), f"{path}{words[0]}.")


def compensation_caps(netlist, corner="typ"):
    """Cm (n1 to OUT), Cp (n3 to n1), Cmh (mh to OUT) and Cph (ph to n3) summed over the
    core's cap_cmim instances, those of its subcircuits included."""
    cells = subcircuits(Path(netlist).read_text())
    if "scumble_core" not in cells:
        raise BenchError(f"{netlist} holds no scumble_core")
    scale = CMIM_CORNER[corner]
    caps = dict.fromkeys(CAPACITORS, 0.0)
    pairs = {frozenset(nodes): name for name, nodes in CAPACITORS.items()}
    for plus, minus, line in cmim_instances(cells, "scumble_core"):
        size = dict(field.lower().split("=", 1) for field in line.split()[1:] if "=" in field)
        try:
            w, l = (float(size[key].rstrip("u")) for key in ("w", "l"))
        except (KeyError, ValueError) as error:
            raise BenchError(f"cap_cmim without a readable w and l: {line.strip()}") from error
        name = pairs.get(frozenset((plus, minus)))
        if name:
            caps[name] += scale * (CMIM_AREA * w * l + CMIM_EDGE * 2 * (w + l))
    # a cell left out of the netlist would otherwise read as a capacitor of zero
    for name, (a, b) in CAPACITORS.items():
        if caps[name] == 0:
            raise BenchError(f"{netlist} holds no cap_cmim for {name} ({a} to {b})")
    return caps
