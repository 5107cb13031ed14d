"""Tests of the model's block measurements."""

import math

import numpy as np
import pytest

from danpi import blocks


def write_spectrum(path, frequency, density, header="frequency inoise_spectrum"):
    rows = "\n".join(f"{f:.8e} {d:.8e}" for f, d in zip(frequency, density))
    path.write_text(header + "\n" + rows + "\n")


def test_white_noise_through_the_integration_window(tmp_path):
    print("white noise over a 2 ns window")
    frequency = np.logspace(3, 11, 401)
    density = np.full_like(frequency, 20e-9)
    write_spectrum(tmp_path / "noise.txt", frequency, density)
    frequency, density = blocks.read_spectrum(tmp_path / "noise.txt")
    sigma = blocks.integrated_noise(frequency, density, 2e-9, 1e4)
    assert sigma == pytest.approx(20e-9 / math.sqrt(2 * 2e-9), rel=0.02)


def test_a_doubled_window_lowers_the_noise_by_root_two():
    frequency = np.logspace(3, 11, 401)
    density = np.full_like(frequency, 20e-9)
    short = blocks.integrated_noise(frequency, density, 2e-9, 1e4)
    long = blocks.integrated_noise(frequency, density, 4e-9, 1e4)
    assert short / long == pytest.approx(math.sqrt(2), rel=0.03)


def test_a_doubled_density_doubles_the_noise():
    frequency = np.logspace(3, 11, 401)
    one = blocks.integrated_noise(frequency, np.full_like(frequency, 1e-8), 2e-9, 1e4)
    two = blocks.integrated_noise(frequency, np.full_like(frequency, 2e-8), 2e-9, 1e4)
    assert two / one == pytest.approx(2, rel=1e-6)


def test_a_spectrum_short_of_the_band_fails():
    frequency = np.logspace(5, 8, 100)
    with pytest.raises(blocks.BlockError):
        blocks.integrated_noise(frequency, np.full_like(frequency, 1e-8), 2e-9, 1e4)


@pytest.mark.parametrize("text", ["", "time inoise_spectrum\n1 2\n",
                                  "frequency inoise_spectrum\n1 x\n2 3\n",
                                  "frequency inoise_spectrum\n1 1\n2 2\n"])
def test_a_garbled_spectrum_fails(tmp_path, text):
    (tmp_path / "noise.txt").write_text(text)
    with pytest.raises(blocks.BlockError):
        blocks.read_spectrum(tmp_path / "noise.txt")


def test_a_missing_spectrum_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.read_spectrum(tmp_path / "noise.txt")


def test_a_spectrum_running_backwards_fails(tmp_path):
    frequency = np.logspace(3, 11, 50)[::-1]
    write_spectrum(tmp_path / "noise.txt", frequency, np.full_like(frequency, 1e-8))
    with pytest.raises(blocks.BlockError):
        blocks.read_spectrum(tmp_path / "noise.txt")


def test_regeneration_time_per_e_fold():
    print("decisions 2.0 ns at 1 mV, 2.0 + 0.25 ln(33.3) ns at 30 uV")
    slow = 2.0 + 0.25 * math.log(1e-3 / 30e-6)
    assert blocks.regeneration_ns(2.0, slow) == pytest.approx(0.25, rel=1e-9)


def test_swapped_decision_times_fail():
    with pytest.raises(blocks.BlockError):
        blocks.regeneration_ns(2.9, 2.0)


def test_the_lower_a0_is_taken_in_either_order():
    assert blocks.worst_a0(600.0, 810.0) == 600.0
    assert blocks.worst_a0(810.0, 600.0) == 600.0


def test_settling_error_after_twice_the_settling_time():
    assert blocks.settle_error(10.0, 20.0) == pytest.approx(1e-6, rel=1e-9)
    with pytest.raises(blocks.BlockError):
        blocks.settle_error(0.0, 20.0)


def test_figures_are_read_and_missing_ones_fail():
    text = "noise\na0_cycles = 940.5\npair_first_mv = 3.1\n"
    assert blocks.read_figures(text, ("a0_cycles", "pair_first_mv")) == {
        "a0_cycles": 940.5, "pair_first_mv": 3.1}
    with pytest.raises(blocks.BlockError):
        blocks.read_figures("a0_cycles = 940.5\n", ("a0_cycles", "pair_first_mv"))
    with pytest.raises(blocks.BlockError):
        blocks.read_figures("a0_cycles = nine\n", ("a0_cycles",))
    with pytest.raises(blocks.BlockError):
        blocks.read_figures("a0_cycles = nan\n", ("a0_cycles",))


def test_composed_deck_keeps_the_title_and_inlines_includes(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "kit_stdcells", lambda: tmp_path / "cells.spice")
    text = blocks.compose("benches/model_a0.sp", tmp_path / "h.spice", tmp_path / "n.spice",
                          blocks.settings_of(0.1, 0))
    lines = text.splitlines()
    assert lines[0].startswith("danpi integrator for the model")
    assert lines[1] == f".include {tmp_path / 'h.spice'}"
    assert not any(line.startswith(".include benches") or line.startswith(".include spice")
                   for line in lines)
    assert ".subckt danpi_core INP INN IP IN ph1 ph1d ph1db ph2 selhi selhib sello sellob join " \
        "joinb rst" in lines
    assert lines.index("set max_step = 5n") < lines.index("xa clk_src da_src first_src "
                                                              "rst_src inpa inna vdda vdrv channel")


def test_the_decimator_path_is_made_absolute(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "kit_stdcells", lambda: tmp_path / "cells.spice")
    text = blocks.compose("benches/convert_pos.sp", tmp_path / "h.spice", tmp_path / "n.spice")
    assert "$ROOT" not in text
    assert f"{blocks.ROOT}/build/rtl/danpi_decimator.vvp" in text


def test_a_missing_include_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "ROOT", tmp_path)
    (tmp_path / "deck.sp").write_text("title\n.include nowhere.spice\n")
    with pytest.raises(blocks.BlockError):
        blocks.compose("deck.sp", tmp_path / "h.spice", tmp_path / "n.spice")


def test_attempts_change_the_solver_settings_in_turn():
    settings = [blocks.settings_of(-0.1, attempt) for attempt in range(len(blocks.A0_ATTEMPTS))]
    assert len(set(settings)) == len(settings)
    assert all(text.startswith("set common_mode = -0.1\n") for text in settings)
    assert blocks.settings_of(None, 0) == ""


def fake_runs(monkeypatch, failures):
    """Block runs that fail the given number of times for each A0 deck."""
    calls = []
    monkeypatch.setattr(blocks, "signoff_inputs", lambda: ("h", "n"))
    monkeypatch.setattr(blocks, "compose", lambda deck, header, netlist, settings: settings)
    class Run:
        def __init__(self, label):
            self.label = label

        def poll(self):
            return 0

        def close(self):
            pass

    monkeypatch.setattr(blocks, "start", lambda label, text, folder: (Run(label), Run(label), None))

    def finish(name, process, log, run_folder, needed):
        label = process.label
        calls.append(label)
        if name.startswith("a0") and sum(call.startswith(name) for call in calls) <= failures:
            raise blocks.BlockError(f"{label}: time step too small")
        return {figure: 1.0 for figure in needed}

    monkeypatch.setattr(blocks, "finish", finish)
    return calls


def test_a_failed_a0_run_is_tried_again_at_the_next_setting(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, failures=1)
    results = blocks.run_all(tmp_path, jobs=2)
    assert results["a0_hicm"]["attempt"] == 2 and results["a0_locm"]["attempt"] == 2
    assert "a0_hicm_attempt2" in calls and "a0_hicm_attempt3" not in calls


def test_an_a0_run_failing_at_every_setting_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, failures=len(blocks.A0_ATTEMPTS))
    with pytest.raises(blocks.BlockError):
        blocks.run_all(tmp_path, jobs=2)


def test_stop_kills_only_the_runs_still_going():
    class Process:
        def __init__(self, running):
            self.running, self.killed = running, False

        def poll(self):
            return None if self.running else 0

        def kill(self):
            self.killed = True

        def wait(self):
            self.running = False

    class Log:
        closed = False

        def close(self):
            self.closed = True

    going, ended = Process(True), Process(False)
    logs = [Log(), Log()]
    blocks.stop([(going, logs[0], None), (ended, logs[1], None)])
    assert going.killed and not ended.killed
    assert all(log.closed for log in logs)


def test_parameters_are_the_models_plusargs():
    from danpi import model
    results = {
        "comparator": {"offset_mv": -0.09, "decision_up_0": 1.8, "decision_down_0": 1.9,
                       "decision_up_1": 2.3, "decision_down_1": 2.4, "decision_up_2": 2.6,
                       "decision_down_2": 2.5},
        "share": {"a0_share": 1040.0, "reset_residue_mv": 0.032, "ph1_delay_ns": 2.0},
        "a0_hicm": {"a0_cycles": 930.0}, "a0_locm": {"a0_cycles": 940.0},
    }
    parameters = blocks.parameters(results, 8.0, 0.4, 7)
    assert set(parameters) == set(model.PARAMETERS)
    assert parameters["a0_cycles"] == 930.0
    assert parameters["reset_fraction"] == pytest.approx(0.032 / 64)
    assert parameters["settle_error"] == pytest.approx(1e-3 ** (48.0 / 8.0))
    assert parameters["decision_ns"] == 2.4 and parameters["decision_min_ns"] == 1.8
