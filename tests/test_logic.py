"""Tests of the logic bench's runner."""

import sys

import pytest

from danpi import logic

CASES = ("power_up", "length_256", "reset_mid_conversion")


def logic_log(failures=0, missed=(), cases=None):
    lines = ["case power_up: running"]
    for name in CASES:
        if name in missed:
            lines.append(f"FAIL {name} at 100.00 ns: valid is 0, expected 1")
            lines.append(f"case {name}: miss (1 of 2841 checks failed)")
        else:
            lines.append(f"case {name}: pass (2841 checks, 3 codes)")
    lines += [f"missed case: {name}" for name in missed]
    lines.append(f"failures = {failures}")
    lines.append(f"cases = {len(CASES) if cases is None else cases}")
    lines.append("danpi_logic_tb.sv:489: $finish called at 308590000 (10ps)")
    return "\n".join(lines) + "\n"


def reset_log(unknown=0, samples=4201):
    return (
        "power_up: 2 valid pulses after the release\n"
        f"samples = {samples}\n"
        f"unknown_outputs = {unknown}\n"
    )


def test_logic_known_answer():
    assert logic.judge_logic(logic_log()) == 0


def test_logic_failures_reported_as_counted():
    assert logic.judge_logic(logic_log(failures=12175, missed=("length_256",))) == 12175
    assert logic.judge_logic(logic_log(failures=1, missed=("power_up",))) == 1


def test_reset_known_answer_and_count():
    assert logic.judge_reset(reset_log()) == 0
    assert logic.judge_reset(reset_log(unknown=13)) == 13


def test_counts_keep_their_names():
    counts = logic.read_counts("unknown_outputs = 4\nfailures = 9\n", ("failures", "unknown_outputs"))
    assert counts == {"failures": 9, "unknown_outputs": 4}


@pytest.mark.parametrize(
    "text",
    [
        "",
        logic_log().replace("failures = 0\n", ""),
        logic_log().replace("cases = 3\n", ""),
        logic_log().replace("failures = 0", "failures = none"),
        logic_log().replace("failures = 0", "failures = -1"),
        logic_log().replace("failures = 0", "failures = 1.5"),
        logic_log().replace("failures = 0", "failures = 0 of 3"),
        logic_log().replace("failures = 0", "failures ="),
        logic_log() + "failures = 0\n",
        logic_log(cases=0),
        logic_log(cases=4),
        logic_log(failures=0, missed=("length_256",)),
        logic_log(failures=2),
    ],
)
def test_logic_bad_logs_fail(text):
    with pytest.raises(logic.LogicError):
        logic.judge_logic(text)


@pytest.mark.parametrize(
    "text",
    [
        "",
        reset_log().replace("unknown_outputs = 0\n", ""),
        reset_log().replace("samples = 4201\n", ""),
        reset_log().replace("unknown_outputs = 0", "unknown_outputs = x"),
        reset_log().replace("unknown_outputs = 0", "unknown_outputs = 1e3"),
        reset_log() + "unknown_outputs = 0\n",
        reset_log(samples=0),
    ],
)
def test_reset_bad_logs_fail(text):
    with pytest.raises(logic.LogicError):
        logic.judge_reset(text)


def test_failing_tool_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.run([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path / "tool.log", tmp_path)


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    cells = f"kit/{logic.CELL_MODELS}"
    for name in (logic.LOGIC_BENCH, logic.RESET_BENCH, logic.DECIMATOR, logic.MODEL,
                 f"{cells}/sg13g2_udp.v", f"{cells}/sg13g2_stdcell.v"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("module stub; endmodule\n")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main([str(tmp_path / "run")]) != 0
    captured = capsys.readouterr()
    assert "danpi_decimator_synth.v is missing" in captured.err
    assert "failures" not in captured.out


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main([]) != 0
