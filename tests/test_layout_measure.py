import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).parent / "cases"))

from rules_gds import metal, merge, write_gds  # noqa: E402


def run(*args):
    return subprocess.run(
        [sys.executable, "-m", "layout.measure", *map(str, args)], cwd=ROOT, capture_output=True, text=True
    )


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


@pytest.mark.parametrize("box, width, height", [((5, -3, 35, 7), 30, 10), ((-3, 5, 7, 35), 10, 30)])
def test_aspect_of_a_rectangle_either_way_up(tmp_path, box, width, height):
    found = figures(run(write_gds(tmp_path / "core.gds", metal("Metal1", box))))
    assert found == {"width_um": pytest.approx(width), "height_um": pytest.approx(height),
                     "aspect": pytest.approx(3.0)}


def test_bounding_box_spans_every_layer(tmp_path):
    shapes = merge(metal("Metal1", (0, 0, 10, 5)), metal("Metal5", (20, 15, 25, 20)))
    found = figures(run(write_gds(tmp_path / "core.gds", shapes)))
    assert found == {"width_um": pytest.approx(25), "height_um": pytest.approx(20), "aspect": pytest.approx(1.25)}


def test_bounding_box_takes_in_subcells(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top, child = layout.create_cell("scumble_core"), layout.create_cell("nmos")
    child.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 4, 2))
    top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(36, 5))))
    path = tmp_path / "core.gds"
    layout.write(str(path))
    found = figures(run(path))
    assert found == {"width_um": pytest.approx(40), "height_um": pytest.approx(7), "aspect": pytest.approx(40 / 7, abs=1e-4)}


def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no GDS" in result.stderr
    assert "aspect" not in result.stdout


@pytest.mark.parametrize("damage", ["text", "truncated", "empty"])
def test_garbled_gds_fails(tmp_path, damage):
    good = write_gds(tmp_path / "good.gds", metal("Metal1", (0, 0, 30, 10))).read_bytes()
    body = {"text": b"aspect = 1.0\n" * 20, "truncated": good[: len(good) // 2], "empty": b""}[damage]
    path = tmp_path / "core.gds"
    path.write_bytes(body)
    result = run(path)
    assert result.returncode == 2
    assert "cannot read" in result.stderr
    assert "aspect" not in result.stdout


def test_cell_without_shapes_fails(tmp_path):
    result = run(write_gds(tmp_path / "core.gds", {}))
    assert result.returncode == 2
    assert "holds no shape" in result.stderr


def test_two_top_cells_need_a_name(tmp_path):
    path = write_gds(tmp_path / "core.gds", metal("Metal1", (0, 0, 30, 10)))
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("scumble_bias").shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    assert run(path).returncode == 2
    assert figures(run(path, "--cell", "scumble_core"))["aspect"] == pytest.approx(3.0)
    assert run(path, "--cell", "scumble_testpath").returncode == 2


def test_netlist_must_define_the_cell(tmp_path):
    path = write_gds(tmp_path / "core.gds", metal("Metal1", (0, 0, 30, 10)))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.SUBCKT scumble_core INP INN OUT IB HEAVY VDD VSS\n.ends\n")
    assert figures(run(path, "--netlist", netlist))["aspect"] == pytest.approx(3.0)
    netlist.write_text(".subckt scumble_core_old INP INN OUT\n.ends\n* .subckt scumble_core\n")
    result = run(path, "--netlist", netlist)
    assert result.returncode == 2
    assert "defines no subcircuit scumble_core" in result.stderr
    assert "aspect" not in result.stdout
    result = run(path, "--netlist", tmp_path / "absent.spice")
    assert result.returncode == 2
    assert "cannot read netlist" in result.stderr
