import sys
from dataclasses import dataclass, field
from pathlib import Path

from records.runs import (RecordError, Simulation, applies, failure_section, figures, heading, rst_table, run_all,
                          seed, spec_rows, summary, record)

CONFIG = "signoff/scumble.toml"
OUT = Path("build/mismatch")
DOCUMENT = Path("doc/mismatch.rst")
COMMAND = "make mc"
MODULE = "records.mismatch"
# one signoff at a time, which runs two ngspice side by side
PARALLEL = 1
CORES = 2
STABILITY = [("pm_deg", "min"), ("gain_margin_db", "min"), ("ringing_pct", "max")]
TRIP = [("above_offset_mv", "abs"), ("above_margin_mv", "min"), ("below_offset_mv", "abs"), ("below_margin_mv", "min")]


@dataclass
class Set:
    name: str
    bench: str
    samples: int
    figures: list
    at: dict = field(default_factory=dict)


SETS = [
    Set("offset", "offset", 200, [("vos_mv", "abs")]),
    Set("phase_margin_low", "loopgain", 30, STABILITY, {"heavy": 0, "cload": "30p", "vcm": 0.15}),
    Set("phase_margin_high", "loopgain", 30, STABILITY, {"heavy": 0, "cload": "30p", "vcm": 0.35}),
    Set("heavy_low", "loopgain", 30, STABILITY, {"heavy": 1, "cload": "100p", "vcm": 0.15}),
    Set("heavy_high", "loopgain", 30, STABILITY, {"heavy": 1, "cload": "100p", "vcm": 0.35}),
    Set("idle", "idle", 30, [("power_uw", "max")], {"heavy": 0}),
    Set("idle_heavy", "idle", 30, [("power_uw", "max")], {"heavy": 1}),
    Set("trip_low", "trip", 30, TRIP, {"window": 0}),
    Set("trip_high", "trip", 30, TRIP, {"window": 1}),
]
SENSES = {"abs": "farthest from zero", "min": "least", "max": "greatest"}


def plan(config=CONFIG, out=OUT):
    return [Simulation(config, one.bench, "tt", out / one.name, at=one.at, samples=one.samples, cores=CORES) for one in SETS]


def samples_of(simulation, expected):
    """{seed: figures} of every sampled run folder, which must number `expected`."""
    sampled = [folder for folder in simulation.folders() if "_sample_" in folder.name]
    if len(sampled) != expected:
        raise RecordError(f"signoff left {len(sampled)} sampled runs of {simulation.bench} where {expected} were asked for")
    found = {seed(folder): figures(folder) for folder in sampled}
    if len(found) != expected:
        raise RecordError(f"the {expected} samples of {simulation.bench} do not have {expected} different seeds")
    return found


def seed_range(seeds):
    seeds = sorted(seeds)
    if seeds == list(range(seeds[0], seeds[-1] + 1)):
        return f"{seeds[0]} to {seeds[-1]}"
    return ", ".join(map(str, seeds))


def lines_of(sets, simulations, config=CONFIG):
    rows = spec_rows(config)
    table, judged, failed = [], [], []
    for one, simulation in zip(sets, simulations):
        try:
            found = samples_of(simulation, one.samples)
            for name, sense in one.figures:
                lacking = [number for number, printed in found.items() if name not in printed]
                if lacking:
                    raise RecordError(f"{len(lacking)} samples printed no {name}, first seed {min(lacking)}")
                mean, sigma, worst = summary([printed[name] for printed in found.values()], sense)
                table.append([f"{one.bench}.{name}", simulation.conditions, f"{mean:.4g}", f"{sigma:.3g}",
                              f"{worst:.4g} ({SENSES[sense]})", str(len(found)), seed_range(found), f"``{simulation.command}``"])
        except RecordError as error:
            failed.append(f"``{simulation.command}``: {error}")
        for row, (status, detail) in simulation.rows().items():
            if row in rows and not applies(rows[row], simulation.at):
                continue
            if " sample" in detail or "samples" in detail:
                judged.append([row, status, detail, f"``{simulation.command}``"])

    lines = [
        *heading("Mismatch runs", MODULE, COMMAND),
        "Each set below is one call of ``signoff sim`` at the typical corner (tt, 0.9 V, 27 C) with",
        "the kit's mismatch models, fixed seeds and two ngspice runs at a time, each on one thread.",
        "Sigma is the sample standard deviation. The worst is taken in the sense given beside it.",
        "The core, the bias and the test path are simulated from their extracted layouts, the",
        "sequencer's buffers from the kit's drawing. The trip offsets are each comparator's trip level",
        "minus its reference, and the margins are what is left of the 40 mV half window.",
        "",
        *rst_table(["Figure", "Conditions", "Mean", "Sigma", "Worst", "Samples", "Seeds", "Command"], table,
                   [14, 12, 7, 7, 14, 7, 7, 32]),
        "Rows judged by signoff",
        "----------------------",
        "",
        "The rows of the specification that take samples were judged by signoff in the same calls,",
        "each where it holds; signoff also judges a row on a set of the other mode, which is left out.",
        "",
        *rst_table(["Row", "Status", "Value", "Command"], judged, [14, 14, 36, 36]),
    ]
    return lines + failure_section("Sets without figures", failed), failed


def main():
    return record(run_all(plan(), PARALLEL), lambda simulations: lines_of(SETS, simulations), DOCUMENT, "sets")


if __name__ == "__main__":
    sys.exit(main())
