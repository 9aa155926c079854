import shutil
import statistics
from pathlib import Path

import pytest

from records import coverage, crossings, mismatch, selftest_ramp
from records.runs import (RecordError, Simulation, analysis_seconds, applies, complaints, every_corner, figures, seed, spec_rows, summary,
                          worst)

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

def test_analysis_seconds_of_ngspice_log(tmp_path):
    (tmp_path / "run.log").write_text("No. of Data Rows : 2863\nTotal analysis time (seconds) = 148.25\n"
                                      "Total analysis time (seconds) = 148.25\nsettle_us = 10.6\n")
    assert analysis_seconds(tmp_path) == 148.25


def test_analysis_seconds_missing_or_garbled_raises(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        analysis_seconds(tmp_path)
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = soon\n")
    with pytest.raises(RecordError, match="0 analysis times"):
        analysis_seconds(tmp_path)
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 1.5\nTotal analysis time (seconds) = 2.5\n")
    with pytest.raises(RecordError, match="2 analysis times"):
        analysis_seconds(tmp_path)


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


def test_every_corner_follows_includes():
    found = every_corner(ROOT / "crossings/scumble.toml")
    assert list(found)[:3] == ["tt", "slow", "fast"] and len(found) == 9
    assert found["slow"]["vdd"] == 0.85 and found["fast_low_supply_hot"]["vdd"] == 0.85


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
    assert len(simulations) == 6 * 22
    assert {simulation.samples for simulation in simulations} == {0}
    assert {simulation.cores for simulation in simulations} == {1}


def test_crossing_without_run_folder_is_listed(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    config = "crossings/scumble.toml"
    simulation = Simulation(config, "noise", "fast_low_supply_hot", tmp_path / "none", at={"vcm": 0.15}, code=2)
    lines, failed = crossings.lines_of([simulation], config)
    assert len(failed) == 1 and "no run folder" in failed[0]
    assert "Runs without figures" in lines


def test_crossing_with_a_folder_for_each_case_judges_each(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    config = "crossings/scumble.toml"
    corner = "fast_low_supply_hot"
    simulation = Simulation(config, "selftest", corner, tmp_path / "out", code=1)
    for name, cycles in ((corner, 35), (f"{corner}_enable_delay_0", 41)):
        folder = simulation.out / "spec/selftest" / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"pass_cycles = {cycles}\n")
    simulation.stdout = (f"row selftest, met on the schematic: 35 cycles (at most 64) at {corner}\n"
                         f"row selftest_enable_at_start, missed on the schematic: 41 cycles (at most 64) at {corner} enable_delay=0\n")
    lines, failed = crossings.lines_of([simulation], config)
    assert not failed
    text = "\n".join(lines)
    assert "     - default\n     - pass_cycles 35\n     - selftest met on the schematic, 35 cycles (at most 64)" in text
    assert ("     - enable delay 0\n     - pass_cycles 41\n     - selftest_enable_at_start missed on the schematic, "
            "41 cycles (at most 64)") in text
    assert "Of 2 runs in 1 calls of signoff sim, 0 gave no figures, and 1 binding rows were not met" in text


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
    assert [simulation.samples for simulation in simulations] == [200, 30, 30, 30, 30, 30, 30, 30, 30]


# runs in a copy of the project

def test_command_of_a_simulation_in_a_copy():
    simulation = Simulation("c.toml", "openloop", "tt", Path("build/runs/openloop"), at={"vcm": 0.25}, schematic=True,
                            root=Path("build/coverage/scale_3"))
    assert simulation.command == ("cd build/coverage/scale_3 && signoff sim c.toml openloop --corner tt --schematic"
                                  " --at vcm=0.25 --samples 0 -j 1 --out build/runs/openloop")
    assert simulation.place == Path("build/coverage/scale_3/build/runs/openloop")


def test_complaints_of_a_measurement(tmp_path):
    folder = run_folder(tmp_path / "run", post="selftest: PASS stayed low\ndone_cycles = 33\nfollower: other\n")
    assert complaints(folder, "selftest") == ["PASS stayed low"]
    assert complaints(run_folder(tmp_path / "quiet"), "selftest") == []


# coverage of a slow amplifier

CORE_TEXT = (ROOT / "spice/core.spice").read_text()


def areas(text):
    return {name: w * l for name, (w, l) in coverage.capacitors(text).items()}


def test_core_capacitors_in_picofarads():
    # two 57.4 um squares of Cm and one 36.5 um square of Cp at 1.5 fF/um2
    miller, positive = coverage.picofarads(CORE_TEXT)
    assert miller == pytest.approx(9.884, abs=1e-3)
    assert positive == pytest.approx(1.998, abs=1e-3)


@pytest.mark.parametrize("scale", [3, 30])
def test_scaled_core_multiplies_every_area(scale):
    text = coverage.scaled_core(CORE_TEXT, scale)
    before, after = areas(CORE_TEXT), areas(text)
    assert set(after) == {"xcm_a", "xcm_b", "xcp"}
    for name in before:
        assert after[name] == pytest.approx(scale * before[name], rel=1e-5)
    changed = [line for old, line in zip(CORE_TEXT.splitlines(), text.splitlines()) if old != line]
    assert len(changed) == 3 and all("cap_cmim" in line for line in changed)


def test_scale_of_one_keeps_the_core():
    assert coverage.scaled_core(CORE_TEXT, 1) == CORE_TEXT


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("xcp N3 N1 cap_cmim w=36.5u l=36.5u\n", "", "for xcp"),
        ("xcm_b N1 OUT cap_cmim w=57.4u l=57.4u", "xcm_b N1 OUT cap_cmim w=57.4um l=57.4u", "for xcm_b"),
        ("xcp N3 N1 cap_cmim w=36.5u l=36.5u\n", "xcp N3 N1 cap_cmim w=36.5u l=36.5u\n" * 2, "twice"),
    ],
)
def test_broken_core_raises(old, new, message):
    assert old in CORE_TEXT
    with pytest.raises(RecordError, match=message):
        coverage.scaled_core(CORE_TEXT.replace(old, new), 3)


def test_scale_that_is_not_positive_raises():
    with pytest.raises(RecordError, match="not positive"):
        coverage.scaled_core(CORE_TEXT, 0)


def test_coverage_plan_runs_each_bench_once_a_scale():
    simulations = coverage.plan()
    assert len(simulations) == 4 * 3
    assert {simulation.root.name for simulation in simulations} == {"scale_1", "scale_3", "scale_10", "scale_30"}
    assert {simulation.corner for simulation in simulations} == {"tt"} and all(s.schematic for s in simulations)
    # each run leaves one folder only where every parameter of a row's conditions is set
    selftest = next(simulation for simulation in simulations if simulation.bench == "selftest")
    rows = spec_rows(ROOT / "signoff/scumble.toml")
    swept = {name for row in rows.values() if row["figure"].startswith("selftest.") for name in row.get("at", {})}
    assert swept <= set(selftest.at)
    assert coverage.PARALLEL * max(simulation.cores for simulation in simulations) == 2


def coverage_run(root, bench, post, stdout=""):
    simulation = Simulation("c.toml", bench, "tt", Path("build/runs") / bench, schematic=True, root=root, stdout=stdout)
    if post is not None:
        run_folder(simulation.place / "spec" / bench / "tt", post=post, deck=None)
    return simulation


def coverage_copy(tmp_path, scale, selftest_post, follower_post="settle_us = 10.7\n"):
    root = tmp_path / f"scale_{scale}"
    (root / "spice").mkdir(parents=True)
    (root / "spice/core.spice").write_text(coverage.scaled_core(CORE_TEXT, scale))
    stdout = "row selftest, met on the schematic: 33 cycles (at most 64) at tt\n"
    return [
        coverage_run(root, "selftest", selftest_post, stdout if "pass_cycles" in (selftest_post or "") else ""),
        coverage_run(root, "follower", follower_post),
        coverage_run(root, "openloop", "gain_db = 97.4\nugb_khz = 43.4\n"),
    ]


def test_coverage_table(tmp_path):
    simulations = coverage_copy(tmp_path, 3, "done_cycles = 33\npass_cycles = 33\n")
    simulations += coverage_copy(tmp_path, 30, "selftest: PASS stayed low\ndone_cycles = 33\n",
                                 follower_post="follower: the output has not settled by the end of the window\n")
    lines, failed = coverage.lines_of([3, 30], simulations)
    assert failed == []
    text = "\n".join(lines)
    assert "``make coverage``" in text
    rows = text.split("   * - ")[2:]
    assert rows[0].split()[:4] == ["3", "-", "29.7", "-"]
    assert "met on the schematic, PASS at 33 cycles" in rows[0] and "10.7" in rows[0]
    assert rows[1].split()[:4] == ["30", "-", "296.5", "-"]
    assert "DONE at 33 cycles and PASS low" in rows[1] and "no figure: the output has not settled" in rows[1]
    assert "PASS rose at the scales 3, and not at 30." in text


@pytest.mark.parametrize("passed, other, text", [
    (["1", "3"], [], "PASS rose at every scale run (1, 3)."),
    ([], ["10", "30"], "PASS rose at no scale run (10, 30)."),
])
def test_coverage_summary_at_either_end(passed, other, text):
    assert coverage.summary(passed, other) == text


def test_coverage_without_runs_is_listed(tmp_path):
    simulations = coverage_copy(tmp_path, 10, None, follower_post="")
    lines, failed = coverage.lines_of([10], simulations)
    assert len(failed) == 2
    assert any("0 run folders" in text for text in failed)
    assert any("neither a settling time nor a reason" in text for text in failed)
    assert "Runs without figures" in lines


def test_copy_of_the_project_scales_its_core(tmp_path):
    root = coverage.copy_project(3, tmp_path / "scale_3", source=ROOT)
    assert coverage.picofarads((root / "spice/core.spice").read_text())[0] == pytest.approx(3 * 9.884, abs=3e-3)
    assert (root / "build/rtl/sequencer.vvp").is_file()
    assert (root / "build/venv").resolve() == (ROOT / "build/venv").resolve()
    assert not (root / ".git").exists() and not (root / "build/coverage").exists()
    assert (ROOT / "spice/core.spice").read_text() == CORE_TEXT


# self-test on a slow supply ramp

REVERSAL = "Error: time reversal (0.005289564725->0.00528956397) in Icarus Shim VPI!\n"


def ramp_run(tmp_path, corner, post=None, log=None, stdout="", extra=None):
    at = selftest_ramp.CONDITIONS | (extra or {})
    simulation = Simulation("c.toml", "selftest", corner, tmp_path / corner, at=at, stdout=stdout)
    folder = run_folder(simulation.out / "spec/selftest" / corner, post=post, deck=None)
    if log is not None:
        (folder / "run.log").write_text(log)
    return simulation


def test_ramp_plan_sets_every_condition_of_the_selftest_rows():
    simulations = selftest_ramp.plan()
    rows = spec_rows(ROOT / "signoff/scumble.toml")
    swept = {name for row in rows.values() if row["figure"].startswith("selftest.") for name in row.get("at", {})}
    assert all(swept <= set(simulation.at) for simulation in simulations)
    assert {simulation.corner for simulation in simulations} >= {"tt", "slow"}
    assert all(simulation.at["ramp"] == "10m" and simulation.at["enable_delay"] == 0 for simulation in simulations)
    assert len({simulation.command for simulation in simulations}) == len(simulations)


def test_ramp_table_of_a_pass_and_a_voided_run(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    post = "done_cycles = 33\ndone_supply_v = 0.539\npass_cycles = 33\npass_supply_v = 0.5392\nready_supply_v = 0.1286\n"
    stdout = "row selftest, met on the schematic: 33 cycles (at most 64) at tt enable_delay=0.0 ramp=10m\n"
    passed = ramp_run(tmp_path, "tt", post=post, stdout=stdout)
    voided = ramp_run(tmp_path, "slow", log="above_1 = 0.4496\n" + REVERSAL * 2,
                      stdout="row selftest, not measured: 1 of 1 runs gave no value\n")
    lines, failed = selftest_ramp.lines_of([voided, passed], "signoff/scumble.toml")
    assert failed == []
    rows = "\n".join(lines).split("   * - ")[2:]
    assert rows[0].split()[:11] == ["tt", "-", "0.2u", "-", "0.129", "-", "0.539", "-", "0.539", "-", "high,"]
    assert "met on the schematic, 33 cycles (at most 64)" in rows[0]
    assert rows[1].split()[:10] == ["slow", "-", "0.2u", "-", "-", "-", "-", "-", "-", "-"]
    assert "not measured" in rows[1] and "2 simulator errors, the first: Error: time reversal" in rows[1]
    text = "\n".join(lines)
    assert "tt (tt, 0.9 V, 27 C, passives typ), slow (ss, 0.85 V, 0 C, passives wcs)." in text
    assert "At tt with a maximum step of 0.2u, PASS rose with the supply at 0.539 V, and the corner's supply is 0.9 V." in text
    assert "At slow" not in text and "in 10 ms" in text


def test_ramp_run_that_says_nothing_is_listed(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    silent = ramp_run(tmp_path, "tt", log="No. of Data Rows : 11266\n")
    missing = Simulation("c.toml", "selftest", "slow", tmp_path / "none", at=selftest_ramp.CONDITIONS)
    lines, failed = selftest_ramp.lines_of([silent, missing], "signoff/scumble.toml")
    assert len(failed) == 2
    assert "neither DONE nor a reason" in failed[0] and "0 run folders" in failed[1]
    assert "Runs without figures" in lines


def test_ramp_run_with_pass_low(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    run = ramp_run(tmp_path, "tt", post="selftest: PASS stayed low\ndone_cycles = 33\ndone_supply_v = 0.5\n")
    row = selftest_ramp.row_of(run)
    assert row[3:6] == ["0.500", "-", "low"] and row[7] == "PASS stayed low"


def test_row_applies_at_its_own_parameters_or_the_default():
    normal = {"at": {"cload": ["10p", "30p"], "vcm": [0.15, 0.35]}}
    heavy = {"at": {"heavy": [1], "cload": ["30p", "100p"], "vcm": [0.15, 0.35]}}
    power = {"corners": ["tt"]}
    assert applies(normal, {"heavy": 0, "cload": "30p", "vcm": 0.15})
    assert not applies(normal, {"heavy": 1, "cload": "30p", "vcm": 0.15})
    assert not applies(heavy, {"heavy": 0, "cload": "30p", "vcm": 0.15})
    assert applies(heavy, {"heavy": 1, "cload": "100p", "vcm": 0.35})
    assert not applies(heavy, {"heavy": 1, "cload": "10p", "vcm": 0.35})
    # a row that names no load holds at the bench's 20 pF alone
    assert applies(power, {"heavy": 0}) and not applies(power, {"heavy": 1, "cload": "100p"})
    assert applies(power, {"window": 1})


def test_crossing_verdict_leaves_out_a_row_of_the_other_mode(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[[spec]]\nname = "ugb"\nfigure = "openloop.ugb_khz"\nmin = 60\nat = {vcm = [0.15]}\n\n'
                      '[[spec]]\nname = "ugb_heavy"\nfigure = "openloop.ugb_khz"\nmin = 30\n'
                      'at = {heavy = [1], cload = ["100p"], vcm = [0.15]}\n')
    stdout = ("row ugb, missed on the schematic: 54.4 kHz (at least 60) at fast_slow_passives cload=100p heavy=1 vcm=0.15\n"
              "row ugb_heavy, met on the schematic: 54.4 kHz (at least 30) at fast_slow_passives cload=100p heavy=1 vcm=0.15\n")
    simulation = Simulation("c.toml", "openloop", "fast_slow_passives", Path("x"), at={"heavy": 1, "cload": "100p", "vcm": 0.15},
                            code=1, stdout=stdout)
    assert crossings.verdict(simulation, spec_rows(config), {"ugb_khz": 54.4}) == \
        "ugb_heavy met on the schematic, 54.4 kHz (at least 30); signoff sim exited with 1 on ugb, judged in the other mode"


def test_mismatch_leaves_out_a_sampled_row_of_the_other_mode(tmp_path):
    sets, simulations = [], []
    for mode, load, value in ((0, "30p", "94.4"), (1, "100p", "84.0")):
        simulation = sampled(tmp_path / f"heavy_{mode}", 2)
        simulation.at = {"heavy": mode, "cload": load, "vcm": 0.15}
        simulation.stdout = (f"row pm_mismatch, met on the schematic: {value} deg (at least 60) at tt cload={load} "
                             f"heavy={mode} vcm=0.15 sample 2; 2 values from {value} to 99\n")
        sets.append(mismatch.Set(f"heavy_{mode}", "offset", 2, [("vos_mv", "abs")]))
        simulations.append(simulation)
    lines, failed = mismatch.lines_of(sets, simulations, str(ROOT / "signoff/scumble.toml"))
    text = "\n".join(lines)
    assert failed == []
    assert "94.4 deg" in text and "84.0 deg" not in text
