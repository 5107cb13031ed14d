# Decimator flow script

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "run_flow.py"
spec = importlib.util.spec_from_file_location("run_flow", SCRIPT)
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)

NAMES = ("setup_slack_ns", "hold_slack_ns", "route_violations")

REPORT = """\
[INFO ORD-0030] Using 2 thread(s).
[INFO DRT-0199]   Number of violations = 67.
worst slack max 14.78
setup_slack_ns = 14.7819
hold_slack_ns = -0.0362
other_ns = 5
route_violations = 3
"""


def fake_flow(tmp_path, monkeypatch, reports):
    results = tmp_path / "results" / run_flow.PLATFORM / run_flow.DESIGN / "base"
    logs = tmp_path / "logs" / run_flow.PLATFORM / run_flow.DESIGN / "base"
    for folder in (results, logs):
        folder.mkdir(parents=True)

    # Stand in for ORFS: the flow leaves its files, each report prints its corner's figures
    def make(arguments, log):
        if arguments == ["all"]:
            for path in (results / "6_final.odb", results / "6_final.spef", logs / "6_report.log"):
                path.write_text("")
            return ""
        corner = [item.split("=")[1] for item in arguments if item.startswith("REPORT_CORNER=")][0]
        return reports[corner]

    monkeypatch.setattr(run_flow, "WORK_HOME", tmp_path)
    monkeypatch.setattr(run_flow, "make", make)
    monkeypatch.setattr(run_flow.shutil, "rmtree", lambda *args, **kwargs: None)


def test_figures_known_answer():
    figures = run_flow.read_figures(REPORT, NAMES)
    assert figures == {"setup_slack_ns": 14.7819, "hold_slack_ns": -0.0362, "route_violations": 3}


@pytest.mark.parametrize("line, garbled", [
    ("hold_slack_ns = -0.0362\n", ""),
    ("hold_slack_ns = -0.0362\n", "hold_slack_ns = -0.0362\nhold_slack_ns = 0.5\n"),
    ("hold_slack_ns = -0.0362\n", "hold_slack_ns = -0.03.62\n"),
    ("hold_slack_ns = -0.0362\n", "hold_slack_ns = nan\n"),
    ("hold_slack_ns = -0.0362\n", "hold_slack_ns = 1e+30\n"),
    ("route_violations = 3\n", "route_violations = -1\n"),
    ("route_violations = 3\n", "route_violations = 2.5\n"),
    ("route_violations = 3\n", "route_violations =\n"),
])
def test_figures_missing_or_garbled(line, garbled):
    with pytest.raises(ValueError):
        run_flow.read_figures(REPORT.replace(line, garbled), NAMES)


def test_empty_report():
    with pytest.raises(ValueError):
        run_flow.read_figures("", NAMES)


@pytest.mark.parametrize("slow, fast", [("1.5", "2.5"), ("2.5", "1.5")])
def test_corners_keep_their_names(tmp_path, monkeypatch, capsys, slow, fast):
    reports = {corner: f"setup_slack_ns = {setup}\nhold_slack_ns = -{setup}\nroute_violations = 0\n"
               for corner, setup in (("slow", slow), ("fast", fast))}
    fake_flow(tmp_path, monkeypatch, reports)
    run_flow.main()
    printed = run_flow.read_figures(capsys.readouterr().out, (
        "setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
        "hold_slack_fast_ns", "route_violations"))
    assert printed["setup_slack_slow_ns"] == float(slow)
    assert printed["hold_slack_slow_ns"] == -float(slow)
    assert printed["setup_slack_fast_ns"] == float(fast)
    assert printed["hold_slack_fast_ns"] == -float(fast)
    assert printed["route_violations"] == 0


def test_corner_without_figures_fails(tmp_path, monkeypatch, capsys):
    good = "setup_slack_ns = 1\nhold_slack_ns = 1\nroute_violations = 0\n"
    fake_flow(tmp_path, monkeypatch, {"slow": good, "fast": "Error: report.tcl, 4\n"})
    with pytest.raises(ValueError):
        run_flow.main()
    assert capsys.readouterr().out == ""


def test_missing_database_fails(tmp_path, monkeypatch):
    fake_flow(tmp_path, monkeypatch, {})
    monkeypatch.setattr(run_flow, "make", lambda arguments, log: "")
    with pytest.raises(RuntimeError, match="6_final.odb"):
        run_flow.main()


def test_missing_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run_flow, "WORK_HOME", tmp_path)
    monkeypatch.setattr(run_flow, "FLOW_HOME", tmp_path / "nokit")
    with pytest.raises(RuntimeError, match="exited"):
        run_flow.make(["all"], tmp_path / "flow.log")
