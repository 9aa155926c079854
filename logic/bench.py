import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# single-pole follower at the 130 kHz design UGB, tau = 1 / (2 pi 130 kHz)
TAU_NS = 1e9 / (2 * math.pi * 130e3)
DELAY_NS = 0.0


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Bench:
    sources: tuple
    top: str
    figure: str
    case_line: str
    detail: str
    cases: tuple


BENCHES = {
    "sequencer": Bench(
        sources=("rtl/sequencer.sv", "benches/logic/testpath_model.sv", "benches/logic/sequencer_tb.sv"),
        top="sequencer_tb",
        figure="failures",
        case_line=r"case (\w+): (\d+) checks, (\d+) failed",
        detail="check failed: ",
        cases=(
            "good",
            "slow",
            "above_stuck_high",
            "above_stuck_low",
            "below_stuck_high",
            "below_stuck_low",
            "test_en_drop",
            "ready_drop",
        ),
    ),
    "reset": Bench(
        sources=("rtl/sequencer.sv", "benches/logic/reset_tb.sv"),
        top="reset_tb",
        figure="unknown_outputs",
        case_line=r"case (\w+): (\d+) bits, (\d+) unknown",
        detail="unknown: ",
        cases=("both_low", "ready_low", "test_en_low"),
    ),
}


def parse(text, bench):
    """The bench's figure from its transcript; every line must be one the bench writes."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError("no output")
    final = re.fullmatch(rf"{bench.figure} = (\d+)", lines[-1])
    if final is None:
        raise BenchError(f"last line is not '{bench.figure} = N': {lines[-1]!r}")
    counted = {}
    for line in lines[:-1]:
        if line.startswith(bench.detail):
            continue
        case = re.fullmatch(bench.case_line, line)
        if case is None:
            raise BenchError(f"unexpected line: {line!r}")
        name, total, bad = case.group(1), int(case.group(2)), int(case.group(3))
        if name not in bench.cases or name in counted:
            raise BenchError(f"unknown or repeated case: {name}")
        if total == 0 or bad > total:
            raise BenchError(f"case {name} counts {bad} of {total}")
        counted[name] = bad
    missing = [name for name in bench.cases if name not in counted]
    if missing:
        raise BenchError(f"cases missing: {', '.join(missing)}")
    figure = int(final.group(1))
    if figure != sum(counted.values()):
        raise BenchError(f"{bench.figure} = {figure}, but the cases count {sum(counted.values())}")
    return figure


def run(name, folder, plusargs=()):
    bench = BENCHES[name]
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    sources = [str(ROOT / source) for source in bench.sources]
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", bench.top, "-o", str(image), *sources],
        capture_output=True,
        text=True,
    )
    (folder / f"{name}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed:\n{compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp exited with {ran.returncode}:\n{(ran.stdout + ran.stderr).strip()}")
    return ran.stdout, parse(ran.stdout, bench)


def model_time_constant(folder):
    """The first-order time constant with the model's 1% settling of the follower step, at the run's corner."""
    from model import bench as model_bench
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise BenchError(f"--model needs {error.args[0]}; run it through signoff") from error
    corner = os.environ.get("SIGNOFF_CAP") or "typ"
    *_, rise, fall = model_bench.model_settling(folder, header, netlist, corner)
    return max(rise, fall) / math.log(100)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m logic.bench", description="Icarus benches of the sequencer")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--build", help="work folder, $SIGNOFF_DIR when not given")
    parser.add_argument(
        "--tau-ns", type=float, default=TAU_NS, help="follower time constant of the good case, ns (single pole at 130 kHz)"
    )
    parser.add_argument("--delay-ns", type=float, default=DELAY_NS, help="follower dead time of the good case, ns")
    parser.add_argument("--model", action="store_true",
                        help="take the good case's time constant from the model's settling at the signoff corner")
    args = parser.parse_args(argv)
    folder = args.build or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("give --build or set SIGNOFF_DIR")
    if not (args.tau_ns > 0 and args.delay_ns >= 0 and math.isfinite(args.tau_ns + args.delay_ns)):
        parser.error("tau must be positive and the delay not negative")
    try:
        if args.model:
            args.tau_ns = model_time_constant(folder) * 1e9
            print(f"model_tau_ns = {args.tau_ns:.1f}")
        plusargs = [f"+tau_ns={args.tau_ns:.6g}", f"+delay_ns={args.delay_ns:.6g}"] if args.bench == "sequencer" else []
        transcript, figure = run(args.bench, folder, plusargs)
    except (BenchError, OSError) as error:
        print(f"logic {args.bench}: {error}", file=sys.stderr)
        return 1
    # the transcript without its last line, which is the figure
    for line in transcript.strip().splitlines()[:-1]:
        print(line)
    print(f"{BENCHES[args.bench].figure} = {figure}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
