import shutil
import subprocess
from pathlib import Path

import pytest

from flow import bench
from flow.bench import FlowError

CASES = Path(__file__).parent / "cases"
SLOW = (6103.0088, 0.2638)
FAST = (24413.2441, -0.0421)


def case(name):
    return (CASES / name).read_text()


def test_router_count_is_the_last_iteration():
    assert bench.router_violations(case("flow_route.log")) == 2


def test_router_count_garbled_fails():
    with pytest.raises(FlowError, match="no violation count"):
        bench.router_violations(case("flow_route_garbled.log"))


def test_router_count_missing_fails():
    with pytest.raises(FlowError, match="no violation count"):
        bench.router_violations("")


def test_worst_slacks_known():
    assert bench.worst_slacks(case("flow_sta_slow.rpt")) == SLOW


def test_negative_slack_stays_negative():
    setup, hold = bench.worst_slacks(case("flow_sta_fast_negative.rpt"))
    assert (setup, hold) == FAST
    assert hold < 0


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="no worst min slack"):
        bench.worst_slacks(case("flow_sta_garbled.rpt"))


def test_untimed_design_fails():
    with pytest.raises(FlowError, match="no path was timed"):
        bench.worst_slacks(case("flow_sta_unconstrained.rpt"))


def test_repeated_slack_fails():
    with pytest.raises(FlowError, match="twice"):
        bench.worst_slacks(case("flow_sta_slow.rpt") + "worst slack max 1.0\n")


@pytest.mark.parametrize(
    "slacks",
    [
        {"slow": SLOW, "fast": FAST},
        {"fast": FAST, "slow": SLOW},
        {"slow": FAST, "fast": SLOW},
        {"fast": SLOW, "slow": FAST},
    ],
)
def test_worst_of_two_corners(slacks):
    assert bench.worst_over_corners(slacks) == (6103.0088, -0.0421)


def test_no_corner_fails():
    with pytest.raises(FlowError):
        bench.worst_over_corners({})


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="cannot read"):
        bench.read_text(tmp_path / "sta_slow.rpt")


def test_sta_without_report_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 0))
    with pytest.raises(FlowError, match="cannot read"):
        bench.run_sta(tmp_path, "slow")


def test_sta_crash_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 1))
    with pytest.raises(FlowError, match="exit code 1"):
        bench.run_sta(tmp_path, "fast")


def fake_flow(reports):
    """A flow that leaves the route log case, and timing that reads the report cases."""

    def run_flow(work):
        logs = work / "logs" / bench.DESIGN
        logs.mkdir(parents=True)
        shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")

    def run_sta(work, corner):
        return bench.worst_slacks(case(reports[corner]))

    return run_flow, run_sta


@pytest.mark.parametrize(
    "reports",
    [
        {"slow": "flow_sta_slow.rpt", "fast": "flow_sta_fast_negative.rpt"},
        {"slow": "flow_sta_fast_negative.rpt", "fast": "flow_sta_slow.rpt"},
    ],
)
def test_bench_prints_worst(tmp_path, monkeypatch, capsys, reports):
    run_flow, run_sta = fake_flow(reports)
    monkeypatch.setattr(bench, "run_flow", run_flow)
    monkeypatch.setattr(bench, "run_sta", run_sta)
    assert bench.main(["bench", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "violations = 2" in printed
    assert "setup_slack_ns = 6103.0088" in printed
    assert "hold_slack_ns = -0.0421" in printed


def test_bench_fails_on_garbled_report(tmp_path, monkeypatch, capsys):
    run_flow, run_sta = fake_flow({"slow": "flow_sta_slow.rpt", "fast": "flow_sta_garbled.rpt"})
    monkeypatch.setattr(bench, "run_flow", run_flow)
    monkeypatch.setattr(bench, "run_sta", run_sta)
    assert bench.main(["bench", str(tmp_path)]) == 1
    assert "_ns =" not in capsys.readouterr().out


def test_bench_fails_without_route_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "run_flow", lambda work: None)
    assert bench.main(["bench", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_bench_fails_when_the_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 2))
    assert bench.main(["bench", str(tmp_path / "work")]) == 1


def test_bench_fails_when_the_flow_leaves_no_design(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 0))
    assert bench.main(["bench", str(tmp_path / "work")]) == 1
    assert "no 6_final.odb" in capsys.readouterr().err
