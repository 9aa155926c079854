import json
import os
import re
from pathlib import Path

import numpy as np

from measure import __main__ as measures
from measure import waves
from model import cfpfc, extract

ROOT = Path(__file__).resolve().parent.parent
FOLLOWER_DECK = ROOT / "benches" / "follower.sp"

# the follower bench's step
LOW, HIGH = 0.2, 0.35
EDGE = 1e-6
WINDOW = 100e-6
POINTS = 4001
# load of each mode, as the follower rows set it
LOAD = 20e-12
HEAVY_LOAD = 100e-12
# the follower deck's .param line in each mode
FOLLOWER_PARAMS = {False: {"cload": "20p", "heavy": "0"}, True: {"cload": "100p", "heavy": "1"}}

FIELDS = ("G", "C", "g_p", "c_p", "g_n", "c_n", "v_sat")
CAPS = ("Cm", "Cp", "Cmh", "Cph")


def extract_core(folder, header, netlist, level, corner="typ", heavy=False):
    """The nodal model at one input level in one mode, and its operating point."""
    point = extract.operating_point(folder, header, netlist, level, heavy)
    G, C = extract.admittances(folder, header, netlist, point, heavy)
    saturation = extract.pair_saturation(folder, header, netlist, point, heavy)
    caps = extract.compensation_caps(netlist, corner)
    size = len(cfpfc.NODES)
    p, n = size, size + 1
    # nodes that the pair does not reach keep a linear column
    reached = np.abs(G[:, p]) > 1e-3 * np.max(np.abs(G[:, p]))
    v_sat = np.ones(size)
    v_sat[reached] = saturation[reached] / np.abs(G[reached, p])
    core = cfpfc.Core(G[:, :size], C[:, :size], G[:, p], C[:, p], G[:, n], C[:, n], v_sat,
                      **caps, load=HEAVY_LOAD if heavy else LOAD, heavy=heavy)
    return core, point


def to_json(core, point):
    fields = {name: np.asarray(getattr(core, name)).tolist() for name in FIELDS}
    return dict(fields, **{name: getattr(core, name) for name in CAPS}, load=core.load, heavy=core.heavy,
                point=point)


def from_json(record):
    missing = [name for name in FIELDS + CAPS + ("load", "heavy") if name not in record]
    if missing:
        raise ValueError(f"core record without {', '.join(missing)}")
    fields = {name: np.array(record[name], dtype=float) for name in FIELDS}
    return cfpfc.Core(**fields, **{name: record[name] for name in CAPS}, load=record["load"],
                      heavy=bool(record["heavy"]))


def model_step(core, start_point, end_point, rising):
    """1% settling (s) of the model's step from one level to the other."""
    time = np.linspace(0.0, WINDOW, POINTS)
    begin, end = (LOW, HIGH) if rising else (HIGH, LOW)
    vin = np.interp(time, [0.0, EDGE], [begin, end]) - end
    start = np.array([start_point[node] - end_point[node] for node in cfpfc.NODES])
    out = cfpfc.step(core, time, vin, start)
    return waves.settling_time(time, out, 0.0, WINDOW, target=0.0), time, out


def model_settling(folder, header, netlist, corner="typ", heavy=False):
    """The cores and operating points at both levels, and the model's rising and falling 1% settling (s)."""
    low, low_point = extract_core(folder, header, netlist, LOW, corner, heavy)
    high, high_point = extract_core(folder, header, netlist, HIGH, corner, heavy)
    rise, *_ = model_step(high, low_point, high_point, rising=True)
    fall, *_ = model_step(low, high_point, low_point, rising=False)
    return (low, low_point), (high, high_point), rise, fall


def with_params(lines, values):
    """The deck with the named parameters of its .param line set, as signoff sets a row's conditions."""
    found = [index for index, line in enumerate(lines) if line.lower().startswith(".param")]
    if len(found) != 1:
        raise extract.BenchError(f"the deck holds {len(found)} .param lines where one was expected")
    line = lines[found[0]]
    for name, value in values.items():
        line, count = re.subn(rf"(?i)(?<=\s){name}=\S+", f"{name}={value}", line)
        if count != 1:
            raise extract.BenchError(f"the deck's .param line does not set {name} once: {lines[found[0]]}")
    return lines[:found[0]] + [line] + lines[found[0] + 1:]


def rooted(lines):
    """The deck's lines with its project-relative .include paths made absolute, for a run in another folder."""
    return [re.sub(r"^\.include (?!/)", f".include {ROOT}/", line) for line in lines]


def transistor_follower(folder, header, netlist, heavy=False):
    """The follower bench itself at this corner in one mode; its settling figures.

    The heavy mode runs in a folder of its own, since the deck writes follower.txt.
    """
    folder = Path(folder) / "heavy" if heavy else Path(folder)
    folder.mkdir(exist_ok=True)
    deck = with_params(FOLLOWER_DECK.read_text().splitlines(), FOLLOWER_PARAMS[heavy])
    lines = [deck[0], f".include {header}", f".include {netlist}"] + rooted(deck[1:])
    path = folder / "follower.sp"
    path.write_text("\n".join(lines) + "\n")
    extract.run(path, folder)
    return measures.follower(folder)


def error_pct(model, transistors):
    """The model's settling less the transistors', as a share of the transistors'."""
    if not transistors > 0:
        raise ValueError("the transistors' settling time must be positive")
    return abs(model - transistors) / transistors * 100


def settling_figures(rise, fall, transistors):
    """The model's 1% settling, the slower of its rise and fall, against the transistors' (s)."""
    model = max(rise, fall)
    return {"rise": rise, "fall": fall, "model": model, "transistors": transistors,
            "error_pct": error_pct(model, transistors)}


def print_settling(figures, tag=""):
    """The settling figures, named with tag after model_, transistor_ and error_."""
    tag = f"{tag}_" if tag else ""
    for name in ("rise", "fall"):
        print(f"model_{tag}{name}_us = {figures[name] * 1e6:.3f}")
    print(f"model_{tag}settle_us = {figures['model'] * 1e6:.3f}")
    print(f"transistor_{tag}settle_us = {figures['transistors'] * 1e6:.3f}")
    print(f"error_{tag}pct = {figures['error_pct']:.2f}")


def main():
    folder, header, netlist = extract.signoff_files("settling_model")
    corner = os.environ.get("SIGNOFF_CAP") or "typ"

    (low, low_point), (high, high_point), rise, fall = model_settling(folder, header, netlist, corner)
    (heavy_low, heavy_low_point), (heavy_high, heavy_high_point), heavy_rise, heavy_fall = model_settling(
        folder, header, netlist, corner, heavy=True)
    Path(folder, "core.json").write_text(json.dumps({
        "generated": f"by python -m model.bench, the settling_model bench, at corner {os.environ.get('SIGNOFF_CORNER')}",
        "low": to_json(low, low_point), "high": to_json(high, high_point),
        "heavy_low": to_json(heavy_low, heavy_low_point), "heavy_high": to_json(heavy_high, heavy_high_point)},
        indent=1))
    normal = settling_figures(rise, fall, transistor_follower(folder, header, netlist)["settle_us"] * 1e-6)
    heavy = settling_figures(heavy_rise, heavy_fall,
                             transistor_follower(folder, header, netlist, heavy=True)["settle_us"] * 1e-6)

    for name, value in high.stages.items():
        unit, scale = ("pf", 1e12) if name.startswith("C") else ("us", 1e6)
        print(f"{name.lower()}_{unit} = {value * scale:.4g}")
    ugb, phase_margin = cfpfc.margins(high)
    print(f"model_gain_db = {cfpfc.dc_gain_db(high):.2f}")
    print(f"model_ugb_khz = {ugb / 1e3:.2f}")
    print(f"model_pm_deg = {phase_margin:.2f}")
    print_settling(normal)

    # the switches to n1 in the heavy mode
    for name in ("gmh", "gph"):
        print(f"{name}_us_heavy = {heavy_high.stages[name] * 1e6:.4g}")
    ugb, phase_margin = cfpfc.margins(heavy_high)
    print(f"model_gain_db_heavy = {cfpfc.dc_gain_db(heavy_high):.2f}")
    print(f"model_ugb_khz_heavy = {ugb / 1e3:.2f}")
    print(f"model_pm_deg_heavy = {phase_margin:.2f}")
    print_settling(heavy, "heavy")


if __name__ == "__main__":
    main()
