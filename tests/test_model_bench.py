import subprocess
import sys
from pathlib import Path

import pytest

from model import bench, extract

ROOT = Path(__file__).resolve().parent.parent


def test_printed_values_reads_named_lines():
    output = "Circuit: core\nn1 = 2.315010e-01\nnoise line\nOUT = 0.35\n"
    assert extract.printed_values(output, ["n1", "out"]) == {"n1": pytest.approx(0.231501), "out": 0.35}


def test_printed_values_missing_name_fails():
    with pytest.raises(extract.BenchError, match="n3"):
        extract.printed_values("n1 = 0.2\n", ["n1", "n3"])


def test_printed_values_garbled_number_fails():
    with pytest.raises(extract.BenchError, match="not a number"):
        extract.printed_values("n1 = 0.2.3\n", ["n1"])


def test_printed_values_nan_fails():
    with pytest.raises(extract.BenchError, match="finite"):
        extract.printed_values("n1 = nan\n", ["n1"])


def test_ngspice_error_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nr1 a 0 1k\nx1 a 0 no_such_cell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(extract.BenchError):
        extract.run(deck, tmp_path)


def test_compensation_caps_of_the_schematic():
    caps = extract.compensation_caps(ROOT / "spice" / "core.spice")
    # two 57.4 um squares and one 36.5 um square at 1.5 fF/um2 and 40 aF/um of edge
    assert caps["Cm"] == pytest.approx(2 * (1.5e-15 * 57.4**2 + 40e-18 * 4 * 57.4))
    assert caps["Cp"] == pytest.approx(1.5e-15 * 36.5**2 + 40e-18 * 4 * 36.5)
    assert extract.compensation_caps(ROOT / "spice" / "core.spice", "wcs")["Cm"] == pytest.approx(1.1 * caps["Cm"])


def test_compensation_caps_one_square_open(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt scumble_core INP INN OUT IB VDD VSS\n"
                       "xcm_a N1 OUT cap_cmim w=57.4u l=57.4u\n"
                       "xcm_b N1 OPEN cap_cmim w=57.4u l=57.4u\n"
                       "xcp N3 N1 cap_cmim w=36.5u l=36.5u\n.ends\n")
    full = extract.compensation_caps(ROOT / "spice" / "core.spice")
    assert extract.compensation_caps(netlist)["Cm"] == pytest.approx(full["Cm"] / 2)


def test_compensation_caps_without_core_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other A B\n.ends\n")
    with pytest.raises(extract.BenchError, match="scumble_core"):
        extract.compensation_caps(netlist)


def test_compensation_caps_garbled_size_fails(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt scumble_core INP INN OUT IB VDD VSS\nxcm N1 OUT cap_cmim w=big l=57.4u\n.ends\n")
    with pytest.raises(extract.BenchError, match="w and l"):
        extract.compensation_caps(netlist)


def test_core_record_round_trip():
    import json
    record = json.loads((ROOT / "tests" / "cases" / "settling_model_tt.json").read_text())
    core = bench.from_json(record["high"])
    again = bench.from_json(bench.to_json(core, record["high"]["point"]))
    assert (again.G == core.G).all() and again.Cm == core.Cm


def test_bench_outside_signoff_fails():
    env = {"PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
