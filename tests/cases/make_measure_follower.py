"""Writes measure_follower.txt, a follower record in ngspice's wrdata layout.

    python tests/cases/make_measure_follower.py

Rise and fall are first-order with time constants of 2 and 3 us, behind an
input that steps between 0.2 and 0.35 V. The edges column holds its three
values and then junk, as ngspice writes a short vector.
"""

import numpy as np


def row(values):
    return "".join(f"{v: .10e} " if isinstance(v, float) else f"{v:>17} " for v in values) + "\n"


def header(names):
    return "".join(f" {n:<17}" for n in names) + "\n"


def main():
    time = np.round(np.arange(0, 220e-6 + 1e-12, 0.25e-6), 12)
    out = np.full(time.size, 0.2)

    # rise at 20 us, fall at 120 us
    rise = (time > 20e-6) & (time <= 120e-6)
    out[rise] = 0.35 - 0.15 * np.exp(-(time[rise] - 20e-6) / 2e-6)
    fall = time > 120e-6
    top = 0.35 - 0.15 * np.exp(-100e-6 / 2e-6)
    out[fall] = 0.2 + (top - 0.2) * np.exp(-(time[fall] - 120e-6) / 3e-6)

    vin = np.where((time > 20e-6) & (time <= 120e-6), 0.35, 0.2)

    # junk past the third edge value
    generator = np.random.default_rng(7)
    edges = list(10.0 ** generator.uniform(-320, 300, time.size))
    edges[:3] = [20e-6, 120e-6, 220e-6]
    edges[5] = "-nan"
    edges[9] = "inf"

    with open("tests/cases/measure_follower.txt", "w") as table:
        table.write(header(["time", "v(out)", "v(vin)", "edges"]))
        for t, v, u, e in zip(time, out, vin, edges):
            table.write(row([float(t), float(v), float(u), e if isinstance(e, str) else float(e)]))


if __name__ == "__main__":
    main()
