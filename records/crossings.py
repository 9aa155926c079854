import sys
from pathlib import Path

from records.runs import (RecordError, Simulation, applies, corners, failure_section, figures, heading, rst_table,
                          run_all, spec_rows, record)

CONFIG = "crossings/scumble.toml"
OUT = Path("build/crossings")
DOCUMENT = Path("doc/crossings.rst")
COMMAND = "make crossings"
MODULE = "records.crossings"
# each signoff runs one ngspice at a time, and two run side by side
PARALLEL = 2
# longest first, so that the pool ends together; each call sets the mode, so it makes one run
NORMAL = {"heavy": 0, "cload": "20p"}
HEAVY = {"heavy": 1, "cload": "100p"}
BENCHES = [
    ("selftest", [{}]),
    ("loopgain", [{"heavy": 0, "cload": cload, "vcm": vcm} for cload in ("10p", "30p") for vcm in (0.15, 0.35)]
     + [{"heavy": 1, "cload": cload, "vcm": vcm} for cload in ("30p", "100p") for vcm in (0.15, 0.35)]),
    ("startup", [{"ramp": "1u"}]),
    ("follower", [NORMAL, HEAVY]),
    ("heavy_change", [{}]),
    ("idle", [{"heavy": 0}, {"heavy": 1}]),
    ("openloop", [{**mode, "vcm": vcm} for mode in (NORMAL, HEAVY) for vcm in (0.15, 0.35)]),
    ("noise", [{"vcm": 0.15}, {"vcm": 0.35}]),
    ("trim_range", [{}]),
]
PM_TARGET_DEG = 60


def folder_name(bench, at):
    return "_".join([bench, *(f"{name}_{value}" for name, value in at.items())])


def plan(config=CONFIG, out=OUT):
    return [
        Simulation(config, bench, corner["name"], out / corner["name"] / folder_name(bench, at), at=at)
        for corner in corners(config)
        for bench, conditions in BENCHES
        for at in conditions
    ]


def binding(row):
    """A row that the specification states at every corner, so at every crossing too."""
    return not row.get("stretch", False) and "corners" not in row


def run_folder_name(detail):
    """The run folder that signoff names after a row's place, 'corner name=value' to corner_name_value."""
    return detail.rsplit(" at ", 1)[-1].replace("=", "_").replace(" ", "_")


def judged_rows(simulation, rows):
    """signoff's verdicts on the rows that hold at the run's parameters, {name: (status, detail)}."""
    return {name: verdict for name, verdict in simulation.rows().items()
            if name not in rows or applies(rows[name], simulation.at)}


def verdict(simulation, rows, printed, folder=None):
    words = []
    for name, (status, detail) in judged_rows(simulation, rows).items():
        if folder is not None and run_folder_name(detail) != folder.name:
            continue
        value = detail.split(" at ")[0]
        if name in rows and binding(rows[name]):
            words.append(f"{name} {status}, {value}")
        elif name in rows:
            words.append(f"{name} not binding here ({status}, {value})")
    if simulation.bench == "loopgain" and "pm_deg" in printed:
        met = printed["pm_deg"] >= PM_TARGET_DEG
        words.append(f"design target of {PM_TARGET_DEG} deg {'met' if met else 'missed'}")
    if simulation.code != 0 and not any("missed" in word or "not measured" in word for word in words):
        other = [name for name, (status, _) in simulation.rows().items()
                 if name not in judged_rows(simulation, rows) and not status.startswith("met")]
        words.append(f"signoff sim exited with {simulation.code}"
                     + (f" on {', '.join(other)}, judged in the other mode" if other else ""))
    return "; ".join(words) or "no row of the specification"


def describe(corner):
    words = [corner["process"], f"{corner['vdd']} V", f"{corner['temp']} C"]
    passives = {corner.get(kind, "typ") for kind in ("res", "cap", "hbt")}
    return ", ".join(words + [f"passives {passives.pop()}" if len(passives) == 1 else "mixed passives"])


def lines_of(simulations, config=CONFIG):
    rows = spec_rows(config)
    described = {corner["name"]: describe(corner) for corner in corners(config)}
    table, failed, margins, missed = [], [], [], []
    for simulation in simulations:
        # a bench whose own rows set parameters runs once for each, in a folder of its own
        folders = simulation.folders() or [None]
        for folder in folders:
            conditions = simulation.conditions
            if len(folders) > 1:
                conditions = folder.name[len(simulation.corner):].lstrip("_").replace("_", " ") or "default"
            try:
                if folder is None:
                    raise RecordError("signoff left no run folder")
                printed = figures(folder)
            except RecordError as error:
                printed = {}
                failed.append(f"``{simulation.command}``: {error}")
            shown = ", ".join(f"{name} {value:.4g}" for name, value in printed.items()) or "none"
            judged = verdict(simulation, rows, printed, folder if len(folders) > 1 else None)
            table.append([simulation.corner, simulation.bench, conditions, shown, judged])
            if "pm_deg" in printed:
                margins.append((printed["pm_deg"], f"{simulation.corner} with {conditions}"))
        missed += [f"{name} at {simulation.corner}" for name, (status, _) in judged_rows(simulation, rows).items()
                   if name in rows and binding(rows[name]) and not status.startswith("met")]
    least = min(margins) if margins else None
    outcome = [
        f"Of {len(table)} runs in {len(simulations)} calls of signoff sim, {len(failed)} gave no figures, and {len(missed)} binding rows were not met"
        + (f" ({', '.join(missed)})." if missed else "."),
    ]
    if least:
        outcome.append(f"The least phase margin is {least[0]:.1f} degrees, at {least[1]}.")

    lines = [
        *heading("Crossing runs", MODULE, COMMAND),
        "Each block's shortest bench was run once at the crossings of the specification's ranges",
        "that the three locked corners leave out, in the normal mode and with HEAVY high (heavy=1,",
        "30 pF and 100 pF). The corners are added by crossings/scumble.toml,",
        "which includes signoff/scumble.toml and stays out of CI. Every run is one call of",
        "``signoff sim`` with one ngspice thread, without mismatch (``--samples 0``), for example:",
        "",
        f"``{simulations[0].command}``",
        "",
        "The core, the bias and the test path are simulated from their extracted layouts, the",
        "sequencer's buffers from the kit's drawing. A verdict names each row of the specification that",
        "holds at every corner, with signoff's status and value. Rows that the specification",
        "states at one corner alone (power, the typical follower and the slow settling) are",
        "judged by signoff all the same, and are marked as not binding here. signoff judges",
        "every row of a bench at the parameters of a call, so a row of one mode on a run of the",
        "other is left out of the verdict.",
        f"The loop gain also shows the design target of {PM_TARGET_DEG} degrees of phase margin.",
        "",
        *outcome,
        "",
        *rst_table(["Corner", "Conditions"], [[name, text] for name, text in described.items()], [30, 70]),
        *rst_table(["Corner", "Bench", "Conditions", "Figures", "Verdict"], table, [14, 9, 13, 32, 32]),
        "Not run",
        "-------",
        "",
        "The offset, psrr and trip benches and the start-up with the 1 ms ramp were not run at the",
        "crossings.",
        "",
    ]
    return lines + failure_section("Runs without figures", failed), failed


def main():
    return record(run_all(plan(), PARALLEL), lines_of, DOCUMENT)


if __name__ == "__main__":
    sys.exit(main())
