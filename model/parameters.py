"""Typical small-signal parameters of the core at 0.9 V and 27 C, in SI units.

Conductances and gate capacitances are the operating point of the schematic
core as a follower at 0.25 V, 20 pF, typical, read from the devices' gm, gds
and cgg in an ngspice .op of a scratch deck. The model's own block benches
replace them later.
"""

TYPICAL = {
    "gm1": 6.27e-6,   # pair device, 213 nA
    "gmd": 4.85e-6,   # mirror diode
    "gm2": 8.42e-6,   # stage-2 nmos driver, 385 nA
    "g2": 7.35e-6,    # stage-2 diode load gm plus both gds
    "gm3": 7.17e-6,   # stage-3 pmos driver
    "gmf3": 2.79e-6,  # the one stage-3 load finger gated by n1d
    "g3": 200e-9,     # n3, nmos load gds dominates
    "gm4": 91.6e-6,   # output pmos, 4.9 uA
    "gmf4": 111.0e-6, # output nmos gated by n1
    "go": 3.57e-6,    # OUT, output nmos gds dominates
    "g1": 85e-9,      # n1, stacked mirror output and pair gds
    "C1": 0.875e-12,  # n1, output nmos gate 731 fF, stage-2 gate, drains, wire
    "C2": 85e-15,     # n2, two pmos gates, drains, wire
    "C3": 45e-15,     # n3, output pmos gate, drains, wire
    "CL": 20e-12,     # specified load
    # design values from python -m model.compensation
    "Cm": 9.9e-12,    # miller, OUT to n1
    "Cp": 2.0e-12,    # positive feedback, n3 to n1
}


def typical(**changes):
    """A copy of the typical set with some values replaced."""
    p = dict(TYPICAL)
    p.update(changes)
    return p
