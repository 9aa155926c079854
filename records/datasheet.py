import csv
import json
import sys
from pathlib import Path

import numpy as np

from measure import waves
from records.runs import (RecordError, Simulation, analysis_seconds, command_figures, figures, rst_table, run_all,
                          sampled, spec_rows)

CONFIG = "signoff/scumble.toml"
RUN = Path("build/signoff/scumble")
RUN_COMMAND = "signoff run signoff/scumble.toml"
OUT = Path("build/datasheet")
DOCUMENT = Path("doc/datasheet.rst")
PLOTS = Path("doc")
COMMAND = "make datasheet"
MODULE = "records.datasheet"
CORNERS = ("tt", "slow", "fast")
CORNER_TEXT = {"tt": "tt, 0.9 V, 27 C", "slow": "ss, 0.85 V, 0 C, wcs passives", "fast": "ff, 1.0 V, 70 C, bcs passives"}

# what each row's bench simulates
SOURCE = {
    "model_agreement": "model and extracted blocks",
    "model_agreement_heavy": "model and extracted blocks",
    "logic_bench": "RTL in Icarus, follower from the model at tt",
    "logic_reset": "RTL in Icarus",
    "flow_violations": "routed sequencer",
    "setup_slack": "routed sequencer, slow and fast Liberty",
    "hold_slack": "routed sequencer, slow and fast Liberty",
}
EXTRACTED = "extracted core, bias and test path"

# the drawn blocks: configuration, cell, drawing
DRAWN = [("core", "scumble_core", "core.png"), ("bias", "scumble_bias", "bias.png"),
         ("testpath", "scumble_testpath", "testpath.png"), ("macro", "scumble_macro", "macro.png")]
SIGNOFF = Path("build/signoff")

MACRO_RUN = Path("build/signoff/macro")
MACRO_COMMAND = "signoff run signoff/macro.toml"

RECORDS = [
    ("doc/selftest_gates.rst", "make selftest-gates", "the self-test with the sequencer's routed gates as transistors"),
    ("doc/model.rst", "make model", "the model's sensor record, noise fit and offset at each corner"),
    ("doc/crossings.rst", "make crossings", "the shortest benches at the crossings of supply, temperature and process, in both modes"),
    ("doc/mismatch.rst", "make mc", "offset, stability in both modes, idle power and trip points over mismatch samples"),
    ("doc/selftest_coverage.rst", "make coverage", "the self-test against slower amplifiers"),
]


def read_table(path):
    """Rows of signoff's spec/table.md as dictionaries."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.startswith("|")]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise RecordError(f"{path} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise RecordError(f"{path} has a row of {len(cells)} cells under {len(header)} headings")
        rows.append(dict(zip(header, cells)))
    for name in ("Row", "Limit", "Worst", "Unit", "Where", "Status"):
        if name not in header:
            raise RecordError(f"{path} has no column {name}")
    return rows


def read_values(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if not rows or not {"row", "where", "value", "unit"} <= set(rows[0]):
        raise RecordError(f"{path} holds no values")
    return rows


def verdict(run=RUN):
    try:
        report = json.loads((run / "report.json").read_text())
    except (OSError, ValueError) as error:
        raise RecordError(f"cannot read {run}/report.json: {error}") from error
    return report["verdict"]


def check_text(report, check, cell):
    """signoff's status and text of one cell's item of a check, as 'pass: text'."""
    try:
        found = [item for item in report["checks"][check]["items"] if item["name"] == cell]
    except (KeyError, TypeError) as error:
        raise RecordError(f"report of {report.get('name')} has no {check} check") from error
    if len(found) != 1:
        raise RecordError(f"report of {report.get('name')} has no {check} item for {cell}")
    return f"{found[0]['status']}: {found[0]['text']}"


def schematic_sentence(table):
    """What the run's table says of rows met on the schematic."""
    found = [entry["Row"] for entry in table if "schematic" in entry["Status"]]
    if not found:
        return "in this run no row is."
    counted = "1 row is" if len(found) == 1 else f"{len(found)} rows are"
    return f"in this run {counted}: " + "; ".join(found) + "."


def drawn_rows(signoff=SIGNOFF):
    """Each drawn block's size, DRC, LVS and wiring from the last signoff run of its own configuration."""
    rows = []
    for config, cell, _ in DRAWN:
        path = signoff / config / "report.json"
        try:
            report = json.loads(path.read_text())
            figures = report["figures"]
            area, wiring = figures[f"{cell}.area_um2"], figures[f"{cell}.wiring_fF"]
        except (OSError, ValueError) as error:
            raise RecordError(f"cannot read {path}: {error}") from error
        except KeyError as error:
            raise RecordError(f"{path} holds no figure {error.args[0]}") from error
        rows.append([cell, f"{area:,.0f}", check_text(report, "drc", cell), check_text(report, "lvs", cell),
                     f"{wiring:,.0f}", f"``signoff run signoff/{config}.toml`` ({report['verdict']})"])
    return rows


def plot_openloop(run, path):
    import matplotlib.pyplot as plt
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    for corner in CORNERS:
        table = waves.read_table(run / "spec/openloop" / f"{corner}_vcm_0.15" / "openloop.txt",
                                 ["frequency", "gain_re", "gain_im"])
        gain = table["gain_re"] + 1j * table["gain_im"]
        gain_axes.semilogx(table["frequency"], 20 * np.log10(np.abs(gain)), label=CORNER_TEXT[corner])
        phase_axes.semilogx(table["frequency"], np.degrees(np.unwrap(np.angle(gain))))
    gain_axes.set_ylabel("gain (dB)")
    gain_axes.axhline(0, color="grey", linewidth=0.5)
    gain_axes.legend(fontsize=7)
    gain_axes.set_title("open-loop gain, 20 pF, vcm 0.15 V, extracted blocks")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    save(figure, path)


def plot_follower(run, path):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 3))
    for corner in CORNERS:
        table = waves.read_table(run / "spec/follower" / corner / "follower.txt",
                                 ["time", "v(out)", "v(vin)", "edges"], lengths={"edges": 3})
        axes.plot(table["time"] * 1e6, table["v(out)"], label=CORNER_TEXT[corner])
    axes.plot(table["time"] * 1e6, table["v(vin)"], "k:", linewidth=0.8, label="VIN")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("OUT (V)")
    axes.set_title("follower, 0.2 to 0.35 V and back, 20 pF, extracted blocks")
    axes.legend(fontsize=7)
    save(figure, path)


def plot_noise(run, path):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 3))
    for corner in CORNERS:
        table = waves.read_table(run / "spec/noise" / f"{corner}_vcm_0.15" / "noise.txt",
                                 ["frequency", "inoise_spectrum"])
        axes.loglog(table["frequency"], table["inoise_spectrum"] * 1e9, label=CORNER_TEXT[corner])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.set_title("input-referred noise, vcm 0.15 V, extracted blocks")
    axes.legend(fontsize=7)
    save(figure, path)


def offsets(run):
    values = sampled(sorted((run / "spec/offset").glob("*_sample_*")), "vos_mv")
    if len(values) < 2:
        raise RecordError(f"{run}/spec/offset holds {len(values)} samples")
    return np.array(values)


def plot_offset(values, path):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 3))
    axes.hist(values, bins=12, color="#4070a0")
    axes.set_xlabel("input offset (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"input offset, {values.size} mismatch samples at tt, extracted blocks")
    save(figure, path)


STABILITY = [("pm_deg", "{:.1f}"), ("gain_margin_db", "{:.1f}"), ("return_min", "{:.2f}"), ("ringing_pct", "{:.2f}")]


def loop_conditions(name):
    """Corner, mode, load and vcm of a loopgain run folder such as tt_cload_30p_heavy_1_vcm_0.15."""
    corner, *words = name.split("_")
    settings = dict(zip(words[0::2], words[1::2]))
    if len(words) % 2 or not {"cload", "vcm"} <= set(settings) or set(settings) - {"cload", "vcm", "heavy"}:
        raise RecordError(f"loopgain run folder {name} does not name a load and a vcm")
    mode = "heavy" if settings.get("heavy", "0") == "1" else "normal"
    return corner, mode, settings["cload"], settings["vcm"]


def nominal_runs(run, bench):
    """The run folders of a bench without mismatch."""
    folders = [folder for folder in sorted((run / "spec" / bench).glob("*"))
               if folder.is_dir() and "_sample_" not in folder.name]
    if not folders:
        raise RecordError(f"{run}/spec/{bench} holds no run")
    return folders


def stability_rows(run):
    """Phase margin, gain margin, least abs(1 + L) and ringing of every loopgain run without mismatch."""
    rows = []
    for folder in nominal_runs(run, "loopgain"):
        corner, mode, load, vcm = loop_conditions(folder.name)
        found = figures(folder)
        lacking = [name for name, _ in STABILITY if name not in found]
        if lacking:
            raise RecordError(f"{folder} printed no {', '.join(lacking)}")
        rows.append([mode, load.replace("p", " pF"), f"{vcm} V", corner]
                    + [form.format(found[name]) for name, form in STABILITY])
    order = {"normal": 0, "heavy": 1}
    return sorted(rows, key=lambda row: (order[row[0]], float(row[1].split()[0]), row[2], CORNERS.index(row[3])))


SETTLING = [("settle_us", "1%"), ("settle_01_us", "0.1%"), ("settle_002_us", "0.02%")]


def settling_rows(run):
    """1%, 0.1% and 0.02% settling of every follower run without mismatch, normal mode first."""
    rows = []
    for folder in nominal_runs(run, "follower"):
        corner, *words = folder.name.split("_")
        settings = dict(zip(words[0::2], words[1::2]))
        if len(words) % 2 or corner not in CORNERS or set(settings) - {"cload", "heavy"}:
            raise RecordError(f"follower run folder {folder.name} names no corner and mode")
        found = figures(folder)
        if "settle_us" not in found:
            raise RecordError(f"{folder} printed no settle_us")
        mode = "heavy" if settings.get("heavy", "0") == "1" else "normal"
        load = settings.get("cload", "20p").replace("p", " pF")
        # a finer band that a hold did not reach is left out by the measurement
        rows.append([mode, load, CORNER_TEXT[corner]]
                    + [f"{found[name]:.1f}" if name in found else "not settled in the hold" for name, _ in SETTLING])
    order = {"normal": 0, "heavy": 1}
    return sorted(rows, key=lambda row: (order[row[0]], [CORNER_TEXT[c] for c in CORNERS].index(row[2])))


TRIM_HOLDS = [
    ("offset_trimmed", "27 C, HEAVY low, where the code is found", "offset_trimmed_signed_mv"),
    ("offset_trimmed_cold", "0 C, HEAVY low", "offset_trimmed_cold_signed_mv"),
    ("offset_trimmed_hot", "70 C, HEAVY low", "offset_trimmed_hot_signed_mv"),
    ("offset_trimmed_heavy", "27 C, HEAVY high", "offset_trimmed_heavy_signed_mv"),
    ("offset_trimmed_heavy_hot", "70 C, HEAVY high", "offset_trimmed_heavy_hot_signed_mv"),
]
TRIM_RANGE = ["step_mv", "span_pos_mv", "span_neg_mv", "heavy_pin_na", "heavy_shift_mv"]


def trim_code_rows(step):
    """Sign and magnitude codes with their pins and the nominal move of the offset at tt."""
    rows = []
    for code in (15, 8, 1, 0, -1, -8, -15):
        pins = f"{int(code < 0)}{abs(code):04b}"
        rows.append([f"{code:+d}" if code else "0", pins, f"{code * step:+.2f}" if code else "0"])
    rows.append(["0", "10000", "0 (the same as 00000)"])
    return rows


def trim_range_rows(run):
    """Step, span, HEAVY's pin current and the shift between the modes at each corner."""
    rows, found = [], {}
    for corner in CORNERS:
        folder = run / "spec/trim_range" / corner
        found[corner] = figures(folder)
        lacking = [name for name in TRIM_RANGE if name not in found[corner]]
        if lacking:
            raise RecordError(f"{folder} printed no {', '.join(lacking)}")
        rows.append([CORNER_TEXT[corner]] + [f"{found[corner][name]:.3f}" for name in TRIM_RANGE])
    return rows, found


def trim_hold_rows(run):
    """Worst and sigma of the trimmed offset under each hold, over the trim bench's samples."""
    folders = sorted((run / "spec/trim").glob("tt_sample_*"))
    if len(folders) < 2:
        raise RecordError(f"{run}/spec/trim holds {len(folders)} samples")
    printed = [command_figures(folder) for folder in folders]
    rows = []
    for row, conditions, name in TRIM_HOLDS:
        lacking = [folder.name for folder, found in zip(folders, printed) if name not in found]
        if lacking:
            raise RecordError(f"trim samples {', '.join(lacking)} printed no {name}")
        signed = np.array([found[name] for found in printed])
        rows.append([conditions, f"{np.max(np.abs(signed)):.3f}", f"{np.mean(signed):+.3f}",
                     f"{np.std(signed, ddof=1):.3f}", row])
    return rows, len(folders), drift(printed)


def drift(printed):
    """The share by which the trimmed amount grows at 70 C and at 0 C, fitted over the samples."""
    for name in ("offset_raw_mv", "offset_trimmed_signed_mv"):
        if any(name not in found for found in printed):
            raise RecordError(f"a trim sample printed no {name}")
    trimmed = np.array([found["offset_trimmed_signed_mv"] for found in printed])
    amount = trimmed - np.array([found["offset_raw_mv"] for found in printed])
    if not np.any(amount):
        raise RecordError("no trim sample moved its code from 0")
    shares = {}
    for temp, name in ((70, "offset_trimmed_hot_signed_mv"), (0, "offset_trimmed_cold_signed_mv")):
        moved = np.array([found[name] for found in printed]) - trimmed
        shares[temp] = float(np.dot(moved, amount) / np.dot(amount, amount))
    return shares


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    import matplotlib.pyplot as plt
    plt.close(figure)


def value_of(values, row, where):
    for entry in values:
        if entry["row"] == row and entry["where"] == where:
            return float(entry["value"])
    raise RecordError(f"values.csv holds no {row} at {where}")


def full_scale_power(values):
    found = [(entry["where"], float(entry["value"])) for entry in values if entry["row"] == "power_trim_full"]
    if not found:
        raise RecordError("values.csv holds no power_trim_full")
    return " and ".join(f"{value:.2f} uW ({where})" for where, value in found)


def macro_rows(run=MACRO_RUN):
    """The macro's follower at each corner: 1% settling, OUT's clock disturbance and its return, the run's time."""
    rows = []
    for corner in CORNERS:
        folder = run / "spec/follower_macro" / corner
        printed = figures(folder)
        missing = [n for n in ("settle_us", "clock_disturbance_uv", "clock_recovery_ns") if n not in printed]
        if missing:
            raise RecordError(f"{folder} prints no {', '.join(missing)}")
        rows.append([CORNER_TEXT[corner], f"{printed['settle_us']:.1f}", f"{printed['clock_disturbance_uv']:+.0f}",
                     f"{printed['clock_recovery_ns']:.1f}", f"{analysis_seconds(folder):.0f}"])
    return rows


def selftest_rows(run=MACRO_RUN):
    """The row selftest_macro at each corner: DONE and PASS cycles and the run's time."""
    rows = []
    for corner in CORNERS:
        folders = sorted((run / "spec/selftest_macro").glob(f"{corner}_*"))
        if len(folders) != 1:
            raise RecordError(f"{run}/spec/selftest_macro holds {len(folders)} runs at {corner} where one was expected")
        printed = figures(folders[0])
        if "pass_cycles" not in printed or "done_cycles" not in printed:
            raise RecordError(f"{folders[0]} prints no DONE and PASS cycles")
        rows.append([CORNER_TEXT[corner], f"{printed['done_cycles']:.0f}", f"{printed['pass_cycles']:.0f}",
                     f"{analysis_seconds(folders[0]):.0f}"])
    return rows


def integration(run=MACRO_RUN):
    """The integration section, from the macro's last signoff run."""
    try:
        size = command_figures(run / "spec/macro_size/tt")
        width, height = size["width_um"], size["height_um"]
    except KeyError as error:
        raise RecordError(f"the macro_size bench printed no {error.args[0]}") from error
    rows = macro_rows(run)
    worst_uv = max((float(row[2]) for row in rows), key=abs)
    worst_ns = max(float(row[3]) for row in rows)
    text = ["Integration", "-----------", "",
            f"The hub places one cell, scumble_macro, of {width:.1f} um x {height:.1f} um "
            f"({width * height:,.0f} um2). The amplifier's pins VIN, INN and OUT lie on its left edge, beside the "
            "core, and every digital pin on the right edge, on the sequencer's side. make layout writes its GDS "
            "(build/layout/scumble_macro.gds) and Magic writes its abstract (build/layout/scumble_macro.lef, "
            "``lef write -hide``), whose 17 PINs are the subcircuit's ports, with their direction and use, and "
            "whose obstructions cover the rest of its metal from GatPoly to TopMetal2. Each pin's shape is a "
            "short stub at the edge; the supply pins are the ends of their straps.", "",
            "VDD and VSS are 4 um TopMetal2 straps at the bottom left and feed the amplifier, the bias and the "
            "test path. VDDD and VSSD are the sequencer's own TopMetal2 ring at the right edge. The hub joins "
            "VDDD to VDD and VSSD to VSS in its grid, outside the macro, so that the logic's switching current "
            "does not flow in the amplifier's rails. The sequencer lies on a substrate region of its own "
            "(DigiBnd), so VSSD and VSS are two nets in the layout as well.", "",
            f"The follower_macro bench runs the extracted macro with the sequencer's gates as transistors at each "
            "corner's supply, CLK at 32.768 kHz and TEST_EN low, as in use when the hub's always-on clock reaches "
            "the pin. Both supply pairs are fed from one node behind 5 Ohm in each rail and 20 pF of the hub's "
            "decoupling, which stands for the hub's grid. It steps the follower from 0.2 to 0.35 V and back at "
            "20 pF (row follower_macro, at most 100 us) and prints OUT's largest departure at a clock edge in the "
            "settled half of each hold and the time that OUT then takes back into 30 uV, the 0.02% band of the "
            "step. The run time is ngspice's own analysis time of that corner's run, on one thread. Each line is "
            f"one run of ``{MACRO_COMMAND}`` (verdict {verdict(run)}).", ""]
    text += rst_table(["Corner", "1% settling (us)", "Clock disturbance (uV)", "Back within 30 uV (ns)",
                       "Run time (s)"], rows)
    text += [f"CLK may run in use. Each of its edges moves OUT by at most {abs(worst_uv):.0f} uV, and OUT is back "
             f"within 30 uV after {worst_ns:.1f} ns at most, so a converter whose sample ends 10 ns or more "
             "after a CLK edge does not see it. A converter that cannot keep clear of the edges should have CLK "
             "held still outside the self-test. The disturbance is printed and not judged, and it stands for "
             "this grid alone: C-only extraction gives the macro's rails no resistance and its substrate no "
             "coupling.", "",
             "The row selftest_macro runs the self-test on the same extracted macro with the sequencer's gates as "
             "transistors at each corner: TEST_EN rises 20 us after a 1 us supply ramp and PASS must rise within "
             "64 clock cycles. With the configuration's options alone ngspice stops in the switching of the "
             "gates; the bench runs with 0.1 ns edges on CLK and TEST_EN and with backward Euler at the same "
             "tolerances, with ngspice's trtol at 20 and steps of at most 0.1 us, and ends 5 us after the 35th clock edge. ``make selftest-gates`` records the self-test on the macro's schematic with both sets "
             f"of settings, failures too, in doc/selftest_gates.rst. Each line is one run of ``{MACRO_COMMAND}``.",
             ""]
    text += rst_table(["Corner", "DONE (cycles)", "PASS (cycles)", "Run time (s)"], selftest_rows(run))
    return text


def main():
    import matplotlib
    matplotlib.use("Agg")

    table = read_table(RUN / "spec/table.md")
    values = read_values(RUN / "spec/values.csv")
    overall = verdict()
    power_runs = [Simulation(CONFIG, "idle", corner, OUT / f"idle_{corner}", at={"heavy": 0}) for corner in ("slow", "fast")]
    run_all(power_runs, 2)
    power = {"tt": (value_of(values, "power", "tt"), RUN_COMMAND)}
    for simulation in power_runs:
        folders = simulation.folders()
        found = figures(folders[0]) if folders else {}
        # signoff sim judges the power row at these corners too and exits 1 on it, so only the figure counts
        if "power_uw" not in found:
            raise RecordError(f"{simulation.command} printed no power_uw")
        power[simulation.corner] = (float(found["power_uw"]), simulation.command)

    plot_openloop(RUN, PLOTS / "datasheet_openloop.png")
    plot_follower(RUN, PLOTS / "datasheet_follower.png")
    plot_noise(RUN, PLOTS / "datasheet_noise.png")
    offset = offsets(RUN)
    plot_offset(offset, PLOTS / "datasheet_offset.png")

    text = Path("records/datasheet_head.rst").read_text().rstrip().splitlines()
    text[2:2] = ["", f"Generated by records/datasheet.py (``python -m {MODULE}``), which ``{COMMAND}`` runs, from "
                 f"the tables of ``{RUN_COMMAND}`` (verdict {overall}) and the records named below. Do not edit."]
    text += ["", "Results", "-------", "",
             f"Every figure below is from ``{RUN_COMMAND}``, whose last verdict was {overall}. The worst is taken over "
             "the corners and conditions that the row names. signoff marks a row met on the schematic when any "
             "block of its bench is simulated from its schematic; "
             f"{schematic_sentence(table)} The Simulated column says what each bench simulates.", ""]
    names = {row.get("about"): name for name, row in spec_rows(CONFIG).items()}
    rows = []
    for entry in table:
        if entry["Row"] not in names:
            raise RecordError(f"no row of {CONFIG} is about {entry['Row']!r}")
        name = names[entry["Row"]]
        unit = " " + entry["Unit"] if entry["Unit"] else ""
        rows.append([f"{entry['Row']} ({name})", entry["Limit"] + unit,
                     entry["Worst"] + unit if entry["Worst"] else "not measured", entry["Where"],
                     SOURCE.get(name, EXTRACTED), entry["Status"]])
    text += rst_table(["Row", "Limit", "Worst", "Where", "Simulated", "Status"], rows)

    text += ["Power at each corner", "--------------------", "",
             "Power is specified at typical alone. The other corners are given for reference, with the test path off.", ""]
    text += rst_table(["Corner", "Power (uW)", "Run"],
                 [[CORNER_TEXT[corner], f"{power[corner][0]:.2f}", f"``{power[corner][1]}``"] for corner in CORNERS])

    model_rows = []
    for corner in CORNERS:
        row = [CORNER_TEXT[corner]]
        for name in ("model_agreement", "model_agreement_heavy"):
            try:
                row.append(f"{value_of(values, name, corner):.2f}")
            except RecordError:
                row.append("not measured")
        model_rows.append(row)
    text += ["Model against transistors", "-------------------------", "",
             "The settling_model bench extracts the model's conductances and capacitances from the core at each "
             "corner and compares the model's 1% settling of the follower step with the transistor follower's, "
             "at 20 pF in the normal mode and at 100 pF in the heavy mode. "
             "doc/model.rst (``make model``) gives both settling times, and the model's sensor record.", ""]
    text += rst_table(["Corner", "Settling error, normal (%)", "Settling error, heavy (%)"], model_rows)
    text += [".. image:: model.png", ""]

    text += ["Stability", "---------", "",
             "The loopgain bench breaks the follower's loop at INN and also steps the follower by 10 mV. "
             "The gain margin is taken where the loop's phase crosses -180 degrees, and the least abs(1 + L) "
             "over 1 Hz to 100 MHz is printed and not judged, because a floor of 0.5 still allows a closed-loop "
             "peak of 2. The ringing is the step's largest fall from a peak to a later valley, as a share of "
             f"the step. Each line is one run of ``{RUN_COMMAND}``.", ""]
    text += rst_table(["Mode", "Load", "vcm", "Corner", "PM (deg)", "GM (dB)", "least abs(1 + L)", "Ringing (%)"],
                      stability_rows(RUN))

    text += ["Settling", "--------", "",
             "The follower bench steps VIN from 0.2 to 0.35 V and back with 1 us edges and holds each level for "
             "100 us. The 1% figure is the slower edge's settling to VIN's level. The 0.1% and 0.02% figures are "
             "taken about OUT's own level at the end of each hold, because the settled offset is as large as the "
             "0.02% band (30 uV), and are printed, not judged. A 12-bit sampling load needs the 0.02% figure. "
             "With HEAVY low the heavy mode's held capacitors leave a tail of about 0.1% of the step, which sets "
             f"the finer figures (design failures). Each line is one run of ``{RUN_COMMAND}``.", ""]
    text += rst_table(["Mode", "Load", "Corner"] + [f"{band} settling (us)" for _, band in SETTLING],
                      settling_rows(RUN))

    trim_rows, trim_found = trim_range_rows(RUN)
    hold_rows, trim_samples, shares = trim_hold_rows(RUN)
    step = trim_found["tt"]["step_mv"]
    text += ["Offset trim", "-----------", "",
             "TRIM4 to TRIM0 hold a sign and magnitude code, TRIM4 the sign. A positive code sinks a current from "
             "n1 and a negative one from n1d, each a binary multiple of a unit copied from the core's bias, so the "
             "offset (OUT less VIN as a follower) moves by the code times the step. 00000, the register's reset "
             "value, leaves the amplifier untrimmed, and every result above is taken at it. The trim draws a "
             "sixteenth of the master current, near 14 nA at tt, at every code, and its sinks take up to 15 "
             "units of a tenth of that from n1 or n1d. The supply current does not rise with the code: at tt the "
             f"power is {full_scale_power(values)} with the full-scale code (row power_trim_full, at most 8 uW), "
             f"against {value_of(values, 'power', 'tt'):.2f} uW at code 0.", ""]
    text += rst_table(["Code", "TRIM4 to TRIM0", "Offset moved at tt (mV)"], trim_code_rows(step))
    text += ["The trim_range bench steps the follower at 0.25 V through the codes 0, +1, +15 and -15 at each "
             "corner, and sets HEAVY high at code 0. The step and the span follow n UT, so they are smallest at "
             f"the slow corner (``{RUN_COMMAND}``, row trim_span).", ""]
    text += rst_table(["Corner", "Step (mV)", "Span, positive (mV)", "Span, negative (mV)", "HEAVY pin current (nA)",
                       "Offset shift, HEAVY high (mV)"], trim_rows)
    text += ["With HEAVY high the gates of the heavy mode's switches at n1 sit at VDD, and their gate tunnelling "
             "current, which the HEAVY pin supplies, flows into n1, the dominant node. The offset therefore moves "
             "with HEAVY by the shift above, most at the fast corner. The trim's own switches sit at the far "
             "side of their sinks and have no terminal on n1 or n1d.", "",
             f"The trim bench finds the code of each of {trim_samples} mismatch samples at tt and 27 C with HEAVY "
             "low, by successive approximation from the sign down and a comparison with the next larger "
             "magnitude, and holds it under the other conditions. The trimmed offset drifts with temperature "
             "because the step follows n UT: fitted over the samples, a code found at 27 C moves the offset "
             f"{shares[70] * 100:.1f}% more at 70 C and {-shares[0] * 100:.1f}% less at 0 C (``{RUN_COMMAND}``). "
             "The rows judge the first 30 samples. The Model record, section Trimmed offset, gives the "
             "distribution over 200 samples, in which some lie beyond the 0.5 mV of the hot rows at 70 C; the "
             "Design failures give the cause.", ""]
    text += rst_table(["Held at", "Worst (mV)", "Mean (mV)", "Sigma (mV)", "Row"], hold_rows)
    text += ["A production tester finds the code with the IP's own pins and a meter on OUT. With TEST_EN low, "
             "HEAVY low, INN tied to OUT and VIN held at 0.25 V, it reads OUT less VIN at code 00000 and sets "
             "TRIM4 high if the reading is positive. It then sets TRIM3, TRIM2, TRIM1 and TRIM0 in turn, keeping "
             "each bit while the reading keeps the sign that it had at code 00000. Last it reads the next larger "
             "magnitude, if the code is not full scale, and keeps the code of the smaller reading. A magnitude "
             "of 15 whose reading still has its first sign lies beyond the trim's range. Each reading may be "
             "taken 200 us after the code is set, and the search takes at most seven readings.", ""]

    text += ["Curves", "------", "",
             f"Plotted from the run folders of ``{RUN_COMMAND}``.", "",
             ".. image:: datasheet_openloop.png", "", ".. image:: datasheet_follower.png", "",
             ".. image:: datasheet_noise.png", "", ".. image:: datasheet_offset.png", "",
             f"The offset histogram holds the {offset.size} samples of the offset_sigma row (sigma "
             f"{np.std(offset, ddof=1):.2f} mV).", "",
             "Layout", "------", "",
             "Each analog block is drawn and signed off in a configuration of its own, with the kit's DRC deck, "
             "LVS against its schematic and C-only extraction. The area is the bounding box from LVS; the wiring "
             "is the capacitance that extraction adds.", ""]
    text += rst_table(["Cell", "Area (um2)", "DRC", "LVS", "Wiring (fF)", "Run"], drawn_rows())
    for _, cell, png in DRAWN:
        text += [f".. image:: {png}", ""]
    text += integration()
    tail = Path("records/datasheet_tail.rst").read_text().rstrip().splitlines()
    text += tail + ["", "Records", "-------", ""]
    text += rst_table(["Record", "Made by", "Content"],
                 [[path, f"``{command}``", about] for path, command, about in RECORDS if Path(path).is_file()])
    DOCUMENT.write_text("\n".join(text) + "\n")
    print(f"wrote {DOCUMENT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
