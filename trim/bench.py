"""The trim bench: one mismatch sample's code, found at 27 C in the normal mode and
held at 0 and 70 C and in the heavy mode.

Every point is the circuit of benches/offset.sp (the follower at 0.25 V) on signoff's
header and netlist, with the code, the mode and the temperature set, as an operating
point. The header fixes the sample's seed, so each run of ngspice draws the same sample.
"""

import sys
from pathlib import Path

from model import bench as model_bench
from model import extract
from trim import search

ROOT = Path(__file__).resolve().parent.parent
OFFSET_DECK = ROOT / "benches" / "offset.sp"
SEARCH_TEMP = 27

# figure, HEAVY, temperature; each holds the code found
HOLDS = [
    ("offset_trimmed_cold_mv", 0, 0),
    ("offset_trimmed_hot_mv", 0, 70),
    ("offset_trimmed_heavy_mv", 1, 27),
    ("offset_trimmed_heavy_hot_mv", 1, 70),
]


def offset_deck(header, netlist, code, heavy, temp):
    """benches/offset.sp's circuit with the code and mode set, as an operating point at temp."""
    deck = model_bench.with_params(OFFSET_DECK.read_text().splitlines(), {"heavy": heavy, "trim": code})
    control = deck.index(".control")
    # The header's .temp is the corner's; option temp sets the analysis' own. On the extracted bias and test
    # path the direct operating point and gmin stepping took near 6 s and often failed over to source
    # stepping, which alone (noopiter gminsteps=0) takes near 1.5 s and gives the same offset.
    return [deck[0], f".include {header}", f".include {netlist}"] + model_bench.rooted(deck[1:control]) + [
        ".control", f"option temp={temp} noopiter gminsteps=0", "op",
        "let vos_mv = (v(out) - v(vin))*1e3", "let ready = v(ready)", "let supply = v(vdd)",
        "print vos_mv ready supply", ".endc", ".end"]


def offset_mv(folder, header, netlist, code, heavy=0, temp=SEARCH_TEMP):
    """OUT - VIN (mV) of the follower at 0.25 V with the code held."""
    name = f"offset_{'heavy_' if heavy else ''}{temp}c_{'m' if code < 0 else 'p'}{abs(code)}.sp"
    path = Path(folder) / name
    path.write_text("\n".join(offset_deck(header, netlist, code, heavy, temp)) + "\n")
    values = extract.printed_values(extract.run(path, folder), ["vos_mv", "ready", "supply"])
    # an operating point that missed the bias's start-up leaves READY low
    if not values["ready"] > 0.5 * values["supply"]:
        raise extract.BenchError(f"{name}: READY is low at the operating point")
    return values["vos_mv"]


def main():
    folder, header, netlist = extract.signoff_files("trim")

    try:
        result = search.search(lambda code: offset_mv(folder, header, netlist, code))
        holds = {name: offset_mv(folder, header, netlist, result.code, heavy, temp) for name, heavy, temp in HOLDS}
    except (extract.BenchError, search.SearchError, OSError) as error:
        sys.exit(f"trim: {error}")

    if not result.in_range:
        print(f"trim: the offset ({result.raw:.3f} mV) lies beyond the full-scale code", file=sys.stderr)
    print(f"code = {result.code}")
    print(f"in_range = {int(result.in_range)}")
    print(f"offset_raw_mv = {result.raw:.4f}")
    print(f"offset_trimmed_signed_mv = {result.error:.4f}")
    print(f"offset_trimmed_mv = {abs(result.error):.4f}")
    for name, value in holds.items():
        print(f"{name} = {abs(value):.4f}")
        print(f"{name.replace('_mv', '_signed_mv')} = {value:.4f}")
    # the n1 switches' gate current moves the offset with HEAVY high
    print(f"heavy_shift_mv = {holds['offset_trimmed_heavy_mv'] - result.error:.4f}")


if __name__ == "__main__":
    main()
