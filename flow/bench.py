import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "sequencer.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
DESIGN = Path("ihp-sg13g2") / "sequencer" / "base"
ORFS_FOLDERS = ["logs", "objects", "reports", "results"]

# the Liberty files that config.mk names for CORNERS
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

ROUTER_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.MULTILINE)
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)


class FlowError(Exception):
    pass


def router_violations(text):
    """The detailed router's count after its last iteration."""
    counts = ROUTER_COUNT.findall(text)
    if not counts:
        raise FlowError("the route log holds no violation count of the detailed router")
    return int(counts[-1])


def worst_slacks(text):
    """Setup and hold slack in ns from report_worst_slack -max and -min."""
    found = {}
    for kind, value in WORST_SLACK.findall(text):
        if kind in found:
            raise FlowError(f"the timing report gives the worst {kind} slack twice")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"the worst {kind} slack '{value}' is not a number") from None
        # INF means that no path was timed
        if not math.isfinite(slack):
            raise FlowError(f"the worst {kind} slack is {value}: no path was timed")
        found[kind] = slack
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"the timing report holds no worst {kind} slack")
    return found["max"], found["min"]


def worst_over_corners(slacks):
    """The least setup and the least hold slack over {corner: (setup, hold)}."""
    if not slacks:
        raise FlowError("no corner was timed")
    setup = min(setup for setup, _ in slacks.values())
    hold = min(hold for _, hold in slacks.values())
    return setup, hold


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    for name in ORFS_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)
    command = [
        "make", "-f", str(Path(flow_home) / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "finish",
    ]
    # A calling make's -j and -k reach the flow's make through MAKEFLAGS, and with them the flow
    # stopped at its floorplan's SDC with no rule to make it.
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    with open(work / "flow.log", "w") as log:
        # from the work folder, so that nothing lands in FLOW_HOME
        result = subprocess.run(command, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow failed with exit code {result.returncode}, see {work / 'flow.log'}")
    results = work / "results" / DESIGN
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")


def run_sta(work, corner):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise FlowError("PDK_ROOT is not set")
    results = work / "results" / DESIGN
    report = work / f"sta_{corner}.rpt"
    report.unlink(missing_ok=True)
    env = dict(os.environ)
    env.update(
        STA_LIB=str(Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / LIBERTY[corner]),
        STA_ODB=str(results / "6_final.odb"),
        STA_SPEF=str(results / "6_final.spef"),
        STA_SDC=str(SDC),
        STA_REPORT=str(report),
    )
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(STA_SCRIPT)]
    with open(work / f"sta_{corner}.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"timing at {corner} failed with exit code {result.returncode}, see sta_{corner}.log")
    return worst_slacks(read_text(report))


def main(argv):
    if len(argv) > 1:
        work = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"])
    else:
        print("usage: python -m flow.bench [FOLDER] (default $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        run_flow(work)
        violations = router_violations(read_text(work / "logs" / DESIGN / "5_2_route.log"))
        slacks = {corner: run_sta(work, corner) for corner in LIBERTY}
        setup, hold = worst_over_corners(slacks)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
