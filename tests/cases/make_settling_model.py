"""Writes settling_model_tt.json, settling_model_slow.json and settling_model_fast.json.

    python tests/cases/make_settling_model.py [--schematic]

Each is the core.json of one settling_model run (python -m model.bench through
signoff sim, from the project's root) at its corner, with a first key that
names this generator, the command and the netlist.
"""

import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
CASES = Path(__file__).resolve().parent
CORNERS = ("tt", "slow", "fast")
RUNS = ROOT / "build" / "signoff" / "scumble.sim.settling_model" / "spec" / "settling_model"


def main(argv):
    schematic = "--schematic" in argv
    for corner in CORNERS:
        command = ["signoff", "sim", "signoff/scumble.toml", "settling_model", "--corner", corner, "-j", "2"]
        if schematic:
            command.insert(6, "--schematic")
        subprocess.run(command, cwd=ROOT, check=True)
        # signoff empties the run folder at each run, so a core.json here is this run's
        path = RUNS / corner / "core.json"
        if not path.is_file():
            sys.exit(f"{' '.join(command)} wrote no core.json")
        record = json.loads(path.read_text())
        netlist = "the schematic of every cell" if schematic else "the extracted core"
        record["generated"] = (f"by tests/cases/make_settling_model.py from the core.json of "
                               f"'{' '.join(command)}' (python -m model.bench), on {netlist}")
        (CASES / f"settling_model_{corner}.json").write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
