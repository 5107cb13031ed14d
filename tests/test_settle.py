"""Tests of the share settling measurement."""

import math

import numpy as np
import pytest

from danpi import settle

STEP = 1.6e-3
TAU = 1e-9
RISE = 100e-9
SHARE = 500e-9


def waveform(tau=TAU, step=STEP, loss=0.0, slow_tau=100e-9, rise=RISE, share=SHARE, start=0.2e-3):
    """A share that starts at rise, with an optional slow tail losing part of the step."""
    time = np.concatenate([
        np.linspace(0, rise, 200, endpoint=False),
        rise + np.geomspace(1e-13, share, 4000),
        rise + share + np.linspace(0.05e-9, 50e-9, 200),
    ])
    ph2 = np.where((time >= rise) & (time <= rise + share), 1.2, 0.0)
    ph2[np.searchsorted(time, rise)] = 0.0
    since = np.clip(time - rise, 0, share)
    state = start + step * (1 - np.exp(-since / tau))
    state -= loss * step * (1 - np.exp(-since / slow_tau))
    return time, state, ph2


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.15e}" for value in row) + "\n")


def test_exponential_settles_in_ln1000_time_constants():
    time, state, ph2 = waveform()
    value, step = settle.settle_time(time, state, ph2)
    assert step == pytest.approx(STEP, rel=1e-3)
    assert value == pytest.approx(math.log(1000) * TAU, rel=0.01)
    assert value / TAU == pytest.approx(6.9, abs=0.05)


def test_negative_step_settles_the_same():
    time, state, ph2 = waveform(step=-STEP)
    value, step = settle.settle_time(time, state, ph2)
    assert step < 0
    assert value == pytest.approx(math.log(1000) * TAU, rel=0.01)


def test_twice_the_time_constant_doubles_the_result():
    time, state, ph2 = waveform(tau=2 * TAU)
    value, _ = settle.settle_time(time, state, ph2)
    assert value == pytest.approx(2 * math.log(1000) * TAU, rel=0.01)


def test_planted_charge_loss_is_caught():
    time, state, ph2 = waveform(loss=0.02)
    value, _ = settle.settle_time(time, state, ph2)
    assert value > 50e-9


def test_longest_pulse_is_the_share(tmp_path):
    # a normal share before the long one must not be taken as the reference
    time, state, ph2 = waveform()
    early = (time > 20e-9) & (time < 60e-9)
    ph2 = ph2.copy()
    ph2[early] = 1.2
    start, end, _, _ = settle.longest_pulse(time, ph2)
    assert start == pytest.approx(RISE, abs=1e-9)
    assert end == pytest.approx(RISE + SHARE, abs=1e-9)


def test_worst_share_is_picked_in_either_order(tmp_path, capsys):
    time, fast, ph2 = waveform(tau=TAU)
    _, slow, _ = waveform(tau=3 * TAU)
    expected = 3 * math.log(1000) * TAU
    for first, second in ((fast, slow), (slow, fast)):
        columns = {"time": time, "a_d": first, "a_ph2": ph2, "b_d": second, "b_ph2": ph2}
        assert settle.worst_settle(columns) == pytest.approx(expected, rel=0.01)


def test_main_prints_the_figure(tmp_path, capsys, monkeypatch):
    time, state, ph2 = waveform()
    write(tmp_path / "settle.txt", {"time": time, "up_d": state, "up_ph2": ph2})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main([]) == 0
    line = capsys.readouterr().out.strip()
    name, value = line.split(" = ")
    assert name == "settle_ns"
    assert float(value) == pytest.approx(6.908, rel=0.01)


def test_missing_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main([]) != 0


def test_missing_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert settle.main([]) != 0


@pytest.mark.parametrize("text", [
    "",
    "time up_d up_ph2\n",
    "time up_d up_ph2\n" + "0 1e-3 0\n" * 5,
    "time up_d up_ph2\n" + "".join(f"{k}e-9 nan 0\n" for k in range(20)),
    "time up_d up_ph2\n" + "".join(f"{k}e-9 1e-3\n" for k in range(20)),
    "time up_d up_ph2\n" + "".join(f"{k}e-9 1e-3 x\n" for k in range(20)),
    "voltage up_d up_ph2\n" + "".join(f"{k}e-9 1e-3 0\n" for k in range(20)),
])
def test_garbled_waveform_fails(tmp_path, text):
    path = tmp_path / "settle.txt"
    path.write_text(text)
    assert settle.main([str(path)]) != 0


def test_waveform_without_share_fails(tmp_path):
    time, state, _ = waveform()
    write(tmp_path / "flat.txt", {"time": time, "up_d": state, "up_ph2": np.zeros_like(time)})
    assert settle.main([str(tmp_path / "flat.txt")]) != 0
    write(tmp_path / "still.txt", {"time": time, "up_d": np.full_like(time, 1e-3),
                                   "up_ph2": waveform()[2]})
    assert settle.main([str(tmp_path / "still.txt")]) != 0


def test_time_running_backwards_fails(tmp_path):
    time, state, ph2 = waveform()
    write(tmp_path / "back.txt", {"time": time[::-1], "up_d": state, "up_ph2": ph2})
    assert settle.main([str(tmp_path / "back.txt")]) != 0
