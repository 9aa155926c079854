import re
import sys
from pathlib import Path

from records.crossings import describe
from records.runs import (RecordError, Simulation, complaints, every_corner, failure_section, figures, heading, rst_table,
                          run_all, record)

CONFIG = "signoff/scumble.toml"
OUT = Path("build/selftest_ramp")
DOCUMENT = Path("doc/selftest_ramp.rst")
COMMAND = "make selftest-ramp"
MODULE = "records.selftest_ramp"
# each signoff runs one ngspice, and two run side by side
PARALLEL = 2
RAMP_MS = 10
# TEST_EN high from time zero, INN tied to OUT as in the application
CONDITIONS = {"ramp": f"{RAMP_MS}m", "enable_delay": 0, "external_feedback": 1}
# ngspice stopped the logic with a time reversal at slow; the smaller step is the first cure tried
# longest first, so that the pool ends together
RUNS = [
    ("slow", {"max_step": "50n"}),
    ("tt", {}),
    ("slow", {}),
]
# the bench's own max_step
DEFAULT_STEP = "0.2u"
STOPPED = re.compile(r"^.*(?:time reversal|error).*$", re.M | re.I)
# a row's detail ends in its conditions
LIMIT = re.compile(r"^(.*?) at \S+")


def plan(out=OUT):
    return [
        Simulation(CONFIG, "selftest", corner, out / "_".join([corner, *(f"{name}_{value}" for name, value in extra.items())]),
                   at=CONDITIONS | extra)
        for corner, extra in RUNS
    ]


def stopped(folder):
    """The simulator's lines that name an error or a time reversal, in order."""
    path = Path(folder) / "run.log"
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    return [line.strip() for line in STOPPED.findall(text)]


def volts(printed, name):
    return f"{printed[name]:.3f}" if name in printed else "-"


def row_of(simulation):
    folders = simulation.folders()
    if len(folders) != 1:
        raise RecordError(f"signoff left {len(folders)} run folders where one was expected")
    folder = folders[0]
    printed = figures(folder)
    said = complaints(folder, "selftest")
    errors = stopped(folder)
    if "done_cycles" not in printed and not said and not errors:
        raise RecordError("the run printed neither DONE nor a reason")
    if "pass_cycles" in printed:
        reads = f"high, {printed['pass_cycles']:.0f} cycles after TEST_EN"
    elif "done_cycles" in printed:
        reads = "low"
    else:
        reads = "-"
    status, detail = simulation.rows().get("selftest", ("not judged", ""))
    match = LIMIT.match(detail)
    verdict = f"{status}, {match[1]}" if match and status.startswith(("met", "missed")) else status
    if errors:
        said = [*said, f"{len(errors)} simulator errors, the first: {errors[0]}"]
    notes = "; ".join(said) or "-"
    step = simulation.at.get("max_step", DEFAULT_STEP)
    return [simulation.corner, step, volts(printed, "ready_supply_v"), volts(printed, "done_supply_v"),
            volts(printed, "pass_supply_v"), reads, verdict, notes]


def lines_of(simulations, config=CONFIG):
    table, failed = [], []
    for simulation in simulations:
        try:
            table.append(row_of(simulation))
        except RecordError as error:
            table.append([simulation.corner, simulation.at.get("max_step", DEFAULT_STEP), "-", "-", "-", "-", "-", str(error)])
            failed.append(f"``{simulation.command}``: {error}")
    described = every_corner(config)
    table.sort(key=lambda row: (list(described).index(row[0]), row[1] != DEFAULT_STEP))
    outcome = [f"At {row[0]} with a maximum step of {row[1]}, PASS rose with the supply at {row[4]} V,"
               f" and the corner's supply is {described[row[0]]['vdd']} V." for row in table if row[4] != "-"]
    run_corners = sorted({simulation.corner for simulation in simulations}, key=list(described).index)
    lines = [
        *heading("Self-test on a slow supply ramp", MODULE, COMMAND),
        f"The supply of the selftest bench ramps from zero to its corner's value in {RAMP_MS} ms, with TEST_EN",
        "following the supply from time zero and INN tied to OUT outside the IP. The bench then runs",
        "for 0.2 ms at the full supply. The core, the bias and the test path are simulated from",
        "their extracted layouts, the sequencer's buffers from the kit's drawing. Each run is one call of ``signoff sim``",
        "with one ngspice thread, for example:",
        "",
        f"``{simulations[0].command}``",
        "",
        f"The corners run are {', '.join(f'{name} ({describe(described[name])})' for name in run_corners)}.",
        "The maximum time step is the bench's parameter max_step. Supplies are read where READY",
        "crosses half of the supply and where DONE and PASS cross half of the final supply.",
        "PASS is read at the end of the record. The sequencer's input bridges switch at half of",
        "the corner's final supply, so in this bench the logic sees a high input only above that",
        "supply, whatever the level of READY. A run in which ngspice reports an error is void,",
        "and its figures are left out.",
        "",
        *outcome,
        "",
        *rst_table(["Corner", "Max step", "READY at (V)", "DONE at (V)", "PASS at (V)", "PASS reads", "Row selftest",
                    "Notes"], table, [8, 8, 9, 9, 9, 16, 20, 21]),
    ]
    return lines + failure_section("Runs without figures", failed), failed


def main():
    return record(run_all(plan(), PARALLEL), lines_of, DOCUMENT)


if __name__ == "__main__":
    sys.exit(main())
