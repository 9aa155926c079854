import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from records.crossings import describe
from records.runs import (NUMBER, RecordError, Simulation, complaints, every_corner, failure_section, figures, heading,
                          rst_table, run_all, write_record)

CONFIG = "signoff/macro.toml"
BENCH = "selftest_macro"
OUT = Path("build/selftest_gates")
DOCUMENT = Path("doc/selftest_gates.rst")
COMMAND = "make selftest-gates"
MODULE = "records.selftest_gates"
CORNERS = ("tt", "slow", "fast")
# each signoff runs one ngspice thread
PARALLEL = 3
# the self-test's own limit on PASS, in clock cycles after TEST_EN
PASS_CYCLES = 64
# The bench as written runs with the configuration's options alone; the other set sharpens the
# tester's edges and integrates with backward Euler, the least change found that runs at slow.
SETTINGS = {
    "bench as written": {},
    "0.1 ns edges and backward Euler": {"edge": "0.1n", "max_order": 1},
}
# attempts at slow before the record: the attempt changed, --at, outcome, wall time
TRIED = (
    ("-", "-", "stopped at 0.549 us, in the supply ramp", "0.3"),
    ("1", "max_step=20n", "stopped at 0.550 us, in the supply ramp", "0.4"),
    ("1", "ramp=0", "stopped at 20.003 us, on the edge of TEST_EN", "0.5"),
    ("3", "ramp=0 edge=0.1n", "stopped at 102.06 us, on an edge of CLK", "1.1"),
    ("4", "ramp=0 edge=0.1n max_order=1", "PASS, DONE and PASS 35 cycles after TEST_EN", "22.0"),
    ("5", "edge=0.1n max_order=1", "PASS, DONE and PASS 35 cycles after TEST_EN", "21.0"),
    ("6", "max_order=1", "stopped at 25.26 us, on the falling edge of CLK", "1.5"),
    ("6", "edge=0.1n", "stopped at 0.549 us, in the supply ramp", "0.4"),
)

STARTED = "Doing analysis at TEMP"
STOPPED = re.compile(rf"(Timestep too small); time = ({NUMBER})[^\n]*?(?:trouble with (\w+) \"?([^\"\s]+)\"?)?[ \t]*$", re.M)
ABORTED = re.compile(r"^.*simulation\(s\) aborted.*$", re.M)
# the measure after the transient, which prints only once the run reaches its end
FINISHED = re.compile(rf"^supply\s*=\s*{NUMBER}", re.M)


@dataclass
class Outcome:
    """What one run of the bench came to: PASS, FAIL or stopped, and where."""

    verdict: str
    detail: str = ""
    stopped_us: float = None
    done_cycles: float = None
    pass_cycles: float = None


def outcome(folder):
    """The outcome of a run folder; RecordError where its log is missing or says neither an end nor a stop."""
    folder = Path(folder)
    path = folder / "run.log"
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if STARTED not in text:
        raise RecordError(f"{path} shows no analysis")
    stop = STOPPED.search(text)
    if stop:
        where = f", trouble with {stop[3]} {stop[4]}" if stop[3] else ""
        return Outcome("stopped", f"{stop[1]}{where}", float(stop[2]) * 1e6)
    aborted = ABORTED.search(text)
    if aborted:
        return Outcome("stopped", aborted[0].strip())
    if not FINISHED.search(text):
        raise RecordError(f"{path} neither reaches the end of the transient nor says why it stopped")
    printed = figures(folder)
    said = complaints(folder, "selftest")
    done, passed = printed.get("done_cycles"), printed.get("pass_cycles")
    if done is None:
        if not said:
            raise RecordError(f"{folder} finished but holds no DONE figure and no reason")
        return Outcome("FAIL", "; ".join(said))
    if passed is not None and passed <= PASS_CYCLES:
        return Outcome("PASS", "", None, done, passed)
    reason = "; ".join(said) or f"PASS {passed:.0f} cycles after TEST_EN, over {PASS_CYCLES}"
    return Outcome("FAIL", reason, None, done, passed)


def plan(out=OUT):
    simulations = []
    for corner in CORNERS:
        for name, at in SETTINGS.items():
            folder = "_".join([corner, *(f"{key}_{value}" for key, value in at.items())])
            simulation = Simulation(CONFIG, BENCH, corner, out / folder, at=dict(at), schematic=True)
            simulation.settings = name
            simulations.append(simulation)
    return simulations


def run_timed(simulations, parallel=PARALLEL):
    """Run each simulation once and note its wall time in minutes."""

    def run(simulation):
        start = time.monotonic()
        run_all([simulation], 1)
        simulation.minutes = (time.monotonic() - start) / 60
        return simulation

    with ThreadPoolExecutor(parallel) as pool:
        return list(pool.map(run, simulations))


def cycles(value):
    return "-" if value is None else f"{value:.0f}"


def row_of(simulation):
    folders = simulation.folders()
    if len(folders) != 1:
        raise RecordError(f"signoff left {len(folders)} run folders where one was expected")
    found = outcome(folders[0])
    verdict = found.verdict if not found.detail else f"{found.verdict}: {found.detail}"
    stopped = "-" if found.stopped_us is None else f"{found.stopped_us:.3f} us"
    return [simulation.corner, simulation.settings, verdict, stopped, cycles(found.done_cycles),
            cycles(found.pass_cycles), f"{simulation.minutes:.1f}"], found


def lines_of(simulations, config=CONFIG):
    table, failed, verdicts = [], [], {}
    for simulation in simulations:
        try:
            row, found = row_of(simulation)
            verdicts[simulation.corner, simulation.settings] = found.verdict
        except RecordError as error:
            row = [simulation.corner, simulation.settings, "no outcome", "-", "-", "-", f"{simulation.minutes:.1f}"]
            failed.append(f"``{simulation.command}``: {error}")
        table.append(row)
    described = every_corner(config)
    own, other = SETTINGS
    ran = {name: [corner for corner in CORNERS if verdicts.get((corner, name)) in ("PASS", "FAIL")] for name in SETTINGS}
    if ran[own] == list(CORNERS):
        summary = "With the configuration's options alone the bench as written reaches its end at every corner."
    elif not ran[own]:
        summary = "With the configuration's options alone the bench as written stops at every corner."
    else:
        summary = (f"With the configuration's options alone the bench as written reaches its end at "
                   f"{', '.join(ran[own])} only.")
    summary += f" With {other} it reaches its end at {', '.join(ran[other]) or 'no corner'}."
    lines = [
        *heading("Self-test with the sequencer's gates", MODULE, COMMAND),
        "The selftest_macro bench runs the self-test on scumble_macro, whose sequencer is the flow's routed",
        "netlist of kit cells, about 1,450 transistors, beside the amplifier's schematic. VDDD and VSSD are",
        "joined to the supply and ground. CLK runs at 32 kHz and TEST_EN rises 20 us after time zero; the",
        f"self-test passes where PASS rises within {PASS_CYCLES} clock cycles of TEST_EN. Each run is one call of",
        "``signoff sim`` on the schematic with one ngspice thread and the configuration's options",
        "(reltol=1e-4, method=gear, KLU). The second set of settings passes edge=0.1n and max_order=1 with",
        "``--at``; the deck then sets ngspice's maxord to 1 beside those options. For example:",
        "",
        f"``{simulations[0].command}``",
        "",
        f"The corners are {', '.join(f'{name} ({describe(described[name])})' for name in CORNERS)}.",
        "A run that ngspice stops is a row with the simulator's message and the time it stopped at.",
        "Wall times are of the whole call, with three calls side by side.",
        "",
        summary,
        "",
        *rst_table(["Corner", "Settings", "Outcome", "Stopped at", "DONE (cycles)", "PASS (cycles)", "Wall (min)"],
                   table, [6, 22, 30, 10, 8, 8, 8]),
        "Cause of the stops",
        "------------------",
        "",
        "Every stop is a NaN in the solution, as a diagnostic copy of the model's OSDI library that logged each",
        "device's terminal voltages showed (built outside the project for this search, not kept). On a step in",
        "which a latch resolves or a buffer behind an",
        "input crosses its threshold, Newton's iterates grow without bound until PSP 103 returns NaN; the",
        "kit's Verilog-A model has no voltage limiting. ngspice does not restore the node voltages after it",
        "rejects a time point, and the OSDI devices evaluate at the last iterate, so every retry down to the",
        "minimum step is NaN again and the run ends with timestep too small. Tolerances and iteration limits",
        "did not cure it, and the solver only moved the stops: with ngspice's sparse solver the schematic ran",
        "to its end at tt with the second settings, with KLU it stops as the table shows, and the extracted",
        "macro runs at every corner with KLU (row selftest_macro of the configuration). The steps into each",
        "switching event bear on it. With 0.1 ns edges an",
        "input completes its swing in the short steps that follow its breakpoint, before the buffers behind",
        "it respond, and backward Euler keeps the steps shorter than the second-order formula at the same",
        "tolerances. Neither alone runs at slow.",
        "",
        "Attempts at slow",
        "----------------",
        "",
        "Each attempt changes one setting of an earlier one and is one call of",
        f"``signoff sim {CONFIG} {BENCH} --corner slow --schematic --at NAME=VALUE``, made before the",
        "configuration took KLU, with ngspice's default sparse solver:",
        "",
        *rst_table(["Attempt", "From", "--at", "Outcome", "Wall (min)"],
                   [[str(number), *entry] for number, entry in enumerate(TRIED, 1)], [6, 6, 28, 50, 8]),
    ]
    return lines + failure_section("Runs without an outcome", failed), failed


def main():
    simulations = run_timed(plan())
    lines, failed = lines_of(simulations)
    return write_record(DOCUMENT, lines, f"{len(simulations)} runs", failed)


if __name__ == "__main__":
    sys.exit(main())
