import math

import pytest

from model import extract
from trim import bench, search

STEP = 0.24


def linear(raw, step=STEP):
    return lambda code: raw + code * step


def cells(raw, weights, step=0.2):
    """Sign and magnitude DAC whose bit k moves the error by weights[k] steps."""
    def error(code):
        magnitude = abs(code)
        moved = sum(weight for bit, weight in enumerate(weights) if magnitude >> bit & 1)
        return raw + math.copysign(moved * step, code) if code else raw
    return error


@pytest.mark.parametrize("raw, code", [
    (1.62, -7), (-1.62, 7), (0.05, 0), (-0.13, 1), (0.13, -1), (3.4, -14), (-2.0, 8), (2.0, -8),
])
def test_known_codes(raw, code):
    result = search.search(linear(raw))
    assert result.code == code
    assert result.in_range
    assert abs(result.error) <= STEP / 2 + 1e-12
    assert result.raw == raw


def test_code_moves_the_error_towards_zero_from_both_sides():
    low = search.search(linear(-1.0))
    high = search.search(linear(1.0))
    assert low.code == 4 and high.code == -4
    assert low.error == pytest.approx(-0.04) and high.error == pytest.approx(0.04)


def test_zero_error_keeps_code_zero():
    result = search.search(linear(0.0))
    assert result.code == 0 and result.steps == 1


def test_heavy_cell_needs_the_neighbour():
    # the eight-unit cell 3% heavy: approximation alone stops at 7, 0.22 short
    evaluate = cells(1.62, [1, 2, 4, 8 * 1.03])
    result = search.search(evaluate)
    assert result.errors[-7] == pytest.approx(0.22)
    assert result.code == -8
    assert result.error == pytest.approx(1.62 - 8 * 1.03 * 0.2)


def test_light_cell_keeps_the_code_found():
    # with the eight-unit cell 3% light, 7 is the nearer code and the neighbour is not taken
    evaluate = cells(-1.45, [1, 2, 4, 8 * 0.97])
    result = search.search(evaluate)
    assert result.code == 7
    assert result.error == pytest.approx(-1.45 + 7 * 0.2)


def test_out_of_range_says_so():
    result = search.search(linear(5.0))
    assert not result.in_range
    assert result.code == -15
    assert result.error == pytest.approx(5.0 - 15 * STEP)
    assert search.search(linear(-5.0)).code == 15


def test_full_scale_within_range():
    result = search.search(linear(15 * STEP - 0.01))
    assert result.in_range and result.code == -15


def test_not_a_number_fails():
    with pytest.raises(search.SearchError, match="not a number"):
        search.search(lambda code: float("nan"))


def test_garbled_evaluation_fails():
    with pytest.raises(ValueError):
        search.search(lambda code: "0.1.2")


def test_deck_sets_code_mode_and_temperature():
    lines = bench.offset_deck("header.spice", "cells.spice", -6, 1, 70)
    text = "\n".join(lines)
    assert lines[0] == "scumble follower offset"
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    assert "trim=-6" in text and "heavy=1" in text
    control = lines.index(".control")
    assert lines[control + 1:control + 3] == ["option temp=70 noopiter gminsteps=0", "op"]
    assert str(bench.ROOT / "spice" / "scumble.spice") in text
    assert "tran" not in text and "print vos_mv ready supply" in text


def test_low_ready_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(extract, "run", lambda deck, folder: "vos_mv = 0.5\nready = 0.01\nsupply = 0.9\n")
    with pytest.raises(extract.BenchError, match="READY"):
        bench.offset_mv(tmp_path, "header.spice", "cells.spice", 0)


def test_printed_offset_is_returned(tmp_path, monkeypatch):
    monkeypatch.setattr(extract, "run", lambda deck, folder: "vos_mv = -0.26\nready = 0.9\nsupply = 0.9\n")
    assert bench.offset_mv(tmp_path, "header.spice", "cells.spice", -1, 1, 70) == -0.26
    assert (tmp_path / "offset_heavy_70c_m1.sp").is_file()


@pytest.mark.parametrize("printed, message", [
    ("Circuit: follower\nready = 0.9\nsupply = 0.9\n", "vos_mv"),
    ("vos_mv = 1.2.3e-1\nready = 0.9\nsupply = 0.9\n", "not a number"),
])
def test_missing_or_garbled_simulator_value_fails(tmp_path, monkeypatch, printed, message):
    monkeypatch.setattr(extract, "run", lambda deck, folder: printed)
    with pytest.raises(extract.BenchError, match=message):
        bench.offset_mv(tmp_path, "header.spice", "cells.spice", 3)


def test_simulator_error_exits_non_zero(tmp_path, monkeypatch, capsys):
    def failing(deck, folder):
        raise extract.BenchError("ngspice stopped")
    monkeypatch.setattr(extract, "run", failing)
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        bench.main()
    assert stop.value.code not in (0, None)
    assert "code =" not in capsys.readouterr().out


def test_bench_prints_each_figure(tmp_path, monkeypatch, capsys):
    def offset(folder, header, netlist, code, heavy=0, temp=27):
        return 0.9 + code * STEP + (0.1 if temp == 70 else 0.0) - (0.25 if heavy else 0.0)
    monkeypatch.setattr(bench, "offset_mv", offset)
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    bench.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["code"] == "-4"
    assert float(printed["offset_trimmed_mv"]) == pytest.approx(0.06)
    assert float(printed["offset_trimmed_hot_mv"]) == pytest.approx(0.04)
    assert float(printed["offset_trimmed_heavy_signed_mv"]) == pytest.approx(-0.31)
    assert float(printed["offset_trimmed_heavy_mv"]) == pytest.approx(0.31)
    assert float(printed["heavy_shift_mv"]) == pytest.approx(-0.25)
