"""Tests of the records of long runs."""

import pytest

from danpi import record


def test_figures_and_verdicts_are_recorded(tmp_path):
    print("one log with a verdict, one run log with two figures")
    (tmp_path / "sim.log").write_text("row convert_pos, met: 0.1 % at fast\nnoise\n")
    (tmp_path / "run.log").write_text("code = 214\nerror_pct = -0.17\ncode = 215\n")
    status = record.main(["write", "cm", "--title", "Common mode", "--command", "make x",
                          "--status", "0",
                          "--log", str(tmp_path / "sim.log"), "--figures",
                          str(tmp_path / "run*.log"), "--out", str(tmp_path / "doc")])
    assert status == 0
    text = (tmp_path / "doc" / "cm.rst").read_text()
    assert "   row convert_pos, met: 0.1 % at fast" in text
    assert "   * - code\n     - 215" in text
    assert "   * - error_pct\n     - -0.17" in text
    assert "exited with status 0." in text


def test_a_failed_run_is_recorded_as_failed(tmp_path):
    (tmp_path / "sim.log").write_text("ngspice stopped\n")
    assert record.main(["write", "run", "--title", "Run", "--command", "make x", "--status", "2",
                        "--log", str(tmp_path / "sim.log"), "--out", str(tmp_path)]) == 0
    text = (tmp_path / "run.rst").read_text()
    assert "exited with status 2, so the run failed" in text
    assert "The run printed no figure." in text


def test_a_missing_log_fails(tmp_path):
    assert record.main(["write", "run", "--title", "Run", "--command", "make x", "--status", "0",
                        "--log", str(tmp_path / "none.log"), "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "run.rst").exists()


def test_an_unknown_record_fails():
    with pytest.raises(SystemExit):
        record.main(["run", "nokit"])
    with pytest.raises(record.RecordError):
        record.run("nokit", "build", "doc")
