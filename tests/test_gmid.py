import math
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from gmid import sweep, table

CASES = Path(__file__).parent / "cases"
SLOPE = 1.3
THRESHOLD = 0.35
UT = sweep.thermal_voltage(27.0)
NAMES = ["@n.x1.nsg13_lv_nmos[ids]", "@n.x1.nsg13_lv_nmos[gm]"]


# derived figures

def test_exponential_gives_one_over_n_ut():
    vgs = np.arange(0, 0.3, sweep.VGS_STEP)
    ids = 1e-12 * np.exp(vgs / (SLOPE * UT))
    expected = 1 / (SLOPE * UT)
    assert np.allclose(sweep.gm_over_id(vgs, ids), expected, rtol=0.01)
    assert 28 < expected < 30


def test_square_law_gm_id():
    vgs = np.linspace(0.5, 0.9, 81)
    ids = 2e-4 * (vgs - 0.4) ** 2
    assert np.allclose(sweep.gm_over_id(vgs, ids), 2 / (vgs - 0.4), rtol=0.01)


def test_intrinsic_gain_from_linear_output_curve():
    vds = np.linspace(0.2, 0.4, 21)
    ids = 1e-6 * (1 + vds / 4.0)
    gds = sweep.output_conductance(vds, ids)
    assert np.allclose(gds, 2.5e-7, rtol=1e-6)
    assert np.allclose(2.5e-5 / gds, 100, rtol=1e-6)


def test_transit_frequency():
    assert sweep.transit_hz(2 * math.pi * 1e-6, 1e-15) == pytest.approx(1e9)


def test_flicker_fit_recovers_corner():
    freq = np.array(sweep.NOISE_HZ)
    a, b = 4e-10, 1e-15
    density = np.sqrt(a / freq + b)
    fitted_a, fitted_b = sweep.fit_flicker(freq, density)
    assert fitted_a == pytest.approx(a, rel=1e-6)
    assert fitted_b == pytest.approx(b, rel=1e-3)


def test_flicker_fit_rejects_white_spectrum():
    with pytest.raises(sweep.SweepError):
        sweep.fit_flicker(sweep.NOISE_HZ, np.full(len(sweep.NOISE_HZ), 1e-8))


def test_branch_skips_leakage_floor():
    vgs = np.linspace(0, 0.9, 10)
    gm_id = np.array([5, 18, 27, 26, 22, 17, 12, 9, 7, 6], dtype=float)
    assert sweep.monotonic_branch(gm_id) == (2, 10)
    assert sweep.vgs_at(24.0, vgs, gm_id) == pytest.approx(0.35)
    assert sweep.vgs_at(28.0, vgs, gm_id) is None


# ngspice output

def test_wrdata_reads_columns():
    data = sweep.read_wrdata(CASES / "gmid_wrdata_good.txt", NAMES, rows=3)
    assert data["scale"][1] == pytest.approx(0.005)
    assert data[NAMES[1]][2] == pytest.approx(3.6e-8)


@pytest.mark.parametrize("name", ["gmid_wrdata_short.txt", "gmid_wrdata_garbled.txt", "absent.txt"])
def test_wrdata_bad_file_raises(name):
    with pytest.raises(sweep.SweepError):
        sweep.read_wrdata(CASES / name, NAMES)


def test_wrdata_wrong_header_or_rows_raises():
    with pytest.raises(sweep.SweepError):
        sweep.read_wrdata(CASES / "gmid_wrdata_good.txt", NAMES[::-1])
    with pytest.raises(sweep.SweepError):
        sweep.read_wrdata(CASES / "gmid_wrdata_good.txt", NAMES, rows=181)


def test_ngspice_error_in_log_raises():
    with pytest.raises(sweep.SweepError, match="no such vector"):
        sweep.check_log(CASES / "gmid_ngspice_error.log")


def test_failed_ngspice_run_exits_nonzero(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    init = tmp_path / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    init.parent.mkdir(parents=True)
    init.write_text("* init\n")
    monkeypatch.setattr(sweep.shutil, "which", lambda name: "/bin/false")
    monkeypatch.setattr(sweep.subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, 1))
    assert sweep.main(["--out", str(tmp_path / "run")]) == 1


def test_missing_pdk_exits_nonzero(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert sweep.main(["--out", str(tmp_path)]) == 1


# synthetic tables

def ekv_gm_id(inversion):
    root = np.sqrt(inversion)
    return (1 - np.exp(-root)) / root / (SLOPE * UT)


def specific_current(device, length):
    return (2e-7 if device == "nmos" else 6e-8) / length


def early_voltage(device, length):
    return (3.0 if device == "nmos" else 20.0) * length


def write_tables(folder, drop_row=None):
    vgs = np.arange(sweep.sweep_points()) * sweep.VGS_STEP
    inversion = np.log1p(np.exp((vgs - THRESHOLD) / (2 * SLOPE * UT))) ** 2
    for device in sweep.DEVICES:
        rows = []
        for length in sweep.LENGTHS_UM:
            ids = specific_current(device, length) * inversion
            gm = ids * ekv_gm_id(inversion)
            gds = ids / early_voltage(device, length)
            cgg = 1e-15 * length
            for k in range(len(vgs)):
                rows.append({
                    "length_um": length, "width_um": 1.0, "vgs_V": vgs[k], "vds_V": 0.3,
                    "id_A": ids[k], "id_per_w_A_per_um": ids[k], "gm_S": gm[k], "gds_S": gds[k],
                    "gm_id_per_V": gm[k] / ids[k], "gm_gds": gm[k] / gds[k], "cgg_F": cgg,
                    "ft_Hz": gm[k] / (2 * math.pi * cgg), "vth_V": THRESHOLD, "vdsat_V": 0.1,
                    "gm_numeric_S": gm[k], "gds_numeric_S": gds[k],
                })
        if drop_row is not None:
            del rows[drop_row]
        sweep.write_csv(folder / f"{device}_tt.csv", sweep.TABLE_COLUMNS, rows)

    rows = []
    for device, area_product in (("nmos", 2e-13), ("pmos", 6e-13)):
        for length in sweep.LENGTHS_UM:
            for target in sweep.NOISE_GM_ID:
                noise = math.sqrt(area_product * (1 + 0.02 * (25 - target)) / length)
                rows.append({
                    "device": device, "length_um": length, "width_um": 1.0,
                    "gm_id_target_per_V": target, "gm_id_per_V": target, "vgs_V": 0.3,
                    "id_A": 1e-7, "gm_S": 1e-7 * target, "noise_1k_V_per_rtHz": noise,
                    "flicker_1k_V_per_rtHz": noise, "white_V_per_rtHz": 1e-8,
                    "flicker_area_V2_um2_per_Hz": noise ** 2 * length,
                })
    sweep.write_csv(folder / "flicker_tt.csv", sweep.FLICKER_COLUMNS, rows)


def expected_density(device, length, gm_id):
    inversion = brentq(lambda ic: ekv_gm_id(ic) - gm_id, 1e-6, 1e4)
    return specific_current(device, length) * inversion


@pytest.fixture
def tables(tmp_path):
    write_tables(tmp_path)
    return tmp_path


@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("gm_id", [25.0, 15.0, 8.0])
def test_density_lookup(tables, device, gm_id):
    for length in (1.0, 4.0):
        found = table.density(device, "tt", length, gm_id, folder=tables)
        assert found == pytest.approx(expected_density(device, length, gm_id), rel=0.01)


def test_density_between_lengths_follows_one_over_l(tables):
    length = math.sqrt(2.0 * 4.0)
    found = table.density("nmos", "tt", length, 20.0, folder=tables)
    assert found == pytest.approx(expected_density("nmos", length, 20.0), rel=0.01)


def test_gain_vgs_and_transit(tables):
    gain = table.intrinsic_gain("pmos", "tt", 2.0, 20.0, folder=tables)
    assert gain == pytest.approx(20.0 * early_voltage("pmos", 2.0), rel=0.01)
    assert table.intrinsic_gain("nmos", "tt", 2.0, 20.0, folder=tables) < gain / 5
    inversion = brentq(lambda ic: ekv_gm_id(ic) - 20.0, 1e-6, 1e4)
    expected_vgs = THRESHOLD + 2 * SLOPE * UT * math.log(math.expm1(math.sqrt(inversion)))
    assert table.vgs("nmos", "tt", 1.0, 20.0, folder=tables) == pytest.approx(expected_vgs, abs=1e-3)
    transit = table.transit_hz("nmos", "tt", 1.0, 20.0, folder=tables)
    assert transit == pytest.approx(20.0 * expected_density("nmos", 1.0, 20.0) / (2 * math.pi * 1e-15),
                                    rel=0.01)


def test_flicker_scales_with_area(tables):
    nmos = table.flicker_1k("nmos", "tt", 2.0, 4.0, 25.0, folder=tables)
    pmos = table.flicker_1k("pmos", "tt", 2.0, 4.0, 25.0, folder=tables)
    assert nmos == pytest.approx(math.sqrt(2e-13 / 4.0), rel=1e-4)
    assert pmos == pytest.approx(math.sqrt(6e-13 / 4.0), rel=1e-4)
    assert table.flicker_1k("nmos", "tt", 2.0, 16.0, 25.0, folder=tables) == pytest.approx(nmos / 2, rel=1e-4)
    assert table.flicker_1k("nmos", "tt", 2.0, 4.0, 10.0, folder=tables) > nmos


@pytest.mark.parametrize("call", [
    lambda folder: table.density("nmos", "tt", 1.0, 40.0, folder=folder),
    lambda folder: table.density("nmos", "tt", 1.0, 1.0, folder=folder),
    lambda folder: table.density("nmos", "tt", 0.1, 20.0, folder=folder),
    lambda folder: table.density("nmos", "tt", 12.0, 20.0, folder=folder),
    lambda folder: table.density("nmos", "slow", 1.0, 20.0, folder=folder),
    lambda folder: table.density("nmos", "typical", 1.0, 20.0, folder=folder),
    lambda folder: table.density("nfet", "tt", 1.0, 20.0, folder=folder),
    lambda folder: table.flicker_1k("pmos", "tt", 1.0, 4.0, 27.0, folder=folder),
    lambda folder: table.flicker_1k("pmos", "tt", 1.0, 4.0, 5.0, folder=folder),
    lambda folder: table.flicker_1k("pmos", "tt", 1.0, 0.1, 20.0, folder=folder),
    lambda folder: table.flicker_1k("pmos", "tt", 20.0, 40.0, 20.0, folder=folder),
])
def test_out_of_range_raises(tables, call):
    with pytest.raises(table.TableError):
        call(tables)


def test_missing_table_raises(tmp_path):
    with pytest.raises(table.TableError, match="missing"):
        table.density("nmos", "tt", 1.0, 20.0, folder=tmp_path)


def test_dropped_row_raises(tmp_path):
    write_tables(tmp_path, drop_row=400)
    with pytest.raises(table.TableError, match="grid"):
        table.density("nmos", "tt", 1.0, 20.0, folder=tmp_path)


def test_garbled_line_raises(tables):
    path = tables / "nmos_tt.csv"
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace(",", ";", 2)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(table.TableError):
        table.density("nmos", "tt", 1.0, 20.0, folder=tables)


def test_garbled_number_raises(tables):
    path = tables / "pmos_tt.csv"
    lines = path.read_text().splitlines()
    fields = lines[10].split(",")
    fields[4] = "1.2e-0x7"
    lines[10] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(table.TableError, match="not a number"):
        table.vgs("pmos", "tt", 1.0, 20.0, folder=tables)


def test_flicker_gap_raises(tables):
    path = tables / "flicker_tt.csv"
    lines = path.read_text().splitlines()
    gap = next(i for i, line in enumerate(lines) if line.startswith("pmos,1,1,20,"))
    del lines[gap]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(table.TableError, match="bias points"):
        table.flicker_1k("pmos", "tt", 1.0, 4.0, 15.0, folder=tables)


def test_branch_starts_after_flat_top():
    gm_id = np.array([20, 27.6, 27.6, 27.5, 20, 10], dtype=float)
    assert sweep.monotonic_branch(gm_id) == (2, 6)
