"""Typical small-signal parameters of the core at 0.9 V and 27 C, in SI units.

These are first estimates from the branch currents of the architecture; they
are replaced by the block benches' operating point once the transistors exist.
"""

TYPICAL = {
    "gm1": 5.2e-6,    # pair device, 200 nA at gm/ID near 26
    "gmd": 3.6e-6,    # mirror diode, NMOS 200 nA, moderate inversion
    "gm2": 5.4e-6,    # stage-2 NMOS, 300 nA, same inversion as the mirror
    "g2": 7.5e-6,     # diode-connected PMOS load of stage 2, 300 nA
    "gm3": 7.5e-6,    # stage-3 PMOS, 300 nA
    "gmf3": 5.4e-6,   # stage-3 NMOS load gated by n1d, 300 nA
    "g3": 40e-9,      # n3 output conductance, stage-3 PMOS and NMOS load
    "gm4": 75e-6,     # output PMOS, 5 uA, moderate inversion
    "gmf4": 90e-6,    # output NMOS, 5 uA
    "go": 0.5e-6,     # OUT output conductance at 5 uA
    "g1": 2e-9,       # n1 output conductance, pair and mirror
    "C1": 50e-15,     # n1 parasitic, pair drain and stage-2 gate
    "C2": 60e-15,     # n2 parasitic, diode load and stage-3 gate
    "C3": 150e-15,    # n3 parasitic, output PMOS gate
    "CL": 20e-12,     # specified load
    # design values from python -m model.compensation
    "Cm": 20.1e-12,   # Miller, OUT to n1
    "Cp": 1.6e-12,    # positive feedback, n3 to n1
}


def typical(**changes):
    """A copy of the typical set with some values replaced."""
    p = dict(TYPICAL)
    p.update(changes)
    return p
