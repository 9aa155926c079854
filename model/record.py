import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import control
import numpy as np

from measure import waves
from model import cfpfc, noise
from model.bench import EDGE, HIGH, LOW, from_json, model_step
from records.runs import (RecordError, Simulation, command_figures, failure_section, heading, rst_table, run_all,
                          sampled, write_record)

CONFIG = "signoff/scumble.toml"
OUT = Path("build/model")
DOCUMENT = Path("doc/model.rst")
FIGURE_PATH = Path("doc/model.png")
COMMAND = "make model"
MODULE = "model.record"
CORNERS = ("tt", "slow", "fast")
OFFSET_SAMPLES = 200
PARALLEL = 2

# sensor record: a new level every HOLD, read at its end
STEPS = 500
HOLD = 30e-6
SENSOR = (0.15, 0.35)
SEED = 7
POINTS = 1201
# parts drawn for the offset
PARTS = 1000


def plan(out=OUT):
    simulations = []
    for corner in CORNERS:
        simulations.append(Simulation(CONFIG, "settling_model", corner, out / f"settling_{corner}"))
        simulations.append(Simulation(CONFIG, "noise", corner, out / f"noise_{corner}"))
    simulations.append(Simulation(CONFIG, "offset", "tt", out / "offset", samples=OFFSET_SAMPLES, cores=2))
    simulations.append(Simulation(CONFIG, "trim", "tt", out / "trim", samples=OFFSET_SAMPLES, cores=4))
    return simulations


def one_folder(simulation):
    folders = simulation.folders()
    if len(folders) != 1:
        raise RecordError(f"{simulation.command} left {len(folders)} run folders where one was expected")
    return folders[0]


def offsets(simulation):
    values = [value * 1e-3 for value in sampled(simulation.folders(), "vos_mv")]
    if len(values) != OFFSET_SAMPLES:
        raise RecordError(f"{len(values)} offset samples where {OFFSET_SAMPLES} were asked for")
    return np.array(values)


# the trim bench's signed figures (mV): at 27 C after the search, then with the code held
TRIMMED = {27: "offset_trimmed_signed_mv", 0: "offset_trimmed_cold_signed_mv", 70: "offset_trimmed_hot_signed_mv"}
# limits (V) of offset_trimmed, offset_trimmed_cold and offset_trimmed_hot
TRIMMED_LIMIT = {27: 0.2e-3, 0: 0.5e-3, 70: 0.5e-3}


def beyond(values, limit):
    """How many offsets lie beyond plus or minus limit."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise RecordError("no offsets, or one that is not a number")
    return int(np.sum(np.abs(values) > limit))


def trimmed_offsets(simulation):
    """{temperature: offsets (V)} of the trim bench's samples, and how many ran out of range."""
    folders = [folder for folder in simulation.folders() if "_sample_" in folder.name]
    if len(folders) != OFFSET_SAMPLES:
        raise RecordError(f"{len(folders)} trim samples where {OFFSET_SAMPLES} were asked for")
    values = {temp: [] for temp in TRIMMED}
    out_of_range = 0
    for folder in folders:
        printed = command_figures(folder)
        missing = [name for name in (*TRIMMED.values(), "in_range") if name not in printed]
        if missing:
            raise RecordError(f"{folder} printed no {', '.join(missing)}")
        for temp, name in TRIMMED.items():
            values[temp].append(printed[name] * 1e-3)
        out_of_range += printed["in_range"] == 0
    return {temp: np.array(offsets) for temp, offsets in values.items()}, out_of_range


def sensor_record(cores, points, white, flicker, seed=SEED, steps=STEPS):
    """OUT less the sensor level at the end of each hold, over a record of random levels.

    Each hold runs on the large-signal model linearised at the nearer step
    level, from the node voltages that the previous hold ended at. The input
    noise is small, so its part of OUT comes from the linear follower over the
    whole record and is added.
    """
    rng = np.random.default_rng(seed)
    levels = rng.uniform(*SENSOR, steps + 1)
    time = np.linspace(0.0, HOLD, POINTS)
    state = np.array([points["low"][node] for node in cfpfc.NODES])
    state[cfpfc.OUT] = levels[0]
    errors = np.empty(steps)
    for index in range(steps):
        before, after = levels[index], levels[index + 1]
        side = "high" if after > 0.5 * (LOW + HIGH) else "low"
        core, point = cores[side], points[side]
        origin = np.array([point[node] for node in cfpfc.NODES])
        vin = np.interp(time, [0.0, EDGE], [before, after])
        # a coarser solver step moved the errors by less than 0.01 uV
        nodes = cfpfc.respond(core, time, vin - point["inp"], state - origin, resolution=300)
        state = origin + nodes[:, -1]
        errors[index] = state[cfpfc.OUT] - after

    step = HOLD / (POINTS - 1)
    count = steps * (POINTS - 1) + 1
    hum = noise.waveform(white, flicker, step, count, rng)
    record_time = np.arange(count) * step
    response = np.asarray(control.forced_response(cfpfc.follower(cores["high"]), record_time, hum).outputs)
    sampled = (POINTS - 1) * np.arange(1, steps + 1)
    return errors + response[sampled]


def corner_record(folder, white, flicker):
    """The sensor record on the cores that the settling_model run wrote."""
    record = json.loads((Path(folder) / "core.json").read_text())
    cores = {side: from_json(record[side]) for side in ("low", "high")}
    points = {side: record[side]["point"] for side in ("low", "high")}
    return sensor_record(cores, points, white, flicker)


def step_waves(folder):
    """The transistors' and the model's rising step at one corner, from the run's own files."""
    record = json.loads((Path(folder) / "core.json").read_text())
    high = from_json(record["high"])
    _, time, out = model_step(high, record["low"]["point"], record["high"]["point"], rising=True)
    table = waves.read_table(Path(folder) / "follower.txt", ["time", "v(out)", "v(vin)", "edges"], lengths={"edges": 3})
    start, end = table["edges"][0], table["edges"][1]
    inside = (table["time"] >= start) & (table["time"] <= end)
    return (table["time"][inside] - start, table["v(out)"][inside]), (time, out + HIGH)


def plot(steps, errors, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner, ((t_tr, v_tr), (t_mo, v_mo)) in steps.items():
        line, = left.plot(t_tr * 1e6, v_tr, label=f"{corner}, transistors")
        left.plot(t_mo * 1e6, v_mo, "--", color=line.get_color(), label=f"{corner}, model")
    left.set_xlim(0, 40)
    left.set_xlabel("time after the step (us)")
    left.set_ylabel("OUT (V)")
    left.set_title("follower step, 0.2 to 0.35 V, 20 pF")
    left.legend(fontsize=6)
    for corner, error in errors.items():
        right.hist(error * 1e6, bins=40, histtype="step", label=corner)
    right.set_xlabel(f"error {HOLD * 1e6:.0f} us after each step (uV)")
    right.set_ylabel("steps")
    right.set_title("model, sensor record without offset")
    right.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def noise_fit(simulation):
    """The fit of the noisiest of the bench's runs (each vcm, at code 0 and at full scale)."""
    folders = simulation.folders()
    if not folders:
        raise RecordError(f"{simulation.command} left no run folder")
    fits = []
    for folder in folders:
        table = waves.read_table(folder / "noise.txt", ["frequency", "inoise_spectrum"])
        fits.append((noise.fit(table["frequency"], table["inoise_spectrum"]), folder.name))
    return max(fits, key=lambda item: item[0][0])


def main():
    simulations = run_all(plan(), PARALLEL)
    return write({simulation.out.name: simulation for simulation in simulations})


def write(by_name):
    failed = []
    fits, settling, folders, noise_runs = {}, {}, {}, {}
    for corner in CORNERS:
        try:
            folder = one_folder(by_name[f"settling_{corner}"])
            settling[corner] = command_figures(folder)
            folders[corner] = folder
            fits[corner], noise_runs[corner] = noise_fit(by_name[f"noise_{corner}"])
        except (RecordError, waves.MeasureError, noise.FitError) as error:
            failed.append(f"{corner}: {error}")
    try:
        offset = offsets(by_name["offset"])
    except RecordError as error:
        failed.append(f"offset: {error}")
        offset = None
    try:
        trimmed, out_of_range = trimmed_offsets(by_name["trim"])
    except RecordError as error:
        failed.append(f"trim: {error}")
        trimmed = None

    corners = [corner for corner in CORNERS if corner in fits and corner in settling]
    with ProcessPoolExecutor(PARALLEL) as pool:
        jobs = {corner: pool.submit(corner_record, folders[corner], *fits[corner]) for corner in corners}
        errors = {corner: job.result() for corner, job in jobs.items()}

    lines = heading("Model record", MODULE, COMMAND)
    lines += [
        "The model is the nodal model of the core (model/cfpfc.py) with the parameters that the",
        "settling_model bench extracts from the drawn core at each corner. Its follower step is",
        "compared with the transistor follower deck in the same bench run.",
        "",
    ]
    rows = []
    for corner in corners:
        figures = settling[corner]
        rows.append([corner, f"{figures['model_settle_us']:.2f}", f"{figures['transistor_settle_us']:.2f}",
                     f"{figures['error_pct']:.2f}", f"{figures['model_ugb_khz']:.1f}", f"{figures['model_pm_deg']:.1f}",
                     f"{figures['model_gain_db']:.1f}", f"``{by_name[f'settling_{corner}'].command}``"])
    lines += ["Model against transistors", "-------------------------", ""]
    lines += rst_table(["Corner", "Model 1% settling (us)", "Transistors (us)", "Error (%)", "Model UGB (kHz)",
                        "Model PM (deg)", "Model gain (dB)", "Run"], rows, [8, 10, 10, 8, 10, 10, 10, 34])

    lines += ["Noise and offset", "----------------", "",
              f"The input noise is S(f) = S_white + K / f, fitted from {noise.BAND[0]:g} Hz to {noise.BAND[1]:g} Hz "
              "to each run of the noise bench (each vcm, at code 0 and at the full-scale codes +15 and -15), "
              "and the noisiest fit is kept, so the sensor record is not flattered by an untrimmed part.", ""]
    rows = []
    for corner in corners:
        white, flicker = fits[corner]
        rows.append([corner, noise_runs[corner], f"{np.sqrt(white) * 1e9:.1f}", f"{noise.corner_frequency(white, flicker):.0f}",
                     f"{noise.density(white, flicker, 1e3) * 1e9:.1f}", f"``{by_name[f'noise_{corner}'].command}``"])
    lines += rst_table(["Corner", "Run folder", "White (nV/rtHz)", "1/f corner (Hz)", "Fit at 1 kHz (nV/rtHz)", "Run"],
                       rows, [8, 12, 12, 12, 12, 34])
    if offset is not None:
        sigma = float(np.std(offset, ddof=1))
        lines += [f"The input offset sigma over {offset.size} mismatch samples at tt (the offset bench, extracted blocks) is "
                  f"{sigma * 1e3:.2f} mV (``{by_name['offset'].command}``).", ""]

    if trimmed is not None:
        lines += ["Trimmed offset", "--------------", "",
                  f"The trim bench finds each sample's code at 27 C with HEAVY low and holds it at 0 and 70 C "
                  f"(``{by_name['trim'].command}``, {OFFSET_SAMPLES} samples, extracted blocks). "
                  f"{out_of_range} of the samples lay beyond the full-scale code. The bench judges the rows over "
                  f"all {OFFSET_SAMPLES} samples here, where signoff run judges the first 30, and the run exited "
                  f"{by_name['trim'].code}.", ""]
        rows = []
        for temp in (27, 0, 70):
            values = trimmed[temp]
            rows.append([f"{temp} C", f"{np.mean(values) * 1e3:.3f}", f"{np.std(values, ddof=1) * 1e3:.3f}",
                         f"{np.percentile(np.abs(values), 99) * 1e3:.3f}", f"{np.max(np.abs(values)) * 1e3:.3f}",
                         f"{TRIMMED_LIMIT[temp] * 1e3:.1f}", str(beyond(values, TRIMMED_LIMIT[temp]))])
        lines += rst_table(["Temperature", "Mean (mV)", "Sigma (mV)", "99% of magnitude (mV)", "Worst (mV)",
                            "Row's limit (mV)", "Samples beyond"], rows, [12, 10, 10, 14, 10, 12, 10])

    lines += ["Sensor record", "-------------", "",
              f"The sensor moves to a new level, drawn uniformly from {SENSOR[0]} to {SENSOR[1]} V (seed {SEED}), "
              f"every {HOLD * 1e6:.0f} us with {EDGE * 1e6:.0f} us edges, {STEPS} times at each corner, with the "
              "corner's fitted input noise added. The error is OUT less the sensor level at the end of each hold. "
              f"The offset column adds, to every step, the offset of each of {PARTS} parts drawn from the sigma above "
              f"(seed {SEED}), and the trimmed column the offset of each of {PARTS} parts drawn from the trimmed "
              "offsets at 27 C above, which are not normal.", ""]
    rows = []
    rng = np.random.default_rng(SEED)
    for corner in corners:
        error = errors[corner]
        row = [corner, f"{np.sqrt(np.mean(error ** 2)) * 1e6:.1f}", f"{np.max(np.abs(error)) * 1e6:.1f}"]
        if offset is not None:
            parts = rng.normal(0.0, np.std(offset, ddof=1), PARTS)
            row.append(f"{np.percentile(np.abs(error[None, :] + parts[:, None]), 99) * 1e3:.2f}")
        else:
            row.append("not run")
        if trimmed is not None:
            parts = rng.choice(trimmed[27], PARTS)
            row.append(f"{np.percentile(np.abs(error[None, :] + parts[:, None]), 99) * 1e3:.3f}")
        else:
            row.append("not run")
        rows.append(row)
    lines += rst_table(["Corner", "RMS error (uV)", "Worst error (uV)", "99% of error with offset (mV)",
                        "99% of error with trimmed offset (mV)"], rows, [10, 14, 14, 18, 18])
    lines += [f"doc/model.png holds the rising step of both at each corner and the error histograms.", ""]
    lines += failure_section("Runs without figures", failed)

    steps = {corner: step_waves(folders[corner]) for corner in corners}
    plot(steps, errors, FIGURE_PATH)
    return write_record(DOCUMENT, lines, f"{len(corners)} corners", failed)


if __name__ == "__main__":
    sys.exit(main())
