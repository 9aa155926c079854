import json
from pathlib import Path

import pytest

from records import datasheet
from records.runs import RecordError

CASES = Path(__file__).resolve().parent / "cases"


def test_table_rows_are_read_by_column():
    rows = datasheet.read_table(CASES / "datasheet_table.md")
    assert len(rows) == 4
    gain = rows[0]
    assert gain["Row"] == "DC open-loop gain, 20 pF, extracted core"
    assert gain["Limit"] == "at least 85"
    assert gain["Worst"] == "91.429"
    assert gain["Unit"] == "dB"
    assert gain["Where"] == "fast vcm=0.15"


def test_ragged_table_fails():
    with pytest.raises(RecordError, match="cells"):
        datasheet.read_table(CASES / "datasheet_table_ragged.md")


def test_table_without_status_fails():
    with pytest.raises(RecordError, match="Status"):
        datasheet.read_table(CASES / "datasheet_table_nostatus.md")


def test_missing_table_fails(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        datasheet.read_table(tmp_path / "table.md")


def test_value_of_picks_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npower,tt,6.26,uW,schematic\nugb,slow,72.4,kHz,schematic\n"
                    "ugb,fast,261,kHz,schematic\n")
    values = datasheet.read_values(path)
    assert datasheet.value_of(values, "ugb", "fast") == 261
    assert datasheet.value_of(values, "ugb", "slow") == pytest.approx(72.4)
    with pytest.raises(RecordError, match="no power at fast"):
        datasheet.value_of(values, "power", "fast")


def test_full_scale_power_gives_each_sign(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npower,tt,6.48,uW,schematic\n"
                    "power_trim_full,tt trim=15,6.41,uW,schematic\npower_trim_full,tt trim=-15,6.39,uW,schematic\n")
    text = datasheet.full_scale_power(datasheet.read_values(path))
    assert text == "6.41 uW (tt trim=15) and 6.39 uW (tt trim=-15)"


def test_full_scale_power_missing_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npower,tt,6.48,uW,schematic\n")
    with pytest.raises(RecordError, match="no power_trim_full"):
        datasheet.full_scale_power(datasheet.read_values(path))


def test_values_without_header_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("power;tt;6.26\n")
    with pytest.raises(RecordError, match="no values"):
        datasheet.read_values(path)


def loop_run(folder, **printed):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in printed.items()))


STABLE = {"pm_deg": 101.5, "gain_margin_db": 13.4, "return_min": 0.67, "ringing_pct": 5.7}


def test_loop_conditions_of_both_modes():
    assert datasheet.loop_conditions("tt_cload_30p_heavy_1_vcm_0.15") == ("tt", "heavy", "30p", "0.15")
    assert datasheet.loop_conditions("fast_cload_10p_vcm_0.35") == ("fast", "normal", "10p", "0.35")
    with pytest.raises(RecordError, match="load and a vcm"):
        datasheet.loop_conditions("tt_vcm_0.15")


def test_stability_rows_sorted_by_mode_load_and_corner(tmp_path):
    loop_run(tmp_path / "spec/loopgain/fast_cload_100p_heavy_1_vcm_0.15", **STABLE)
    loop_run(tmp_path / "spec/loopgain/tt_cload_30p_vcm_0.15", **dict(STABLE, pm_deg=104.6))
    loop_run(tmp_path / "spec/loopgain/tt_cload_30p_vcm_0.15_sample_3", pm_deg=1.0)
    rows = datasheet.stability_rows(tmp_path)
    assert [row[:4] for row in rows] == [["normal", "30 pF", "0.15 V", "tt"], ["heavy", "100 pF", "0.15 V", "fast"]]
    assert rows[0][4:] == ["104.6", "13.4", "0.67", "5.70"]


def test_stability_row_without_gain_margin_fails(tmp_path):
    printed = {name: value for name, value in STABLE.items() if name != "gain_margin_db"}
    loop_run(tmp_path / "spec/loopgain/slow_cload_30p_vcm_0.35", **printed)
    with pytest.raises(RecordError, match="gain_margin_db"):
        datasheet.stability_rows(tmp_path)


def test_stability_without_runs_fails(tmp_path):
    with pytest.raises(RecordError, match="no run"):
        datasheet.stability_rows(tmp_path)


def trim_sample(raw, code_move, hot_share, cold_share):
    trimmed = raw + code_move
    return {"offset_raw_mv": raw, "offset_trimmed_signed_mv": trimmed,
            "offset_trimmed_hot_signed_mv": trimmed + hot_share * code_move,
            "offset_trimmed_cold_signed_mv": trimmed + cold_share * code_move}


def test_drift_fits_the_trimmed_amount():
    printed = [trim_sample(-1.9, 1.94, 0.18, -0.09), trim_sample(1.2, -1.21, 0.18, -0.09),
               trim_sample(0.05, 0.0, 0.18, -0.09)]
    shares = datasheet.drift(printed)
    assert shares[70] == pytest.approx(0.18)
    assert shares[0] == pytest.approx(-0.09)


def test_drift_keeps_the_sign_of_a_shrinking_trim():
    shares = datasheet.drift([trim_sample(-1.0, 1.0, -0.1, 0.2), trim_sample(2.0, -2.0, -0.1, 0.2)])
    assert shares[70] == pytest.approx(-0.1) and shares[0] == pytest.approx(0.2)


def test_drift_without_a_trimmed_sample_fails():
    with pytest.raises(RecordError, match="moved its code"):
        datasheet.drift([trim_sample(0.01, 0.0, 0.2, 0.1)])


def test_drift_missing_figure_fails():
    sample = trim_sample(-1.0, 1.0, 0.1, 0.1)
    del sample["offset_raw_mv"]
    with pytest.raises(RecordError, match="offset_raw_mv"):
        datasheet.drift([sample])


def test_trim_codes_are_sign_and_magnitude():
    rows = {row[0]: row[1:] for row in datasheet.trim_code_rows(0.25)}
    assert rows["+1"] == ["00001", "+0.25"]
    assert rows["-8"] == ["11000", "-2.00"]
    assert rows["+15"] == ["01111", "+3.75"]
    assert rows["0"][0] in ("00000", "10000")


def follower_run(run, name, text):
    folder = run / "spec/follower" / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("")
    (folder / "post.log").write_text(text)


def test_settling_rows_by_mode_and_corner(tmp_path):
    follower_run(tmp_path, "slow_cload_100p_heavy_1", "settle_us = 49.2\nsettle_01_us = 73.7\nsettle_002_us = 87.3\n")
    follower_run(tmp_path, "tt", "settle_us = 10.6\nsettle_01_us = 19.5\nsettle_002_us = 30.2\n")
    follower_run(tmp_path, "fast", "settle_us = 5.9\nsettle_01_us = 11.5\n")
    follower_run(tmp_path, "tt_sample_3", "settle_us = 1.0\n")
    rows = datasheet.settling_rows(tmp_path)
    assert [row[:2] for row in rows] == [["normal", "20 pF"], ["normal", "20 pF"], ["heavy", "100 pF"]]
    assert rows[0][2:] == [datasheet.CORNER_TEXT["tt"], "10.6", "19.5", "30.2"]
    assert rows[1][-1] == "not settled in the hold"
    assert rows[2][2] == datasheet.CORNER_TEXT["slow"] and rows[2][3] == "49.2"


def test_settling_rows_without_the_one_percent_figure_fail(tmp_path):
    follower_run(tmp_path, "tt", "settle_01_us = 19.5\n")
    with pytest.raises(RecordError, match="settle_us"):
        datasheet.settling_rows(tmp_path)


def test_settling_rows_unknown_folder_fails(tmp_path):
    follower_run(tmp_path, "tt_vcm", "settle_us = 10.6\n")
    with pytest.raises(RecordError, match="names no corner"):
        datasheet.settling_rows(tmp_path)


def drawn_report(folder, config, cell, lvs=True):
    items = {"drc": [{"name": cell, "status": "pass", "text": "no violation"}],
             "lvs": [{"name": cell, "status": "pass", "text": "12 devices and 6 ports match"}] if lvs else []}
    report = {"name": config, "verdict": "PASS", "figures": {f"{cell}.area_um2": 1234.5, f"{cell}.wiring_fF": 56.7},
              "checks": {check: {"items": found} for check, found in items.items()}}
    (folder / config).mkdir(parents=True)
    (folder / config / "report.json").write_text(json.dumps(report))


def macro_run(folder, printed, seconds="121.7"):
    for corner in datasheet.CORNERS:
        run = folder / "spec/follower_macro" / corner
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"Total analysis time (seconds) = {seconds}\n")
        (run / "post.log").write_text(printed[corner])


def selftest_run(folder, pass_cycles=(35, 35, 35)):
    for corner, cycles in zip(datasheet.CORNERS, pass_cycles):
        run = folder / "spec/selftest_macro" / f"{corner}_edge_0.1n_max_order_1.0"
        run.mkdir(parents=True)
        (run / "run.log").write_text("Total analysis time (seconds) = 1480.2\n")
        (run / "post.log").write_text(f"done_cycles = 35\npass_cycles = {cycles}\n")


def test_selftest_rows_read_each_corner(tmp_path):
    selftest_run(tmp_path, (35, 36, 37))
    assert [row[1:] for row in datasheet.selftest_rows(tmp_path)] == [["35", "35", "1480"], ["35", "36", "1480"],
                                                                       ["35", "37", "1480"]]


def test_selftest_rows_without_a_corner_or_a_pass_fail(tmp_path):
    with pytest.raises(RecordError, match="0 runs at tt"):
        datasheet.selftest_rows(tmp_path)
    selftest_run(tmp_path)
    (tmp_path / "spec/selftest_macro/slow_edge_0.1n_max_order_1.0/post.log").write_text("done_cycles = 35\n")
    with pytest.raises(RecordError, match="DONE and PASS"):
        datasheet.selftest_rows(tmp_path)


MACRO_PRINTED = {
    "tt": "settle_us = 10.61\nclock_disturbance_uv = 227.2\nclock_recovery_ns = 1.32\n",
    "slow": "settle_us = 17.62\nclock_disturbance_uv = -148.7\nclock_recovery_ns = 1.84\n",
    "fast": "settle_us = 5.96\nclock_disturbance_uv = 346.8\nclock_recovery_ns = 1.11\n",
}


def test_macro_rows_read_each_corner(tmp_path):
    macro_run(tmp_path, MACRO_PRINTED)
    rows = datasheet.macro_rows(tmp_path)
    assert [row[1:] for row in rows] == [["10.6", "+227", "1.3", "122"], ["17.6", "-149", "1.8", "122"],
                                         ["6.0", "+347", "1.1", "122"]]


def test_macro_rows_without_a_figure_or_a_time_fail(tmp_path):
    printed = dict(MACRO_PRINTED, slow="settle_us = 17.62\nclock_disturbance_uv = -148.7\n")
    macro_run(tmp_path / "a", printed)
    with pytest.raises(RecordError, match="clock_recovery_ns"):
        datasheet.macro_rows(tmp_path / "a")
    macro_run(tmp_path / "b", MACRO_PRINTED, seconds="soon")
    with pytest.raises(RecordError, match="analysis times"):
        datasheet.macro_rows(tmp_path / "b")


@pytest.mark.parametrize("slow_uv, expected", [(-148.7, "347 uV"), (-412.0, "412 uV")])
def test_integration_names_the_worst_disturbance(tmp_path, slow_uv, expected):
    printed = dict(MACRO_PRINTED, slow=f"settle_us = 17.62\nclock_disturbance_uv = {slow_uv}\nclock_recovery_ns = 1.84\n")
    macro_run(tmp_path, printed)
    selftest_run(tmp_path)
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "PASS"}))
    (tmp_path / "spec/macro_size/tt").mkdir(parents=True)
    (tmp_path / "spec/macro_size/tt/command.log").write_text("width_um = 365.400\nheight_um = 208.535\n")
    text = "\n".join(datasheet.integration(tmp_path))
    assert "365.4 um x 208.5 um (76,199 um2)" in text
    assert f"at most {expected}" in text and "after 1.8 ns at most" in text


def test_integration_without_the_size_fails(tmp_path):
    macro_run(tmp_path, MACRO_PRINTED)
    (tmp_path / "spec/macro_size/tt").mkdir(parents=True)
    (tmp_path / "spec/macro_size/tt/command.log").write_text("width_um = 365.400\n")
    with pytest.raises(RecordError, match="height_um"):
        datasheet.integration(tmp_path)


def test_drawn_rows_read_each_block(tmp_path):
    for config, cell, _ in datasheet.DRAWN:
        drawn_report(tmp_path, config, cell)
    rows = datasheet.drawn_rows(tmp_path)
    assert [row[0] for row in rows] == ["scumble_core", "scumble_bias", "scumble_testpath", "scumble_macro"]
    assert rows[1][1:5] == ["1,234", "pass: no violation", "pass: 12 devices and 6 ports match", "57"]
    assert rows[2][5] == "``signoff run signoff/testpath.toml`` (PASS)"


def test_drawn_rows_without_lvs_item_fail(tmp_path):
    for config, cell, _ in datasheet.DRAWN:
        drawn_report(tmp_path, config, cell, lvs=config != "bias")
    with pytest.raises(RecordError, match="no lvs item for scumble_bias"):
        datasheet.drawn_rows(tmp_path)


def test_drawn_rows_without_report_fail(tmp_path):
    drawn_report(tmp_path, "core", "scumble_core")
    with pytest.raises(RecordError, match="cannot read"):
        datasheet.drawn_rows(tmp_path)


def test_schematic_sentence_names_each_row():
    table = [{"Row": "gain", "Status": "met"}, {"Row": "power", "Status": "met on the schematic"}]
    assert datasheet.schematic_sentence(table) == "in this run 1 row is: power."
    assert datasheet.schematic_sentence(table[:1]) == "in this run no row is."
