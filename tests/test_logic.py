from dataclasses import replace
from pathlib import Path

import pytest

from logic import bench
from logic.bench import BENCHES, BenchError, parse

CASES = Path(__file__).parent / "cases"
SEQUENCER = BENCHES["sequencer"]
RESET = BENCHES["reset"]


def transcript(name):
    return (CASES / name).read_text()


def test_known_output():
    assert parse(transcript("logic_sequencer_good.log"), SEQUENCER) == 3


def test_known_reset_output():
    assert parse(transcript("logic_reset_good.log"), RESET) == 2


def test_garbled_last_line():
    with pytest.raises(BenchError, match="last line"):
        parse(transcript("logic_sequencer_garbled.log"), SEQUENCER)


def test_missing_last_line():
    with pytest.raises(BenchError, match="last line"):
        parse(transcript("logic_sequencer_missing.log"), SEQUENCER)


def test_run_ended_early():
    with pytest.raises(BenchError):
        parse(transcript("logic_sequencer_early.log"), SEQUENCER)


def test_empty_output():
    with pytest.raises(BenchError, match="no output"):
        parse("", SEQUENCER)


def test_missing_case():
    lines = transcript("logic_sequencer_good.log").splitlines()
    text = "\n".join(line for line in lines if not line.startswith("case ready_drop"))
    with pytest.raises(BenchError, match="ready_drop"):
        parse(text, SEQUENCER)


def test_repeated_case():
    lines = transcript("logic_sequencer_good.log").splitlines()
    text = "\n".join([lines[0]] + lines)
    with pytest.raises(BenchError, match="repeated"):
        parse(text, SEQUENCER)


def test_figure_must_match_cases():
    text = transcript("logic_sequencer_good.log").replace("failures = 3", "failures = 0")
    with pytest.raises(BenchError, match="cases count 3"):
        parse(text, SEQUENCER)


def test_other_bench_figure_refused():
    with pytest.raises(BenchError, match="last line"):
        parse(transcript("logic_reset_good.log"), SEQUENCER)


def test_compile_error_fails(tmp_path, monkeypatch):
    broken = replace(SEQUENCER, sources=(str(CASES / "logic_broken.sv"),), top="broken_tb")
    monkeypatch.setitem(BENCHES, "sequencer", broken)
    with pytest.raises(BenchError, match="iverilog"):
        bench.run("sequencer", tmp_path)


def test_run_without_plusargs_fails(tmp_path):
    with pytest.raises(BenchError, match="vvp exited"):
        bench.run("sequencer", tmp_path)


def test_benches_pass(tmp_path, capsys):
    assert bench.main(["sequencer", "--build", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "failures = 0"
    assert bench.main(["reset", "--build", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "unknown_outputs = 0"


def test_follower_too_slow_for_first_reading(tmp_path, capsys):
    # one period after the step OUT is still 43 mV from T5, 3 mV outside the window
    assert bench.main(["sequencer", "--build", str(tmp_path), "--tau-ns", "23500"]) == 0
    out = capsys.readouterr().out
    assert "case good: 7 checks, 4 failed" in out
    assert out.splitlines()[-1] == "failures = 10"
