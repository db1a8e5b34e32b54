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
unknown lane=7_1 time=1000 edges=0 code=xxxxxxx rr_en=x rr_write=0 det_clr=0
lane holds_from=7 low_edges=1 samples=54 unknowns=1 wrong_codes=0 code=1111111
lane holds_from=-1 low_edges=3 samples=54 unknowns=0 wrong_codes=2 code=0000000
lanes = 2
../../benches/logic/reset_tb.sv:153: $finish called at 1350000 (1ps)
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
    assert result["samples"] == 108
    assert result["unknowns"] == 1
    assert result["wrong_codes"] == 2


def test_reset_unknown_final_code_parses():
    text = RESET_OUTPUT.replace("wrong_codes=0 code=1111111", "wrong_codes=0 code=111x111")
    assert logic.parse_reset(text)["unknowns"] == 1


def test_reset_garbled_line_fails():
    with pytest.raises(BenchError, match="unparsed"):
        logic.parse_reset(RESET_OUTPUT.replace("samples=54 unknowns=1", "samples=54 unknowns=?"))


def test_reset_missing_lane_fails():
    text = without(RESET_OUTPUT,
                   "lane holds_from=-1 low_edges=3 samples=54 unknowns=0 wrong_codes=2 code=0000000")
    with pytest.raises(BenchError, match="lane lines"):
        logic.parse_reset(text)
    with pytest.raises(BenchError, match="missing"):
        logic.parse_reset(without(RESET_OUTPUT, "lanes = 2"))


def test_reset_lane_without_samples_fails():
    with pytest.raises(BenchError, match="no sample"):
        logic.parse_reset(RESET_OUTPUT.replace("samples=54 unknowns=1", "samples=0 unknowns=1"))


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
