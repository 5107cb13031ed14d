"""Tests of the README results table."""

import json
import os

import pytest

from danpi import results

VALUES = (
    "row,where,value,unit,netlist\n"
    "power,tt,4.09,uW,schematic\n"
    "settle,slow,8.56,ns,extracted\n"
    "settle,tt,7.21,ns,extracted\n"
    "settle,fast,6.53,ns,extracted\n"
    'offset_sigma,"slow, sigma of 30 samples",2.36,mV,extracted\n'
    'offset_sigma,"tt, sigma of 30 samples",2.42,mV,extracted\n'
)
REPORT = {
    "verdict": "OPEN",
    "checks": {
        "drc": {"status": "pass", "items": [{"name": "danpi_core", "status": "pass", "text": "no violation"}]},
        "lvs": {"status": "fail", "items": [{"name": "danpi_core", "status": "fail", "text": "net IP differs"}]},
        "spec": {
            "items": [
                {"name": "power", "status": "pass", "text": "4.09 (at most 20) at tt"},
                {"name": "settle", "status": "pass", "text": "8.56 (at most 50) at slow"},
                {"name": "sndr", "status": "fail", "text": "no bench measures model.sndr_db"},
                {"name": "corners", "status": "pass", "text": "tt, slow, fast"},
            ],
            "notes": [
                "stretch row convert_pos_20mhz, met on the schematic: -0.049 % (at least -0.5, at most 0.5) at tt",
                "stretch row sndr_stretch, not measured: there is no [[bench]] named model yet",
            ],
        }
    },
}


def make_run(folder, values=VALUES, report=REPORT):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(values)
    (folder / "report.json").write_text(json.dumps(report))
    return folder


def test_values_land_in_their_corner_columns(tmp_path):
    run = results.read_run(make_run(tmp_path / "danpi"))
    text = results.table([run], "test run")
    assert "| danpi | settle | at most 50 | ns | 7.21 | 8.56 | 6.53 | extracted | pass |" in text
    assert "| danpi | power | at most 20 | uW | 4.09 | not run | not run | schematic | pass |" in text
    assert "| danpi | sndr |  |  | not run | not run | not run |  | fail |" in text
    assert "| danpi | offset_sigma |  | mV | 2.42 | 2.36 | not run | extracted | not judged |" in text
    assert "| danpi | sndr_stretch |  |  | not run | not run | not run |  | stretch, not measured |" in text
    assert "| danpi | corners | tt, slow, fast |  |  |  |  |  | pass |" in text
    assert "danpi SIGNOFF OPEN" in text and "test run" in text


def test_drawn_checks_are_listed(tmp_path):
    run = results.read_run(make_run(tmp_path / "danpi_core"))
    text = results.table([run], "test run")
    assert "| danpi_core | drc | danpi_core | pass | no violation |" in text
    assert "| danpi_core | lvs | danpi_core | fail | net IP differs |" in text


def test_configurations_keep_their_own_rows(tmp_path):
    first = results.read_run(make_run(tmp_path / "danpi"))
    other_values = "row,where,value,unit,netlist\nsettle,slow,9.5,ns,extracted\n"
    second = results.read_run(make_run(tmp_path / "danpi_core", values=other_values))
    text = results.table([first, second], "test run")
    assert "| danpi | settle | at most 50 | ns | 7.21 | 8.56 | 6.53 |" in text
    assert "| danpi_core | settle | at most 50 | ns | not run | 9.5 | not run | extracted |" in text
    assert "danpi SIGNOFF OPEN, danpi_core SIGNOFF OPEN" in text


def test_minutes_add_up(tmp_path):
    folder = make_run(tmp_path / "danpi")
    for run, seconds in (("tt", 90), ("slow", 30)):
        bench = folder / "spec" / "power" / run
        bench.mkdir(parents=True)
        (bench / "run.sp").write_text("* deck\n")
        (bench / "run.log").write_text("log\n")
        os.utime(bench / "run.sp", (1000, 1000))
        os.utime(bench / "run.log", (1000 + seconds, 1000 + seconds))
    text = results.table([results.read_run(folder)], "test run", cpu_minutes=12.5)
    assert "| danpi | power | 1.5 | 0.5 |  |" in text
    assert "add up to 2.0 minutes" in text
    assert "used 12.5 CPU minutes" in text


def test_stretch_rows_come_from_notes(tmp_path):
    run = make_run(tmp_path / "danpi")
    _verdict, items, _drawn = results.read_report(run / "report.json")
    assert items["convert_pos_20mhz"]["status"] == "stretch, met"
    assert results.limit_text(items["convert_pos_20mhz"]["text"]) == "at least -0.5, at most 0.5"


def test_minutes_sum_samples_by_corner(tmp_path):
    spec = tmp_path / "spec"
    for run, seconds in (("tt", 120), ("tt_sample_1", 30), ("tt_sample_2", 60), ("slow", 600)):
        folder = spec / "comparator" / run
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text("* deck\n")
        (folder / "run.log").write_text("log\n")
        os.utime(folder / "run.sp", (1000, 1000))
        os.utime(folder / "run.log", (1000 + seconds, 1000 + seconds))
    minutes = results.run_minutes(spec)
    assert minutes[("comparator", "tt")] == pytest.approx(3.5)
    assert minutes[("comparator", "slow")] == pytest.approx(10.0)


def test_command_benches_are_timed_from_their_command_line(tmp_path):
    folder = tmp_path / "spec" / "model" / "fast"
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("python3 -m danpi.model_bench\n")
    (folder / "command.log").write_text("log\n")
    os.utime(folder / "command.log.cmd", (1000, 1000))
    os.utime(folder / "command.log", (1300, 1300))
    assert results.run_minutes(tmp_path / "spec") == {("model", "fast"): pytest.approx(5.0)}


def test_splice_replaces_only_between_markers():
    text = f"head\n{results.BEGIN}\nold\n{results.END}\ntail\n"
    new = results.splice(text, "new")
    assert new == f"head\n{results.BEGIN}\nnew\n{results.END}\ntail\n"


@pytest.mark.parametrize(
    "values",
    ["", "row,where\nsettle,tt\n", "row,where,value,unit,netlist\nsettle,tt,fast,ns,schematic\n"],
)
def test_garbled_values_fail(tmp_path, values):
    (tmp_path / "values.csv").write_text(values)
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "values.csv")


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "values.csv")
    (tmp_path / "report.json").write_text("{}")
    with pytest.raises(results.ResultsError):
        results.read_report(tmp_path / "report.json")
    garbled = dict(REPORT, checks=dict(REPORT["checks"], lvs={"status": "pass"}))
    (tmp_path / "report.json").write_text(json.dumps(garbled))
    with pytest.raises(results.ResultsError):
        results.read_report(tmp_path / "report.json")
    with pytest.raises(results.ResultsError):
        results.splice("no markers", "body")


def test_main_writes_readme(tmp_path):
    run = make_run(tmp_path / "danpi")
    readme = tmp_path / "README.md"
    readme.write_text(f"# x\n{results.BEGIN}\nold\n{results.END}\n")
    assert results.main([str(run), "--run", "run 7", "--readme", str(readme)]) == 0
    assert "| danpi | settle |" in readme.read_text()
    assert results.main([str(tmp_path / "none"), "--run", "x", "--readme", str(readme)]) == 1


def test_datasheet_lists_its_rows_with_their_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(results, "DATASHEET_ROWS", ("settle", "sndr", "power"))
    run = results.read_run(make_run(tmp_path / "danpi"))
    text = results.datasheet_table(run, {"settle": "charge sharing to 0.1 %"}, "a run")
    lines = text.splitlines()
    settle = lines.index("   * - settle")
    assert lines[settle + 1:settle + 9] == [
        "     - charge sharing to 0.1 %", "     - at most 50", "     - 7.21", "     - 8.56",
        "     - 6.53", "     - ns", "     - extracted", "     - pass"]
    sndr = lines.index("   * - sndr")
    assert lines[sndr + 7:sndr + 9] == ["     - model", "     - fail"]


def test_datasheet_fails_on_a_row_the_run_lacks(tmp_path, monkeypatch):
    monkeypatch.setattr(results, "DATASHEET_ROWS", ("settle", "gain"))
    run = results.read_run(make_run(tmp_path / "danpi"))
    with pytest.raises(results.ResultsError):
        results.datasheet_table(run, {}, "a run")


def test_about_texts_come_from_the_configuration(tmp_path):
    (tmp_path / "a.toml").write_text('[[spec]]\nname = "settle"\nfigure = "x.y"\nabout = "sharing"\n')
    assert results.read_abouts([tmp_path / "a.toml"]) == {"settle": "sharing"}
    (tmp_path / "b.toml").write_text("[[spec]\n")
    with pytest.raises(results.ResultsError):
        results.read_abouts([tmp_path / "b.toml"])


def test_points_of_a_row_are_kept_in_order(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "phase_delay,slow temp=-40,3.8745,ns,configured\n"
                    "phase_delay,slow temp=85,4.5142,ns,configured\n"
                    "phase_delay,fast temp=85,2.3347,ns,configured\n"
                    "phase_delay,fast temp=-40,1.8239,ns,configured\n", encoding="utf-8")
    values = results.read_values(path)
    assert results.format_value(values["phase_delay"]["slow"]) == "3.874 at temp=-40; 4.514 at temp=85"
    assert results.format_value(values["phase_delay"]["fast"]) == "2.335 at temp=85; 1.824 at temp=-40"
    assert results.format_value(values["phase_delay"].get("tt")) == "not run"


def test_points_and_plain_values_of_one_corner_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "phase_gap,fast,1.2,ns,configured\n"
                    "phase_gap,fast temp=-40,1.05,ns,configured\n", encoding="utf-8")
    with pytest.raises(results.ResultsError):
        results.read_values(path)


def test_minutes_of_at_points_count_to_their_corner(tmp_path):
    for run, start, end in (("slow_temp_-40", 0, 60), ("slow_temp_85", 100, 220)):
        folder = tmp_path / "spec" / "clkgen" / run
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text("deck", encoding="utf-8")
        (folder / "run.log").write_text("log", encoding="utf-8")
        os.utime(folder / "run.sp", (start, start))
        os.utime(folder / "run.log", (end, end))
    assert results.run_minutes(tmp_path / "spec") == {("clkgen", "slow"): pytest.approx(3.0)}


def test_plain_value_after_points_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "phase_gap,fast temp=-40,1.05,ns,configured\n"
                    "phase_gap,fast,1.2,ns,configured\n", encoding="utf-8")
    with pytest.raises(results.ResultsError):
        results.read_values(path)
