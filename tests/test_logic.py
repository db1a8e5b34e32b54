# ----------------------------------------------------------------------------
# test_logic.py   Output parsing of the logic bench
# ----------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logic  # noqa: E402
from logic import BenchError  # noqa: E402

BENCH_OUTPUT = """\
case levels_ends_at_7 checks=11120 failures=0
mismatch case=levels_ends_at_6 cycle=3 tick=0 output=code got=127 expected=63
mismatch case=levels_ends_at_6 cycle=3 tick=1 output=code got=127 expected=63
case levels_ends_at_6 checks=11200 failures=3
case random_0 checks=190000 failures=0
cases = 3
checks = 212320
failures = 3
"""

RESET_OUTPUT = """\
unknown lane=search_7 time=1000 edges=0 code=xxxxxxx rr_en=x rr_write=0 det_clr=0 tm_hold=0 rr_reset=1
wrong lane=tm_high_-1 time=576000 edges=12 code=1111111 rr_en=0 rr_write=1 det_clr=1 tm_hold=1 rr_reset=0
lane search holds_from=7 release_ns=30.0 samples=97 unknowns=1 wrong=0 code=0111111
lane tm_high holds_from=-1 release_ns=326.8 samples=95 unknowns=0 wrong=2 code=0000000
lanes = 2
../../benches/logic/reset_tb.sv:218: $finish called at 2400000 (1ps)
"""

RTL_HEAD = """\
module level_ctrl (
    input  logic       clk,
    output logic       tm_hold,
    output logic       rr_reset
);

    localparam int GUARD_STEPS = 2;

    logic [1:0] release_sync;
"""


def without(text, line):
    assert line in text
    return text.replace(line + "\n", "")


# ============================================================================
# Verilator bench
# ============================================================================
def test_bench_known_output():
    result = logic.parse_bench(BENCH_OUTPUT)
    assert result["cases"] == 3
    assert result["checks"] == 212320
    assert result["failures"] == 3
    assert result["failed_cases"] == ["levels_ends_at_6"]


def test_bench_garbled_line_fails():
    with pytest.raises(BenchError, match="unparsed"):
        logic.parse_bench(BENCH_OUTPUT.replace("failures = 3", "failures = three"))
    with pytest.raises(BenchError, match="unparsed"):
        logic.parse_bench(BENCH_OUTPUT + "%Error: level_ctrl.sv:40: assertion\n")


@pytest.mark.parametrize("line", ["cases = 3", "checks = 212320", "failures = 3"])
def test_bench_missing_total_fails(line):
    with pytest.raises(BenchError, match="missing"):
        logic.parse_bench(without(BENCH_OUTPUT, line))


def test_bench_totals_must_add_up():
    with pytest.raises(BenchError, match="failures"):
        logic.parse_bench(BENCH_OUTPUT.replace("failures = 3", "failures = 0"))
    with pytest.raises(BenchError, match="case lines"):
        logic.parse_bench(without(BENCH_OUTPUT, "case random_0 checks=190000 failures=0"))


def test_bench_repeated_total_fails():
    with pytest.raises(BenchError, match="unexpected"):
        logic.parse_bench(BENCH_OUTPUT + "failures = 3\n")


def test_bench_empty_output_fails():
    with pytest.raises(BenchError):
        logic.parse_bench("")
    with pytest.raises(BenchError, match="no case"):
        logic.parse_bench("cases = 0\nchecks = 0\nfailures = 0\n")


# ============================================================================
# Icarus reset test
# ============================================================================
def test_reset_known_output():
    result = logic.parse_reset(RESET_OUTPUT)
    assert result["lanes"] == 2
    assert result["samples"] == 192
    assert result["unknowns"] == 1
    assert result["wrong"] == 2
    assert result["kinds"] == ["search", "tm_high"]


def test_reset_unknown_final_code_parses():
    text = RESET_OUTPUT.replace("wrong=0 code=0111111", "wrong=0 code=011x111")
    assert logic.parse_reset(text)["unknowns"] == 1


def test_reset_garbled_line_fails():
    with pytest.raises(BenchError, match="unparsed"):
        logic.parse_reset(RESET_OUTPUT.replace("samples=97 unknowns=1", "samples=97 unknowns=?"))
    with pytest.raises(BenchError, match="unparsed"):
        logic.parse_reset(RESET_OUTPUT.replace("release_ns=30.0", "release_ns=thirty"))
    with pytest.raises(BenchError, match="unparsed"):
        logic.parse_reset(RESET_OUTPUT + "ERROR: reset_tb.sv:200: GUARD_STEPS must be given\n")


def test_reset_missing_lane_fails():
    text = without(RESET_OUTPUT,
                   "lane tm_high holds_from=-1 release_ns=326.8 samples=95 unknowns=0 wrong=2 code=0000000")
    with pytest.raises(BenchError, match="lane lines"):
        logic.parse_reset(text)
    with pytest.raises(BenchError, match="missing"):
        logic.parse_reset(without(RESET_OUTPUT, "lanes = 2"))


def test_reset_lane_without_samples_fails():
    with pytest.raises(BenchError, match="no sample"):
        logic.parse_reset(RESET_OUTPUT.replace("samples=97 unknowns=1", "samples=0 unknowns=1"))


# ============================================================================
# Guard band from the RTL
# ============================================================================
def test_guard_steps_known_answer():
    assert logic.guard_steps(RTL_HEAD) == 2
    assert logic.guard_steps(RTL_HEAD.replace("= 2;", "= 1;")) == 1


def test_guard_steps_missing_or_repeated_fails():
    with pytest.raises(BenchError, match="0 times"):
        logic.guard_steps(RTL_HEAD.replace("GUARD_STEPS", "GUARD"))
    with pytest.raises(BenchError, match="0 times"):
        logic.guard_steps(RTL_HEAD.replace("= 2;", "= two;"))
    with pytest.raises(BenchError, match="2 times"):
        logic.guard_steps(RTL_HEAD + "    localparam int GUARD_STEPS = 1;\n")


def test_guard_steps_of_the_controller():
    with open(logic.RTL) as f:
        assert logic.guard_steps(f.read()) >= 0


# ============================================================================
# Tools and runs
# ============================================================================
def test_missing_tool_fails(monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    with pytest.raises(BenchError, match="not installed"):
        logic.tool("iverilog")


def test_failed_command_fails(tmp_path):
    with pytest.raises(BenchError, match="exited with 3"):
        logic.run(["sh", "-c", "echo cases = 1; exit 3"], str(tmp_path), "run.log")


def test_simulator_error_output_fails(tmp_path):
    command = ["sh", "-c", "echo failures = 0; echo '%Warning: x' >&2"]
    with pytest.raises(BenchError, match="stderr"):
        logic.run(command, str(tmp_path), "run.log", quiet=True)
