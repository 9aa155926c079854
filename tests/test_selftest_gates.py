import pytest

from records import selftest_gates
from records.runs import RecordError, Simulation

HEAD = """Circuit: * run at ss, 0.85 v, 0 c, res wcs, cap wcs, hbt wcs

Doing analysis at TEMP = 0.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                       0.85
"""
FINISHED = HEAD + """
No. of Data Rows : 9312
supply              =  8.499957e-01
"""
STOPPED = HEAD + """
No. of Data Rows : 726
doAnalyses: TRAN:  Timestep too small; time = 7.10382e-05, timestep = 2.5e-19: trouble with node "vdd"

tran simulation(s) aborted
Error: measure  supply  find(AT) : out of interval
 meas tran supply find v(vdd) at=1.100000e-03 failed!
"""


def folder_with(tmp_path, run_log, post=None):
    folder = tmp_path / "spec" / "selftest_macro" / "slow"
    folder.mkdir(parents=True)
    if run_log is not None:
        (folder / "run.log").write_text(run_log)
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


def test_finished_run_passes(tmp_path):
    folder = folder_with(tmp_path, FINISHED, "done_cycles = 35\ndone_supply_v = 0.85\npass_cycles = 35\npass_supply_v = 0.85\n")
    found = selftest_gates.outcome(folder)
    assert (found.verdict, found.done_cycles, found.pass_cycles, found.stopped_us) == ("PASS", 35, 35, None)


def test_finished_run_with_pass_low_fails(tmp_path):
    folder = folder_with(tmp_path, FINISHED, "done_cycles = 35\ndone_supply_v = 0.85\nselftest: PASS stayed low\n")
    found = selftest_gates.outcome(folder)
    assert (found.verdict, found.detail, found.pass_cycles) == ("FAIL", "PASS stayed low", None)


def test_late_pass_fails(tmp_path):
    folder = folder_with(tmp_path, FINISHED, "done_cycles = 70\npass_cycles = 70\n")
    assert selftest_gates.outcome(folder).verdict == "FAIL"


def test_stopped_run_says_where(tmp_path):
    found = selftest_gates.outcome(folder_with(tmp_path, STOPPED))
    assert found.verdict == "stopped"
    assert found.detail == "Timestep too small, trouble with node vdd"
    assert found.stopped_us == pytest.approx(71.0382)


def test_stopped_run_ignores_a_stale_post(tmp_path):
    found = selftest_gates.outcome(folder_with(tmp_path, STOPPED, "done_cycles = 35\npass_cycles = 35\n"))
    assert found.verdict == "stopped"


def test_missing_log_raises(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        selftest_gates.outcome(folder_with(tmp_path, None))


def test_garbled_log_raises(tmp_path):
    with pytest.raises(RecordError, match="no analysis"):
        selftest_gates.outcome(folder_with(tmp_path, "Note: No compatibility mode sel\x00\x00"))


def test_cut_off_log_raises(tmp_path):
    with pytest.raises(RecordError, match="neither reaches the end"):
        selftest_gates.outcome(folder_with(tmp_path, HEAD + "No. of Data Rows"))


def test_finished_run_without_figures_raises(tmp_path):
    with pytest.raises(RecordError, match="no DONE figure"):
        selftest_gates.outcome(folder_with(tmp_path, FINISHED))


def test_record_fails_on_a_run_without_outcome(tmp_path):
    config = tmp_path / "macro.toml"
    config.write_text("".join(f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n\n'
                              for name, process, vdd, temp in (("tt", "tt", 0.9, 27), ("slow", "ss", 0.85, 0),
                                                               ("fast", "ff", 1.0, 70))))
    simulation = Simulation(str(config), "selftest_macro", "tt", tmp_path, schematic=True)
    simulation.settings, simulation.minutes = "bench as written", 1.0
    folder_with(tmp_path, None)
    lines, failed = selftest_gates.lines_of([simulation], config=config)
    assert len(failed) == 1
    start = lines.index("   * - tt")
    row = [line.removeprefix("     - ") for line in lines[start + 1:start + 7]]
    assert row[1] == "no outcome"
    assert not any("PASS" in cell for cell in row)
