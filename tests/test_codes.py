"""Tests of the conversion error measurement."""

import numpy as np
import pytest

from danpi import codes


def log(code, vin=-0.45, vdd=1.2, cycles=256, valid=1):
    return (
        "Circuit: convert\n"
        f"cycles = {cycles}\n"
        f"vdd_v = {vdd}\n"
        f"vin_v = {vin}\n"
        f"code = {code}\n"
        f"valid_count = {valid}\n"
    )


def test_ideal_codes_match_plan_figures():
    # the danpi architecture review quotes 79.69 and 223.1 for 256 cycles at 1.2 V
    assert codes.ideal_code(-0.45, 1.2, 256) == pytest.approx(79.6875)
    assert codes.ideal_code(0.9, 1.2, 256) == pytest.approx(223.125)


def test_error_known_answer_and_sign():
    assert codes.judge(log(80)) == pytest.approx(100 * 0.3125 / 255)
    assert codes.judge(log(79)) == pytest.approx(-100 * 0.6875 / 255)
    assert codes.judge(log(223, vin=0.9)) == pytest.approx(-100 * 0.125 / 255)


def test_swapped_input_sign_is_caught():
    # a code read for +0.45 V instead of -0.45 V is far outside 0.5 %
    assert abs(codes.judge(log(175))) > 30


def test_supply_scales_ideal():
    # ratiometric: the same code at 1.08 V means a different error
    at_tt = codes.judge(log(223, vin=0.9, vdd=1.2))
    at_low = codes.judge(log(223, vin=0.9, vdd=1.08))
    assert at_low != pytest.approx(at_tt)
    assert codes.ideal_code(0.9, 1.08, 256) == pytest.approx(255 * (1 + 0.9 / 1.08) / 2)


def test_last_printed_figure_counts():
    text = log(10) + "code = 80\n"
    assert codes.judge(text) == pytest.approx(100 * 0.3125 / 255)


@pytest.mark.parametrize(
    "text",
    [
        "",
        log(80).replace("code = 80\n", ""),
        log(80).replace("code = 80", "code = nan"),
        log(80).replace("code = 80", "code = eighty"),
        log(80.5),
        log(300),
        log(80, valid=0),
        log(80, vdd=0),
    ],
)
def test_garbled_logs_fail(text):
    with pytest.raises(codes.CodeError):
        codes.judge(text)


def select_waveform(path, changes, period=100e-9, vdd=1.2):
    """ph2d high from 0.5 to 0.97 of each period, selects stepping at the given times."""
    time = np.arange(0, 6 * period, 0.05e-9)
    phase = (time % period) / period
    ph2d = np.where((phase > 0.5) & (phase < 0.97), vdd, 0.0)
    columns = {"time": time, "ph2d": ph2d}
    for name in codes.SELECTS:
        steps = changes.get(name, [])
        columns[name] = vdd * (np.searchsorted(np.array(steps), time) % 2)
    names = ["time", "ph2d"] + list(codes.SELECTS)
    rows = "\n".join(" ".join(f"{columns[n][i]:.12e}" for n in names) for i in range(time.size))
    path.write_text(" ".join(names) + "\n" + rows + "\n")


def test_select_margin_known_answer(tmp_path):
    print("dl steps 1.5 ns after the second fall of ph2d")
    select_waveform(tmp_path / "select.txt", {"dl": [97e-9 + 100e-9 + 1.5e-9]})
    assert codes.read_select_margin(tmp_path) == pytest.approx(1.5, abs=0.06)


def test_select_change_inside_phase_2_is_negative(tmp_path):
    select_waveform(tmp_path / "select.txt", {"firstl": [290e-9]})
    assert codes.read_select_margin(tmp_path) == pytest.approx(-7.0, abs=0.06)


def test_select_margin_takes_the_shortest_in_either_order(tmp_path):
    early, late = 197e-9 + 0.8e-9, 297e-9 + 2.0e-9
    for changes in ({"dl": [early], "rstl": [late]}, {"dl": [late], "rstl": [early]}):
        select_waveform(tmp_path / "select.txt", changes)
        assert codes.read_select_margin(tmp_path) == pytest.approx(0.8, abs=0.06)


def test_missing_or_still_selects_fail(tmp_path):
    with pytest.raises(codes.CodeError):
        codes.read_select_margin(tmp_path)
    select_waveform(tmp_path / "select.txt", {})
    with pytest.raises(codes.CodeError):
        codes.read_select_margin(tmp_path)
    (tmp_path / "select.txt").write_text("time ph2d dl firstl rstl\n1 2 x 4 5\n")
    with pytest.raises(codes.CodeError):
        codes.read_select_margin(tmp_path)


def test_main_reads_signoff_dir(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log(224, vin=0.9))
    select_waveform(tmp_path / "select.txt", {"dl": [197e-9 + 1.25e-9]})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert codes.main([]) == 0
    assert capsys.readouterr().out.split("\n")[:2] == ["error_pct = 0.3431",
                                                      "select_margin_ns = 1.2500"]


def test_main_fails_without_the_select_waveform(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text(log(224, vin=0.9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert codes.main([]) == 1


def test_main_fails_on_missing_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert codes.main([]) == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert codes.main([]) == 2
