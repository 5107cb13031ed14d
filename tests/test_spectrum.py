"""Tests of the SNDR measurement."""

import math

import numpy as np
import pytest

from danpi import spectrum

CYCLES = 1024
VDDA = 1.2
SAMPLES = 4096
RATE_HZ = 1e7 / CYCLES
STEP_V = 2 * VDDA / (CYCLES - 1)


def sine_codes(amplitude_v, noise_v=0.0, seed=3, signal_bin=None, phase=0.3, offset_v=0.0):
    if signal_bin is None:
        _, signal_bin = spectrum.coherent_frequency(1000.0, SAMPLES, RATE_HZ)
    index = np.arange(SAMPLES)
    volts = offset_v + amplitude_v * np.sin(2 * np.pi * signal_bin * index / SAMPLES + phase)
    volts = volts + np.random.default_rng(seed).normal(0.0, noise_v, SAMPLES)
    codes = np.round((CYCLES - 1) * (1 + volts / VDDA) / 2)
    return np.clip(codes, 0, CYCLES - 1).astype(int).tolist(), signal_bin


def expected_sndr_db(amplitude_v, noise_v):
    return 10 * math.log10((amplitude_v**2 / 2) / (noise_v**2 + STEP_V**2 / 12))


def test_scaling_known_points_and_sign():
    volts = spectrum.to_volts([0, 511.5, 1023], 1024, 1.2)
    assert volts == pytest.approx([-1.2, 0.0, 1.2])
    assert spectrum.to_volts([79.6875, 223.125], 256, 1.2) == pytest.approx([-0.45, 0.9])


def test_coherent_frequency_is_odd_coprime_and_near():
    frequency, signal_bin = spectrum.coherent_frequency(1000.0, 1024, RATE_HZ)
    assert signal_bin == 105
    assert frequency == pytest.approx(105 * RATE_HZ / 1024)
    _, signal_bin = spectrum.coherent_frequency(1000.0, 1000, RATE_HZ)
    assert signal_bin % 2 == 1 and math.gcd(signal_bin, 1000) == 1
    assert abs(signal_bin - 1000.0 * 1000 / RATE_HZ) < 4


def test_quantised_sine_reads_the_step_noise():
    amplitude = VDDA * 10 ** (-1 / 20)
    codes, signal_bin = sine_codes(amplitude)
    expected = expected_sndr_db(amplitude, 0.0)
    assert spectrum.sndr_db(codes, CYCLES, VDDA, signal_bin) == pytest.approx(expected, abs=0.5)


def test_noisy_sine_reads_the_added_noise():
    # the offset checks that DC is left out of the noise
    amplitude = 0.5
    noise = 1e-3
    codes, signal_bin = sine_codes(amplitude, noise, offset_v=0.2)
    expected = expected_sndr_db(amplitude, noise)
    assert 49 < expected < 50
    assert spectrum.sndr_db(codes, CYCLES, VDDA) == pytest.approx(expected, abs=0.5)


def test_half_amplitude_reads_six_db_less():
    full, _ = sine_codes(0.8, 2e-3)
    half, _ = sine_codes(0.4, 2e-3)
    drop = spectrum.sndr_db(full, CYCLES, VDDA) - spectrum.sndr_db(half, CYCLES, VDDA)
    assert drop == pytest.approx(6.02, abs=0.5)
    assert spectrum.analyse(half, CYCLES, VDDA)["amplitude_v"] == pytest.approx(0.4, rel=0.01)


def test_negated_record_flips_phase_and_mean():
    # SNDR cannot see the sign, so the fundamental's phase and the mean must
    codes, signal_bin = sine_codes(0.5, 1e-3)
    codes = [code + 100 for code in codes]
    negated = [CYCLES - 1 - code for code in codes]
    straight = spectrum.analyse(codes, CYCLES, VDDA, signal_bin)
    flipped = spectrum.analyse(negated, CYCLES, VDDA, signal_bin)
    assert straight["mean_v"] == pytest.approx(100 * STEP_V, rel=0.02)
    assert flipped["mean_v"] == pytest.approx(-straight["mean_v"])
    turn = (flipped["phase_rad"] - straight["phase_rad"]) % (2 * math.pi)
    assert turn == pytest.approx(math.pi, abs=1e-6)
    assert flipped["sndr_db"] == pytest.approx(straight["sndr_db"], abs=1e-9)


def test_wrong_bin_is_not_read_as_signal():
    codes, signal_bin = sine_codes(0.5, 1e-3)
    assert spectrum.sndr_db(codes, CYCLES, VDDA, signal_bin + 2) < 0


def test_read_codes_from_file(tmp_path):
    path = tmp_path / "run.codes"
    path.write_text("0\n511\n1023\n")
    assert spectrum.read_codes(path, CYCLES, 3) == [0, 511, 1023]


@pytest.mark.parametrize(
    "text",
    ["", "\n", "12\n\n13\n", "12\nabc\n", "12\n-3\n", "12.5\n", "12\n1024\n", "0x1f\n"],
)
def test_garbled_codes_file_fails(tmp_path, text):
    path = tmp_path / "run.codes"
    path.write_text(text)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_codes(path, CYCLES)


def test_missing_codes_file_fails(tmp_path):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_codes(tmp_path / "absent.codes", CYCLES)


def test_wrong_count_of_codes_fails(tmp_path):
    path = tmp_path / "run.codes"
    path.write_text("1\n2\n")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_codes(path, CYCLES, 3)


@pytest.mark.parametrize("length", [0, 1, spectrum.MIN_SAMPLES - 1])
def test_short_record_fails(length):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db([500] * length, CYCLES, VDDA)


def test_record_without_signal_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db([500] * 256, CYCLES, VDDA)


def test_command_line_prints_sndr(tmp_path, capsys):
    codes, _ = sine_codes(0.5, 1e-3)
    path = tmp_path / "run.codes"
    path.write_text("".join(f"{code}\n" for code in codes))
    assert spectrum.main([str(path), "--cycles", str(CYCLES), "--vdda", str(VDDA)]) == 0
    line = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("sndr_db"))
    assert float(line.split("=")[1]) == pytest.approx(expected_sndr_db(0.5, 1e-3), abs=0.5)
    assert spectrum.main([str(tmp_path / "absent"), "--cycles", "1024", "--vdda", "1.2"]) == 1
