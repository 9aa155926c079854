import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

from model.extract import CMIM_AREA
from records.runs import (RecordError, Simulation, complaints, failure_section, figures, heading, rst_table, run_all,
                          record)

CONFIG = "signoff/scumble.toml"
OUT = Path("build/coverage")
DOCUMENT = Path("doc/selftest_coverage.rst")
COMMAND = "make coverage"
MODULE = "records.coverage"
CORE = Path("spice/core.spice")
SCALES = [1, 3, 10, 30]
# two Cm halves and Cp
MILLER = ("xcm_a", "xcm_b")
POSITIVE = ("xcp",)
# each signoff runs one ngspice, and two run side by side
PARALLEL = 2
# the plain benches, which the rows with their own conditions would otherwise sweep; longest first
# the normal mode alone, since the heavy mode's rows would add runs of their own
BENCHES = [
    ("selftest", {"enable_delay": "20u", "external_feedback": 1}),
    ("follower", {"heavy": 0, "cload": "20p"}),
    ("openloop", {"heavy": 0, "cload": "20p", "vcm": 0.25}),
]
LEFT_OUT = shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache")
CAPACITOR = re.compile(r"^(?P<name>x\w+)\s+\S+\s+\S+\s+cap_cmim\s+w=(?P<w>[\d.]+)u\s+l=(?P<l>[\d.]+)u\s*$")


def capacitors(text):
    """{instance: (w, l) in um} of the compensation capacitors in the core's netlist."""
    found = {}
    for line in text.splitlines():
        match = CAPACITOR.match(line.strip())
        if match and match["name"] in MILLER + POSITIVE:
            if match["name"] in found:
                raise RecordError(f"{match['name']} stands twice in the core")
            found[match["name"]] = (float(match["w"]), float(match["l"]))
    missing = [name for name in MILLER + POSITIVE if name not in found]
    if missing:
        raise RecordError(f"the core has no cap_cmim line with w and l in um for {', '.join(missing)}")
    return found


def scaled_core(text, scale):
    """The core's netlist with the area of Cm and Cp multiplied by scale, each capacitor kept square in shape."""
    if scale <= 0:
        raise RecordError(f"scale {scale} is not positive")
    sizes = capacitors(text)
    factor = math.sqrt(scale)
    lines = []
    for line in text.splitlines(keepends=True):
        match = CAPACITOR.match(line.strip())
        if match and match["name"] in sizes:
            w, l = sizes[match["name"]]
            line = re.sub(r"\bw=[\d.]+u\s+l=[\d.]+u", f"w={w * factor:.6g}u l={l * factor:.6g}u", line)
        lines.append(line)
    return "".join(lines)


def picofarads(text):
    """Cm and Cp of the netlist from their area at the typical density, without fringe."""
    sizes = capacitors(text)
    total = [sum(sizes[name][0] * sizes[name][1] for name in group) * CMIM_AREA * 1e12 for group in (MILLER, POSITIVE)]
    return tuple(total)


def copy_project(scale, root, source=Path(".")):
    """A copy of the project's sources with Cm and Cp scaled, its own sequencer build and a link to the venv."""
    if root.exists():
        shutil.rmtree(root)
    shutil.copytree(source, root, ignore=LEFT_OUT)
    core = root / CORE
    core.write_text(scaled_core(core.read_text(), scale))
    (root / "build").mkdir()
    (root / "build/venv").symlink_to((source / "build/venv").resolve())
    subprocess.run(["make", "-s", "build/rtl/sequencer.vvp"], cwd=root, check=True)
    return root


def plan(scales=SCALES, out=OUT):
    return [
        Simulation(CONFIG, bench, "tt", Path("build/runs") / bench, at=at, schematic=True, root=out / f"scale_{scale}")
        for scale in scales
        for bench, at in BENCHES
    ]


def result(simulation):
    """The figures of a simulation's one run, and what its measurement said where it printed none."""
    folders = simulation.folders()
    if len(folders) != 1:
        raise RecordError(f"signoff left {len(folders)} run folders where one was expected")
    return figures(folders[0]), complaints(folders[0], simulation.bench)


def cells(simulation):
    """The table's text for one run; raises where the run says nothing about the amplifier."""
    printed, said = result(simulation)
    if simulation.bench == "openloop":
        if "ugb_khz" not in printed:
            raise RecordError("the open-loop run printed no UGB")
        return f"{printed['ugb_khz']:.3g}"
    if simulation.bench == "follower":
        if "settle_us" in printed:
            return f"{printed['settle_us']:.3g}"
        if said:
            return "no figure: " + "; ".join(said)
        raise RecordError("the follower run printed neither a settling time nor a reason")
    status = simulation.rows().get("selftest", ("not judged", ""))[0]
    if "pass_cycles" in printed:
        return f"{status}, PASS at {printed['pass_cycles']:.0f} cycles"
    if "done_cycles" in printed:
        return f"{status}, DONE at {printed['done_cycles']:.0f} cycles and PASS low"
    if said:
        return f"{status}, {'; '.join(said)}"
    raise RecordError("the self-test run printed neither DONE nor a reason")


def summary(passed, other):
    if not other:
        return f"PASS rose at every scale run ({', '.join(passed)})."
    if not passed:
        return f"PASS rose at no scale run ({', '.join(other)})."
    return f"PASS rose at the scales {', '.join(passed)}, and not at {', '.join(other)}."


def lines_of(scales, simulations):
    table, failed, passed, other = [], [], [], []
    for scale in scales:
        group = [simulation for simulation in simulations if simulation.root.name == f"scale_{scale}"]
        row = {bench: "not run" for bench, _ in BENCHES}
        for simulation in group:
            try:
                row[simulation.bench] = cells(simulation)
            except RecordError as error:
                row[simulation.bench] = "no figures"
                failed.append(f"``{simulation.command}``: {error}")
        try:
            if not group:
                raise RecordError("no run")
            miller, positive = picofarads((group[0].root / CORE).read_text())
            sizes = f"{miller:.1f}", f"{positive:.1f}"
        except (OSError, RecordError) as error:
            sizes = "-", "-"
            failed.append(f"scale {scale}: {error}")
        table.append([str(scale), *sizes, row["openloop"], row["follower"], row["selftest"]])
        (passed if "PASS at" in row["selftest"] else other).append(str(scale))

    example = next(simulation for simulation in simulations if simulation.bench == "selftest")
    lines = [
        *heading("Self-test coverage of a slow amplifier", MODULE, COMMAND),
        "The self-test is meant to fail an amplifier that is too slow. To see how slow an amplifier",
        "it still passes, the compensation capacitors are made larger in a copy of the project",
        "(build/coverage/scale_N), where the area of both Cm instances and of Cp in the core's",
        "netlist is multiplied by the scale, each capacitor kept square. Cm and Cp below are",
        f"the areas at the typical density of {CMIM_AREA * 1e15:g} fF/um2. The sequencer is built from the copy's own RTL.",
        "",
        "Every run is one call of ``signoff sim`` at the typical corner (tt, 0.9 V, 27 C) on the",
        "schematic of every block, with one ngspice thread and two runs at a time, for example:",
        "",
        f"``{example.command}``",
        "",
        "The UGB is that of the openloop bench at an input level of 0.25 V. The follower settling",
        "is the follower bench's 1% settling of the 0.2 to 0.35 V step and back, within 100 us",
        "of each edge. The self-test column holds signoff's status of the row selftest and the",
        "cycles counted from TEST_EN to PASS.",
        "",
        summary(passed, other),
        "",
        *rst_table(["Scale", "Cm (pF)", "Cp (pF)", "UGB (kHz)", "Follower settling (us)", "Self-test"], table,
                   [7, 8, 8, 10, 27, 40]),
    ]
    return lines + failure_section("Runs without figures", failed), failed


def main():
    for scale in SCALES:
        copy_project(scale, OUT / f"scale_{scale}")
    return record(run_all(plan(), PARALLEL), lambda simulations: lines_of(SCALES, simulations), DOCUMENT)


if __name__ == "__main__":
    sys.exit(main())
