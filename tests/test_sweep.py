"""Tests of the conversion sweep."""

import sys
from pathlib import Path

import pytest

from danpi import sweep

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "sweep"
POINT = sweep.Point("tt", 0.0005 / 1.2, 256, "convert_sweep", "convert_sweep_tight", 1.2)


def write_table(folder, inputs):
    table = folder / "sweep.toml"
    table.write_text(f'config = "{ROOT / "benches" / "records.toml"}"\nshift_v = 10e-6\n\n'
                     '[[set]]\nbench = "convert_sweep"\ntight = "convert_sweep_tight"\ncycles = 256\n'
                     f'corners = ["tt", "fast"]\ninputs = {inputs}\n')
    return table


def test_known_code():
    print("a 256-cycle run at +0.5 mV and tt that read 128")
    outcome = sweep.judge_log((CASES / "code.log").read_text(), POINT)
    assert outcome["status"] == "code"
    assert outcome["code"] == 128
    assert outcome["ideal"] == pytest.approx(127.5 * (1 + 0.0005 / 1.2))


def test_stopped_run():
    print("a run that stopped at the rising clock edge of cycle 2")
    point = sweep.Point("tt", -0.1 / 1.2, 256, "convert_sweep", "convert_sweep_tight", 1.2)
    outcome = sweep.judge_log((CASES / "stopped.log").read_text(), point)
    assert outcome["status"] == "stopped"
    assert outcome["stop_time"] == pytest.approx(6.5e-7)
    assert outcome["message"].endswith("cause unrecorded")


@pytest.mark.parametrize("case", ["garbled.log", "cut.log"])
def test_unreadable_log_fails(case):
    print(f"{case} must not give a code")
    with pytest.raises(sweep.SweepError):
        sweep.judge_log((CASES / case).read_text(), POINT)


def test_log_of_another_input_fails():
    other = sweep.Point("tt", 0.001, 256, "convert_sweep", "convert_sweep_tight", 1.2)
    with pytest.raises(sweep.SweepError):
        sweep.judge_log((CASES / "code.log").read_text(), other)


def test_table_points_and_selection(tmp_path):
    config, shift, points = sweep.read_table(write_table(tmp_path, "[-0.995, 0.0, 0.5]"))
    assert shift == 1e-5
    assert [p.name for p in points][:3] == ["tt_256_-0.9950", "tt_256_+0.0000", "tt_256_+0.5000"]
    assert points[3].vin == pytest.approx(-0.995 * 1.32)
    assert [p.name for p in sweep.select(points, "fast_*_+0.5*")] == ["fast_256_+0.5000"]
    with pytest.raises(sweep.SweepError):
        sweep.select(points, "nowhere")
    with pytest.raises(sweep.SweepError):
        sweep.read_table(write_table(tmp_path, "[1.0]"))


def test_stopped_point_is_run_again_and_fails_the_sweep(tmp_path):
    print("two inputs at two corners, the one at zero stops and is run twice more")
    table = write_table(tmp_path, "[-0.5, 0.0]")
    out = tmp_path / "sweep.rst"
    status = sweep.main(["--table", str(table), "--jobs", "2", "--folder", str(tmp_path / "runs"),
                         "--out", str(out), "--signoff", f"{sys.executable} {CASES / 'fake_signoff.py'}"])
    assert status == 1
    text = out.read_text()
    print(text)
    assert "2 of 4 conversions ran through." in text
    assert text.count("stopped at 0.6500 us") == 2
    assert text.count("     - ten times tighter tolerance") == 2
    assert text.count("     - input moved") == 2
    assert "     - +0.000010000" in text
    assert (tmp_path / "runs" / "fast_256_+0.0000_shifted").is_dir()


def test_clean_sweep_passes(tmp_path):
    table = write_table(tmp_path, "[0.25]")
    out = tmp_path / "sweep.rst"
    status = sweep.main(["--table", str(table), "--jobs", "1", "--folder", str(tmp_path / "runs"),
                         "--out", str(out), "--trial",
                         "--signoff", f"{sys.executable} {CASES / 'fake_signoff.py'}"])
    assert status == 0
    text = out.read_text()
    assert text.startswith("Conversion sweep (trial)")
    assert "2 of 2 conversions ran through." in text
