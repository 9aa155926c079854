import json
import math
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


def test_singular_matrix_that_gmin_stepping_got_past_stands():
    output = ("Warning: singular matrix:  check node xdut.xbias.net_1\nNote: Starting dynamic gmin stepping\n"
              "Note: Dynamic gmin stepping completed\nvos_mv = 1e-2\n")
    extract.check_output(output, "deck.sp")
    # gmin stepping failed, source stepping got past it
    extract.check_output("Warning: singular matrix:  check nodes a and b\nWarning: True gmin stepping failed\n"
                         "Note: Starting source stepping\nNote: Source stepping completed\n", "deck.sp")


def test_singular_matrix_left_standing_fails():
    with pytest.raises(extract.BenchError, match="singular"):
        extract.check_output("Warning: singular matrix:  check node a\nWarning: source stepping failed\n", "deck.sp")
    # a completion before the warning does not cover it
    with pytest.raises(extract.BenchError, match="singular"):
        extract.check_output("Note: Dynamic gmin stepping completed\nWarning: singular matrix:  check node a\n",
                             "deck.sp")


def test_error_line_fails_even_after_stepping():
    with pytest.raises(extract.BenchError, match="Error"):
        extract.check_output("Note: Source stepping completed\nError: no such vector\n", "deck.sp")


def schematic(tmp_path):
    """The core's schematic with its heavy-mode cell, as one netlist."""
    path = tmp_path / "core.spice"
    path.write_text("".join((ROOT / "spice" / name).read_text() for name in ("core.spice", "heavy.spice")))
    return path


def cmim(w):
    return 1.5e-15 * w**2 + 40e-18 * 4 * w


def test_compensation_caps_of_the_schematic(tmp_path):
    caps = extract.compensation_caps(schematic(tmp_path))
    # two 57.4 um squares and one 36.5 um square at 1.5 fF/um2 and 40 aF/um of edge
    assert caps["Cm"] == pytest.approx(2 * cmim(57.4))
    assert caps["Cp"] == pytest.approx(cmim(36.5))
    # inside scumble_heavy, two 70.9 um squares from MH to OUT and one 70.7 um square from N3 to PH
    assert caps["Cmh"] == pytest.approx(2 * cmim(70.9))
    assert caps["Cph"] == pytest.approx(cmim(70.7))
    wcs = extract.compensation_caps(schematic(tmp_path), "wcs")
    assert wcs["Cm"] == pytest.approx(1.1 * caps["Cm"])
    assert wcs["Cph"] == pytest.approx(1.1 * caps["Cph"])


CORE = (".subckt scumble_core INP INN OUT IB HEAVY VDD VSS\n"
        "xcm_a N1 OUT cap_cmim w=57.4u l=57.4u\n"
        "{miller}"
        "xcp N3 N1 cap_cmim w=36.5u l=36.5u\n"
        "xheavy N1 N3 OUT MH PH IB HEAVY VDD VSS plates\n.ends\n")
# the plates cell names its ports otherwise than the core, and has an inner net N1 of its own
PLATES = (".subckt plates A B C D E IB HEAVY VDD VSS\n"
          "xcmh D C cap_cmim w=70.9u l=70.9u\n"
          "xcph B E cap_cmim w=63.2u l=63.2u\n"
          "xstray N1 C cap_cmim w=50u l=50u\n.ends\n")


def test_compensation_caps_one_square_open(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(CORE.format(miller="xcm_b N1 OPEN cap_cmim w=57.4u l=57.4u\n") + PLATES)
    caps = extract.compensation_caps(netlist)
    assert caps["Cm"] == pytest.approx(cmim(57.4))
    # ports map by position, and the cell's inner N1 is not the core's
    assert caps["Cmh"] == pytest.approx(cmim(70.9))
    assert caps["Cph"] == pytest.approx(cmim(63.2))


def test_compensation_caps_keep_the_first_definition(tmp_path):
    # signoff puts an extracted cell before the schematics, and ngspice keeps the first
    netlist = tmp_path / "core.spice"
    flat = CORE.replace("xheavy N1 N3 OUT MH PH IB HEAVY VDD VSS plates", "xcmh MH OUT cap_cmim w=20u l=20u\n"
                        "xcph PH N3 cap_cmim w=20u l=20u").format(miller="")
    netlist.write_text(flat + CORE.format(miller="") + PLATES)
    assert extract.compensation_caps(netlist)["Cmh"] == pytest.approx(cmim(20))


def test_compensation_caps_without_the_heavy_cell_fails(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(CORE.format(miller=""))
    with pytest.raises(extract.BenchError, match="Cmh"):
        extract.compensation_caps(netlist)


def test_compensation_caps_without_core_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other A B\n.ends\n")
    with pytest.raises(extract.BenchError, match="scumble_core"):
        extract.compensation_caps(netlist)


def test_compensation_caps_garbled_size_fails(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt scumble_core INP INN OUT IB HEAVY VDD VSS\nxcm N1 OUT cap_cmim w=big l=57.4u\n.ends\n")
    with pytest.raises(extract.BenchError, match="w and l"):
        extract.compensation_caps(netlist)


@pytest.mark.parametrize("heavy, level", [(False, "0"), (True, "1")])
def test_extraction_decks_drive_the_heavy_pin(heavy, level):
    lines = extract.deck_head("title", "header.spice", "cells.spice", heavy)
    assert f"eheavy heavy_level 0 vdd 0 {level}" in lines
    assert "rheavy heavy_level heavy 1k" in lines
    point = dict.fromkeys(extract.SOURCES, 0.3)
    forced = extract.forced_deck("title", "header.spice", "cells.spice", point, heavy)
    assert "xcore inp inn out ib heavy trim0 trim1 trim2 trim3 trim4 vdd 0 scumble_core" in forced
    # every model node is held, the free plates inside the core
    assert "vf_mh xcore.mh 0 dc 3.000000000e-01 ac 0" in forced
    assert "vf_ph xcore.ph 0 dc 3.000000000e-01 ac 0" in forced


def test_core_record_round_trip():
    record = json.loads((ROOT / "tests" / "cases" / "settling_model_tt.json").read_text())
    for side in ("high", "heavy_high"):
        core = bench.from_json(record[side])
        again = bench.from_json(bench.to_json(core, record[side]["point"]))
        assert (again.G == core.G).all() and again.Cm == core.Cm and again.Cph == core.Cph
        assert again.heavy == core.heavy == (side == "heavy_high")
        assert again.load == core.load


def test_core_record_of_the_four_node_model_fails():
    record = json.loads((ROOT / "tests" / "cases" / "settling_model_tt.json").read_text())["high"]
    old = {key: value for key, value in record.items() if key not in ("Cmh", "Cph", "heavy")}
    with pytest.raises(ValueError, match="Cmh"):
        bench.from_json(old)
    # and one with the nodes of the old model
    short = dict(record, G=[row[:5] for row in record["G"][:5]])
    with pytest.raises(ValueError, match="matrix"):
        bench.from_json(short)


def test_follower_params_set_the_heavy_mode():
    deck = (ROOT / "benches" / "follower.sp").read_text().splitlines()
    lines = bench.with_params(deck, bench.FOLLOWER_PARAMS[True])
    changed = [line for line in lines if line not in deck]
    assert changed == [".param cload=100p heavy=1 trim=0"]
    assert bench.with_params(deck, bench.FOLLOWER_PARAMS[False]) == [
        ".param cload=20p heavy=0 trim=0" if line.startswith(".param") else line for line in deck]


def test_follower_params_missing_name_fails():
    with pytest.raises(extract.BenchError, match="heavy"):
        bench.with_params(["title", ".param cload=20p"], {"cload": "100p", "heavy": "1"})
    with pytest.raises(extract.BenchError, match="2 .param lines"):
        bench.with_params(["title", ".param cload=20p", ".param heavy=0"], {"heavy": "1"})


def test_rooted_makes_relative_includes_absolute():
    lines = bench.rooted(["title", ".include spice/scumble.spice", ".include benches/trim_code.inc",
                          ".include /abs/header.spice", "* .include spice/not_a_line.spice"])
    assert lines == ["title", f".include {bench.ROOT}/spice/scumble.spice", f".include {bench.ROOT}/benches/trim_code.inc",
                     ".include /abs/header.spice", "* .include spice/not_a_line.spice"]


def test_error_pct_is_a_share_of_the_transistors_figure():
    assert bench.error_pct(11e-6, 10e-6) == pytest.approx(10.0)
    assert bench.error_pct(9e-6, 10e-6) == pytest.approx(10.0)
    # the transistors' figure is the reference, so the order matters
    assert bench.error_pct(10e-6, 11e-6) == pytest.approx(100 / 11)
    with pytest.raises(ValueError):
        bench.error_pct(10e-6, 0.0)
    with pytest.raises(ValueError):
        bench.error_pct(10e-6, math.nan)


@pytest.mark.parametrize("rise, fall", [(10e-6, 12e-6), (12e-6, 10e-6)])
def test_settling_figures_take_the_slower_edge(rise, fall):
    figures = bench.settling_figures(rise, fall, 11e-6)
    assert figures["model"] == 12e-6
    assert figures["error_pct"] == pytest.approx(100 / 11)


def test_settling_figures_print_the_row_names(capsys):
    bench.print_settling(bench.settling_figures(28e-6, 27e-6, 29e-6), "heavy")
    printed = extract.printed_values(capsys.readouterr().out, ["model_heavy_settle_us", "transistor_heavy_settle_us",
                                                                "error_heavy_pct"])
    assert printed == {"model_heavy_settle_us": 28.0, "transistor_heavy_settle_us": 29.0,
                       "error_heavy_pct": pytest.approx(100 / 29, abs=0.01)}
    bench.print_settling(bench.settling_figures(10e-6, 10e-6, 10e-6))
    assert "error_pct = 0.00" in capsys.readouterr().out


def test_bench_outside_signoff_fails():
    env = {"PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_bench_with_a_failing_simulation_fails(tmp_path):
    # a netlist without the bias cell stops ngspice at the first deck
    (tmp_path / "header.spice").write_text("* no models\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt scumble_core INP INN OUT IB HEAVY VDD VSS\nr1 INP OUT 1k\n.ends\n")
    env = {"PATH": "/usr/local/bin:/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path),
           "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(netlist)}
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "BenchError" in result.stderr
    assert not (tmp_path / "core.json").exists()
