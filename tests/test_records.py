import shutil
import statistics
from pathlib import Path

import pytest

from records import crossings, mismatch
from records.runs import RecordError, Simulation, figures, seed, spec_rows, summary, worst

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
STDOUT = """loopgain tt cload=30p vcm=0.15: pm_deg=58.2, loop_ugb_khz=393
row phase_margin, missed on the schematic: 52.1 deg (at least 55) at fast_low_supply_hot cload=30p vcm=0.15
row power, met on the schematic: 6.6 uW (at most 8) at fast_low_supply_hot
row pm_mismatch, met on the schematic: 72.9 deg (at least 55) at tt cload=30p vcm=0.15 sample 6; 10 values from 72.9 to 76.2
Not a sign-off. Schematic of scumble_core; runs in build/x/spec
"""


def run_folder(folder, run_log="records_offset_run.log", post=None, deck="records_offset_run.sp"):
    folder.mkdir(parents=True)
    if run_log:
        shutil.copy(CASES / run_log, folder / "run.log")
    if deck:
        shutil.copy(CASES / deck, folder / "run.sp")
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


def rows_config(tmp_path):
    (tmp_path / "limits.toml").write_text(
        '[[spec]]\nname = "phase_margin"\nfigure = "loopgain.pm_deg"\nmin = 55\n\n'
        '[[spec]]\nname = "power"\nfigure = "idle.power_uw"\nmax = 8\ncorners = ["tt"]\n'
    )
    (tmp_path / "config.toml").write_text(
        f'include = "{tmp_path / "limits.toml"}"\n\n[[spec]]\nname = "pm_mismatch"\nfigure = "loopgain.pm_deg"\nmin = 55\nsamples = 10\n'
    )
    return tmp_path / "config.toml"


# figures of a run

def test_figures_of_ngspice_log(tmp_path):
    assert figures(run_folder(tmp_path / "run")) == {"vos_mv": pytest.approx(-0.5104677704)}


def test_figures_of_measurement_come_first(tmp_path):
    folder = run_folder(tmp_path / "run", post="pm_deg = 61.5\nloop_ugb_khz = 393\n")
    assert list(figures(folder)) == ["pm_deg", "loop_ugb_khz", "vos_mv"]
    assert figures(folder)["pm_deg"] == 61.5


def test_figure_printed_twice_unequal_raises(tmp_path):
    folder = run_folder(tmp_path / "run", post="vos_mv = 0.3\n")
    with pytest.raises(RecordError, match="twice"):
        figures(folder)


def test_run_without_log_raises(tmp_path):
    with pytest.raises(RecordError, match="no run.log"):
        figures(run_folder(tmp_path / "run", run_log=None))


def test_seed_of_deck(tmp_path):
    assert seed(run_folder(tmp_path / "run")) == 2


def test_deck_without_seed_raises(tmp_path):
    folder = run_folder(tmp_path / "run", deck=None)
    (folder / "run.sp").write_text("* run at tt\n.option num_threads=1\n")
    with pytest.raises(RecordError, match="0 seeds"):
        seed(folder)
    (folder / "run.sp").unlink()
    with pytest.raises(RecordError, match="cannot read"):
        seed(folder)


# statistics

@pytest.mark.parametrize("values", [[1.0, -3.0, 2.0], [2.0, 1.0, -3.0], [-3.0, 2.0, 1.0]])
def test_worst_in_every_order(values):
    assert worst(values, "abs") == -3.0
    assert worst(values, "min") == -3.0
    assert worst(values, "max") == 2.0


@pytest.mark.parametrize("values", [[-1.0, 3.0, -2.0], [3.0, -2.0, -1.0]])
def test_worst_farthest_from_zero_keeps_sign(values):
    assert worst(values, "abs") == 3.0
    assert worst(values, "min") == -2.0


def test_worst_of_nothing_or_unknown_sense_raises():
    with pytest.raises(RecordError, match="no values"):
        worst([], "min")
    with pytest.raises(RecordError, match="unknown sense"):
        worst([1.0], "median")


def test_summary_known_answer():
    mean, sigma, least = summary([61.0, 63.0, 65.0, 67.0], "min")
    assert mean == 64.0
    # sample deviation, sqrt(20/3), not the population one of sqrt(5)
    assert sigma == pytest.approx(2.5819889, rel=1e-6)
    assert least == 61.0


def test_summary_of_one_sample_raises():
    with pytest.raises(RecordError, match="too few"):
        summary([1.0], "abs")


# signoff's output and the configuration

def test_rows_of_stdout():
    simulation = Simulation("c.toml", "loopgain", "tt", Path("x"), stdout=STDOUT)
    rows = simulation.rows()
    assert list(rows) == ["phase_margin", "power", "pm_mismatch"]
    assert rows["phase_margin"][0] == "missed on the schematic"
    assert rows["power"][1] == "6.6 uW (at most 8) at fast_low_supply_hot"


def test_command_line_of_a_simulation():
    simulation = Simulation("c.toml", "loopgain", "tt", Path("build/x"), at={"cload": "30p", "vcm": 0.15}, samples=30, cores=2)
    assert simulation.command == "signoff sim c.toml loopgain --corner tt --at cload=30p --at vcm=0.15 --samples 30 -j 2 --out build/x"


def test_spec_rows_follow_includes(tmp_path):
    rows = spec_rows(rows_config(tmp_path))
    assert sorted(rows) == ["phase_margin", "pm_mismatch", "power"]
    assert rows["power"]["corners"] == ["tt"]


def test_project_configurations_have_the_rows_recorded():
    rows = spec_rows(ROOT / "crossings/scumble.toml")
    assert rows["pm_mismatch"]["samples"] == 10
    assert crossings.binding(rows["phase_margin"]) and not crossings.binding(rows["power"])


# crossings

def test_crossing_verdict_marks_rows_and_target(tmp_path):
    rows = spec_rows(rows_config(tmp_path))
    simulation = Simulation("c.toml", "loopgain", "fast_low_supply_hot", Path("x"), code=1, stdout=STDOUT)
    text = crossings.verdict(simulation, rows, {"pm_deg": 52.1})
    assert text.startswith("phase_margin missed on the schematic, 52.1 deg (at least 55)")
    assert "power not binding here (met on the schematic, 6.6 uW (at most 8))" in text
    assert "design target of 60 deg missed" in text
    assert "exited" not in text


def test_crossing_verdict_of_row_missed_where_not_binding(tmp_path):
    rows = spec_rows(rows_config(tmp_path))
    stdout = "row power, missed on the schematic: 8.5 uW (at most 8) at fast_low_supply_hot\n"
    simulation = Simulation("c.toml", "idle", "fast_low_supply_hot", Path("x"), code=1, stdout=stdout)
    assert crossings.verdict(simulation, rows, {"power_uw": 8.5}) == "power not binding here (missed on the schematic, 8.5 uW (at most 8))"


def test_crossing_verdict_of_failed_run_says_so(tmp_path):
    simulation = Simulation("c.toml", "idle", "fast_low_supply_hot", Path("x"), code=2, stdout="SIGNOFF ERROR: no bench\n")
    assert crossings.verdict(simulation, {}, {}) == "signoff sim exited with 2"


def test_crossing_plan_covers_every_corner_and_bench():
    simulations = crossings.plan(str(ROOT / "crossings/scumble.toml"), Path("build/crossings"))
    assert len({simulation.corner for simulation in simulations}) == 6
    assert len(simulations) == 6 * 12
    assert {simulation.samples for simulation in simulations} == {0}
    assert {simulation.cores for simulation in simulations} == {1}


def test_crossing_without_run_folder_is_listed(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    config = "crossings/scumble.toml"
    simulation = Simulation(config, "noise", "fast_low_supply_hot", tmp_path / "none", at={"vcm": 0.15}, code=2)
    lines, failed = crossings.lines_of([simulation], config)
    assert len(failed) == 1 and "0 run folders" in failed[0]
    assert "Runs without figures" in lines


# mismatch

def sampled(tmp_path, count, seeds=None):
    simulation = Simulation("c.toml", "offset", "tt", tmp_path / "out", samples=count, cores=2)
    for index, number in enumerate(seeds or range(1, count + 1)):
        folder = run_folder(simulation.out / "spec/offset" / f"tt_sample_{index + 1}")
        text = (folder / "run.sp").read_text().replace("seed=2", f"seed={number}")
        (folder / "run.sp").write_text(text)
        log = (folder / "run.log").read_text().replace("-5.104677704e-01", f"{number / 10:.6e}")
        (folder / "run.log").write_text(log)
    return simulation


def test_mismatch_table_of_samples(tmp_path):
    simulation = sampled(tmp_path, 4)
    one = mismatch.Set("offset", "offset", 4, [("vos_mv", "abs")])
    lines, failed = mismatch.lines_of([one], [simulation])
    assert failed == []
    text = "\n".join(lines)
    values = [0.1, 0.2, 0.3, 0.4]
    assert f"{statistics.fmean(values):.4g}" in text and f"{statistics.stdev(values):.3g}" in text
    assert "0.4 (farthest from zero)" in text
    assert "1 to 4" in text


def test_mismatch_with_missing_sample_is_listed(tmp_path):
    simulation = sampled(tmp_path, 3)
    one = mismatch.Set("offset", "offset", 4, [("vos_mv", "abs")])
    lines, failed = mismatch.lines_of([one], [simulation])
    assert "3 sampled runs" in failed[0]
    assert "Sets without figures" in lines


def test_mismatch_with_repeated_seed_is_listed(tmp_path):
    simulation = sampled(tmp_path, 3, seeds=[1, 2, 2])
    _, failed = mismatch.lines_of([mismatch.Set("offset", "offset", 3, [("vos_mv", "abs")])], [simulation])
    assert "different seeds" in failed[0]


def test_mismatch_without_figure_is_listed(tmp_path):
    simulation = sampled(tmp_path, 2)
    _, failed = mismatch.lines_of([mismatch.Set("offset", "offset", 2, [("pm_deg", "min")])], [simulation])
    assert "printed no pm_deg" in failed[0]


def test_mismatch_plan_keeps_two_simulations_at_once():
    simulations = mismatch.plan()
    assert mismatch.PARALLEL * mismatch.CORES == 2
    assert [simulation.samples for simulation in simulations] == [200, 30, 30, 30, 30, 30]
