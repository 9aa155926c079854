import re
import statistics
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z]\w*)\s*=\s*({NUMBER})\s*$", re.M)
ROW = re.compile(r"^row ([\w.+-]+), ([^:]+): (.*)$", re.M)
SEED = re.compile(r"^\.option seed=(\d+)\b", re.M)


class RecordError(RuntimeError):
    pass


@dataclass
class Simulation:
    """One call of signoff sim, and what it printed."""

    config: str
    bench: str
    corner: str
    out: Path
    at: dict = field(default_factory=dict)
    samples: int = 0
    cores: int = 1
    schematic: bool = False
    root: Path = None
    code: int = None
    stdout: str = ""

    @property
    def argv(self):
        argv = ["signoff", "sim", self.config, self.bench, "--corner", self.corner]
        if self.schematic:
            argv.append("--schematic")
        for name, value in self.at.items():
            argv += ["--at", f"{name}={value}"]
        return argv + ["--samples", str(self.samples), "-j", str(self.cores), "--out", str(self.out)]

    @property
    def command(self):
        return (f"cd {self.root} && " if self.root else "") + " ".join(self.argv)

    @property
    def place(self):
        """The output folder as seen from the project's root; out is taken from the copy's root, if any."""
        return self.root / self.out if self.root else self.out

    @property
    def conditions(self):
        """The --at settings as words, or '-' where there are none."""
        return ", ".join(f"{name} {value}" for name, value in self.at.items()) or "-"

    def rows(self):
        """signoff's verdict on each row that it judged, as {name: (status, detail)}."""
        return {name: (status, detail) for name, status, detail in ROW.findall(self.stdout)}

    def folders(self):
        """The run folders that signoff left for the bench, plain and sampled."""
        return sorted(path for path in (self.place / "spec" / self.bench).glob("*") if path.is_dir())


def run_all(simulations, parallel):
    """Run the simulations, at most `parallel` of them at once, in the order given."""

    def run(simulation):
        done = subprocess.run(simulation.argv, cwd=simulation.root, stdin=subprocess.DEVNULL, capture_output=True, text=True)
        simulation.code, simulation.stdout = done.returncode, done.stdout + done.stderr
        # beside the folder, which signoff refuses to reuse once it holds a file of another's
        simulation.place.parent.mkdir(parents=True, exist_ok=True)
        Path(f"{simulation.place}.log").write_text(f"{simulation.command}\n{simulation.stdout}")
        print(f"{simulation.command}: exit {simulation.code}", flush=True)
        return simulation

    with ThreadPoolExecutor(parallel) as pool:
        return list(pool.map(run, simulations))


def figures(folder):
    """Figures printed as 'name = number' in a run's ngspice log and, first, its measurement's log."""
    folder = Path(folder)
    if not (folder / "run.log").is_file():
        raise RecordError(f"{folder} holds no run.log")
    found = {}
    for log in ("post.log", "run.log"):
        path = folder / log
        if not path.is_file():
            continue
        for name, value in FIGURE.findall(path.read_text(errors="replace")):
            if name in found and found[name] != float(value):
                raise RecordError(f"{path} prints {name} twice with different values")
            found[name] = float(value)
    return found


ANALYSIS_TIME = re.compile(rf"^Total analysis time \(seconds\) = ({NUMBER})\s*$", re.M)


def analysis_seconds(folder):
    """ngspice's total analysis time of a run, from its run.log (the deck's rusage time)."""
    path = Path(folder) / "run.log"
    try:
        found = {float(value) for value in ANALYSIS_TIME.findall(path.read_text(errors="replace"))}
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if len(found) != 1:
        raise RecordError(f"{path} gives {len(found)} analysis times where one was expected")
    return found.pop()


def command_figures(folder):
    """Figures that a command bench printed as 'name = number' in its command.log."""
    path = Path(folder) / "command.log"
    if not path.is_file():
        raise RecordError(f"{folder} holds no command.log")
    return {name: float(value) for name, value in FIGURE.findall(path.read_text(errors="replace"))}


def complaints(folder, bench):
    """What a run's measurement said on its error stream, the lines 'BENCH: words' of its post.log."""
    path = Path(folder) / "post.log"
    if not path.is_file():
        return []
    return re.findall(rf"^{re.escape(bench)}: (.*?)\s*$", path.read_text(errors="replace"), re.M)


def sampled(folders, name):
    """The figure name of each mismatch sample (a folder ..._sample_N) among the run folders, in their order."""
    values = []
    for folder in folders:
        if "_sample_" not in Path(folder).name:
            continue
        printed = figures(folder)
        if name not in printed:
            raise RecordError(f"{folder} printed no {name}")
        values.append(printed[name])
    return values


def seed(folder):
    """The mismatch seed that signoff wrote into the run's deck."""
    path = Path(folder) / "run.sp"
    try:
        seeds = SEED.findall(path.read_text(errors="replace"))
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if len(seeds) != 1:
        raise RecordError(f"{path} sets {len(seeds)} seeds where it must set one")
    return int(seeds[0])


def worst(values, sense):
    """The least, the greatest, or the farthest from zero, of values."""
    if not values:
        raise RecordError("no values to take the worst of")
    pick = {"min": min, "max": max, "abs": lambda numbers: max(numbers, key=abs)}
    if sense not in pick:
        raise RecordError(f"unknown sense {sense!r} of worst")
    return pick[sense](values)


def summary(values, sense):
    """Mean, sample sigma and worst of one figure over the samples."""
    if len(values) < 2:
        raise RecordError(f"{len(values)} samples are too few for a sigma")
    return statistics.fmean(values), statistics.stdev(values), worst(values, sense)


def spec_rows(config):
    """The [[spec]] entries of a configuration and of every file that it includes, by name."""
    rows = {}
    path = Path(config)
    data = tomllib.loads(path.read_text())
    included = data.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        rows |= spec_rows(other)
    rows |= {row["name"]: row for row in data.get("spec", [])}
    return rows


# deck parameters that a row leaves at the bench's default when it names no value
DEFAULTS = {"heavy": "0", "cload": "20p"}


def applies(row, at):
    """Whether a row holds at the parameters that a run sets with --at.

    signoff judges every row of a bench at the --at values, so a normal-mode row is
    also judged on a heavy-mode run. A row applies where each parameter set is one
    of the row's own values, or the default where the row names none.
    """
    own = row.get("at", {})
    for name, value in at.items():
        values = own.get(name, DEFAULTS.get(name))
        if values is None:
            continue
        values = values if isinstance(values, list) else [values]
        if str(value) not in {str(each) for each in values}:
            return False
    return True


def corners(config):
    """The [[corner]] entries that a configuration adds to those of its includes."""
    return tomllib.loads(Path(config).read_text()).get("corner", [])


def every_corner(config):
    """The [[corner]] entries of a configuration and of every file that it includes, by name."""
    found = {}
    data = tomllib.loads(Path(config).read_text())
    included = data.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        found |= every_corner(other)
    return found | {corner["name"]: corner for corner in data.get("corner", [])}


def heading(title, module, command):
    """A record's title and the line that names its generator."""
    return [title, "=" * len(title), "",
            f"Generated by {module.replace('.', '/')}.py (``python -m {module}``), which ``{command}`` runs. Do not edit.", ""]


def rst_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(map(str, widths))}")
    lines.append("")
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + (str(cell) or " "))
    return lines + [""]


def failure_section(title, failed):
    """The closing section that lists the runs that gave no figures, if any."""
    if not failed:
        return []
    return [title, "-" * len(title), "", *(f"- {text}" for text in failed), ""]


def record(simulations, lines_of, document, unit="runs"):
    """Writes the record that lines_of makes of the simulations; exits non-zero when a run gave no figures."""
    lines, failed = lines_of(simulations)
    return write_record(document, lines, f"{len(simulations)} {unit}", failed)


def write_record(document, lines, count, failed):
    """Writes a record; exits non-zero when a run gave no figures."""
    document.write_text("\n".join(lines))
    print(f"wrote {document}: {count}, {len(failed)} without figures")
    return 1 if failed else 0
