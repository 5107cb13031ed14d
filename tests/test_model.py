"""Tests of the model runner and the linearity measurement."""

import pytest

from danpi import linearity, model

VINS = [-0.45, 0.0, 0.9]


def test_errors_known_answer_and_sign():
    # ideal codes at 256 cycles and 1.2 V are 79.6875, 127.5 and 223.125
    errors = linearity.code_errors(VINS, [80, 127, 223], 256, 1.2)
    assert errors == pytest.approx([0.3125, -0.5, -0.125])
    swapped = linearity.code_errors([-vin for vin in VINS], [80, 127, 223], 256, 1.2)
    assert abs(swapped[0]) > 90


def test_worst_is_picked_in_both_orders():
    codes = [80, 127, 224]
    result = linearity.worst(VINS, codes, 256, 1.2)
    assert result["vin_v"] == 0.9
    assert result["error_codes"] == pytest.approx(0.875)
    assert result["error_pct"] == pytest.approx(100 * 0.875 / 255)
    backward = linearity.worst(VINS[::-1], codes[::-1], 256, 1.2)
    assert backward["vin_v"] == 0.9

    # a larger negative error wins over a smaller positive one
    codes = [79, 127, 223]
    assert linearity.worst(VINS, codes, 256, 1.2)["error_codes"] == pytest.approx(-0.6875)
    assert linearity.worst(VINS[::-1], codes[::-1], 256, 1.2)["vin_v"] == -0.45


def test_worst_pct_scales_with_length():
    result = linearity.worst([0.0], [512], 1024, 1.2)
    assert result["error_codes"] == pytest.approx(0.5)
    assert result["error_pct"] == pytest.approx(100 * 0.5 / 1023)


@pytest.mark.parametrize(
    "vins, codes",
    [
        ([], []),
        (VINS, [80, 127]),
        (VINS, [80, 127, 256]),
        (VINS, [80, -1, 223]),
        (VINS, [80, 127.5, 223]),
        (VINS, [80, "127", 223]),
        ([-0.45, float("nan"), 0.9], [80, 127, 223]),
    ],
)
def test_garbled_sweep_fails(vins, codes):
    with pytest.raises(linearity.LinearityError):
        linearity.worst(vins, codes, 256, 1.2)


def test_parameters_file_is_strict(tmp_path):
    path = tmp_path / "typical.params"
    path.write_text("".join(f"{name} = {value}  # typical\n"
                            for name, value in model.TYPICAL.items()))
    assert model.read_parameters(path) == model.TYPICAL
    path.write_text("a0_share = 1040\ngain = 3\n")
    with pytest.raises(model.ModelError):
        model.read_parameters(path)
    path.write_text("a0_share = many\n")
    with pytest.raises(model.ModelError):
        model.read_parameters(path)
    with pytest.raises(model.ModelError):
        model.read_parameters(tmp_path / "absent.params")


@pytest.mark.parametrize(
    "change",
    [
        {"noise_mv": None},
        {"noise_mv": float("nan")},
        {"noise_mv": "low"},
        {"seed": 1.5},
        {"gain": 2.0},
    ],
)
def test_bad_parameters_fail(change):
    parameters = dict(model.TYPICAL)
    for name, value in change.items():
        if name == "noise_mv" and value is None:
            del parameters[name]
        else:
            parameters[name] = value
    with pytest.raises(model.ModelError):
        model.plusargs(parameters, {"input": "dc", "vdda_v": 1.2, "vin_v": 0.0}, 1, 256)


@pytest.mark.parametrize(
    "stimulus, conversions, length",
    [
        ({"input": "dc", "vdda_v": 1.2}, 1, 256),
        ({"input": "dc", "vin_v": 0.0}, 1, 256),
        ({"input": "ramp", "vdda_v": 1.2}, 1, 256),
        ({"input": "sequence", "vdda_v": 1.2, "vin_list": [0.1]}, 2, 256),
        ({"input": "dc", "vdda_v": 1.2, "vin_v": 0.0}, 1, 1),
        ({"input": "dc", "vdda_v": 1.2, "vin_v": 0.0}, 0, 256),
    ],
)
def test_bad_stimulus_fails(stimulus, conversions, length):
    with pytest.raises(model.ModelError):
        model.plusargs(model.TYPICAL, stimulus, conversions, length)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return model.build(folder), folder


def test_model_codes_at_typical(bench):
    # the transistor circuit gives 80 and 223 at the typical corner
    vvp, folder = bench
    stimulus = {"input": "sequence", "vdda_v": 1.2, "vin_list": [-0.45, 0.9]}
    assert model.run(vvp, model.TYPICAL, stimulus, 2, 256, folder) == [80, 223]


def test_overload_recovers(bench):
    vvp, folder = bench
    stimulus = {"input": "sequence", "vdda_v": 1.2, "vin_list": [1.08 * 1.2, -0.45]}
    assert model.run(vvp, model.TYPICAL, stimulus, 2, 256, folder) == [255, 80]


def test_failed_bench_raises(bench):
    vvp, folder = bench
    stimulus = {"input": "dc", "vdda_v": 1.2, "vin_v": 0.0, "clock_ns": -100.0}
    with pytest.raises(model.ModelError):
        model.run(vvp, model.TYPICAL, stimulus, 1, 256, folder)
