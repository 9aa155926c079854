import json
import os
import sys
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


def extract_core(folder, header, netlist, level, corner="typ"):
    """The nodal model at one input level, and its operating point."""
    point = extract.operating_point(folder, header, netlist, level)
    G, C = extract.admittances(folder, header, netlist, point)
    saturation = extract.pair_saturation(folder, header, netlist, point)
    caps = extract.compensation_caps(netlist, corner)
    size = len(cfpfc.NODES)
    p, n = size, size + 1
    # nodes that the pair does not reach keep a linear column
    reached = np.abs(G[:, p]) > 1e-3 * np.max(np.abs(G[:, p]))
    v_sat = np.ones(size)
    v_sat[reached] = saturation[reached] / np.abs(G[reached, p])
    core = cfpfc.Core(G[:, :size], C[:, :size], G[:, p], C[:, p], G[:, n], C[:, n], v_sat,
                      caps["Cm"], caps["Cp"])
    return core, point


def to_json(core, point):
    fields = {name: np.asarray(getattr(core, name)).tolist()
              for name in ("G", "C", "g_p", "c_p", "g_n", "c_n", "v_sat")}
    return dict(fields, Cm=core.Cm, Cp=core.Cp, load=core.load, point=point)


def from_json(record):
    fields = {name: np.array(record[name]) for name in ("G", "C", "g_p", "c_p", "g_n", "c_n", "v_sat")}
    return cfpfc.Core(Cm=record["Cm"], Cp=record["Cp"], load=record["load"], **fields)


def model_step(core, start_point, end_point, rising):
    """1% settling (s) of the model's step from one level to the other."""
    time = np.linspace(0.0, WINDOW, POINTS)
    begin, end = (LOW, HIGH) if rising else (HIGH, LOW)
    vin = np.interp(time, [0.0, EDGE], [begin, end]) - end
    start = np.array([start_point[node] - end_point[node] for node in cfpfc.NODES])
    out = cfpfc.step(core, time, vin, start)
    return waves.settling_time(time, out, 0.0, WINDOW, target=0.0), time, out


def model_settling(folder, header, netlist, corner="typ"):
    """The cores and operating points at both levels, and the model's rising and falling 1% settling (s)."""
    low, low_point = extract_core(folder, header, netlist, LOW, corner)
    high, high_point = extract_core(folder, header, netlist, HIGH, corner)
    rise, *_ = model_step(high, low_point, high_point, rising=True)
    fall, *_ = model_step(low, high_point, low_point, rising=False)
    return (low, low_point), (high, high_point), rise, fall


def transistor_follower(folder, header, netlist):
    """The follower bench itself at this corner; its settling figures."""
    deck = FOLLOWER_DECK.read_text().splitlines()
    body = [line.replace(".include spice/", f".include {ROOT}/spice/") for line in deck[1:]]
    lines = [deck[0], f".include {header}", f".include {netlist}"] + body
    path = Path(folder) / "follower.sp"
    path.write_text("\n".join(lines) + "\n")
    extract.run(path, folder)
    return measures.follower(folder)


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        sys.exit(f"settling_model: {error.args[0]} is not set; run it through signoff")
    corner = os.environ.get("SIGNOFF_CAP") or "typ"

    (low, low_point), (high, high_point), rise, fall = model_settling(folder, header, netlist, corner)
    Path(folder, "core.json").write_text(json.dumps({
        "generated": f"by python -m model.bench, the settling_model bench, at corner {os.environ.get('SIGNOFF_CORNER')}",
        "low": to_json(low, low_point), "high": to_json(high, high_point)}, indent=1))
    model = max(rise, fall)
    transistors = transistor_follower(folder, header, netlist)["settle_us"] * 1e-6
    ugb, phase_margin = cfpfc.margins(high)

    for name, value in high.stages.items():
        unit, scale = ("pf", 1e12) if name.startswith("C") else ("us", 1e6)
        print(f"{name.lower()}_{unit} = {value * scale:.4g}")
    print(f"model_gain_db = {cfpfc.dc_gain_db(high):.2f}")
    print(f"model_ugb_khz = {ugb / 1e3:.2f}")
    print(f"model_pm_deg = {phase_margin:.2f}")
    print(f"model_rise_us = {rise * 1e6:.3f}")
    print(f"model_fall_us = {fall * 1e6:.3f}")
    print(f"model_settle_us = {model * 1e6:.3f}")
    print(f"transistor_settle_us = {transistors * 1e6:.3f}")
    print(f"error_pct = {abs(model - transistors) / transistors * 100:.2f}")


if __name__ == "__main__":
    main()
