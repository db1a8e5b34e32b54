# ----------------------------------------------------------------------------
# test_hs_snm.py   Guard step, search point and session moves
# ----------------------------------------------------------------------------

import os
import re
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import hs_snm  # noqa: E402
from macro import BenchError  # noqa: E402

RTL = os.path.join(ROOT, "rtl", "level_ctrl.sv")
SEARCH = {"SIGNOFF_SEARCH_VDD": "1.4", "SIGNOFF_SEARCH_TEMP": "0", "SIGNOFF_SEARCH_DVT_AGE": "0.0"}
READS = ["let agebase0 = @m.x1.m1[delvto]"]
ALTERS = ["alter @m.x1.m1[delvto] = agebase0 + dvt_age"]


def rtl_guard_steps(text):
    match = re.search(r"localparam\s+(?:int\s+)?GUARD_STEPS\s*=\s*(\d+)\s*;", text)
    if not match:
        raise AssertionError("no localparam GUARD_STEPS in rtl/level_ctrl.sv")
    return int(match.group(1))


# ============================================================================
# Guard step
# ============================================================================
def test_guarded_known_answers():
    assert hs_snm.GUARD_STEPS == 1
    assert hs_snm.guarded(0) == 0
    assert hs_snm.guarded(1) == 0
    assert hs_snm.guarded(7) == 6


def test_guard_reader_needs_the_localparam():
    assert rtl_guard_steps("    localparam int GUARD_STEPS = 2;\n") == 2
    with pytest.raises(AssertionError):
        rtl_guard_steps("    localparam int STEPS = 1;\n")


def test_guard_matches_the_controller():
    with open(RTL) as f:
        assert rtl_guard_steps(f.read()) == hs_snm.GUARD_STEPS


# ============================================================================
# Search point
# ============================================================================
@pytest.fixture
def environment(monkeypatch):
    for key in hs_snm.SEARCH_KEYS:
        monkeypatch.delenv(key, raising=False)
    return monkeypatch


def test_no_search_point(environment):
    assert hs_snm.search_point() is None


def test_search_point_read(environment):
    for key, value in SEARCH.items():
        environment.setenv(key, value)
    environment.setenv("SIGNOFF_SEARCH_TEMP", "55")
    assert hs_snm.search_point() == hs_snm.Point(1.4, 55.0, 0.0)


def test_garbled_search_value_fails(environment):
    for bad in ["1.4V", "nan", "inf", "x", "-1.4"]:
        for key, value in SEARCH.items():
            environment.setenv(key, value)
        environment.setenv("SIGNOFF_SEARCH_VDD", bad)
        with pytest.raises(BenchError):
            hs_snm.search_point()
    environment.setenv("SIGNOFF_SEARCH_VDD", "1.4")
    environment.setenv("SIGNOFF_SEARCH_DVT_AGE", "50mV")
    with pytest.raises(BenchError):
        hs_snm.search_point()


def test_partial_search_point_fails(environment):
    for missing in hs_snm.SEARCH_KEYS:
        for key, value in SEARCH.items():
            environment.setenv(key, value)
        environment.delenv(missing)
        with pytest.raises(BenchError):
            hs_snm.search_point()


# ============================================================================
# Control lines
# ============================================================================
def test_plain_session_has_no_move():
    lines = hs_snm.control(1.4, READS, ALTERS, 0.05, guard=1)
    assert not any(line.startswith("option temp") or "[pwl]" in line for line in lines)
    assert lines.count(ALTERS[0]) == 1
    guard = lines.index("let core = picked - 1")
    assert lines[guard + 1:guard + 4] == ["if core < 0", "  let core = 0", "end"]


def test_unguarded_and_forced_core():
    assert "let core = picked" in hs_snm.control(1.4, READS, ALTERS, 0.05)
    lines = hs_snm.control(1.4, READS, ALTERS, 0.05, forced=5, guard=1)
    assert "let core = 5" in lines and not any("picked - 1" in line for line in lines)


def test_session_moves_after_the_pick():
    use = hs_snm.Point(1.5, 30.0, 0.05)
    lines = hs_snm.control(1.4, READS, ALTERS, 0.0, guard=1, temp=0.0, use=use)
    picked = lines.index("print picked")
    assert lines.index("option temp=0") < lines.index("let picked = -1")
    assert lines.index("option temp=30") > picked
    assert lines.index("alter vdd dc = 1.5") > picked
    assert "alter @vfq[pwl] = [ 0 0 2e-07 1.5 ]" in lines
    # Delvto is read once, and the use shift is added to those reads.
    assert lines.count(READS[0]) == 1
    first, second = [i for i, line in enumerate(lines) if line == ALTERS[0]]
    assert first < picked < second
    assert lines[second - 1] == "let dvt_age = 0.05"
    assert lines.index("let dvt_age = 0.0") < first
    # The core's legs follow the use supply, the search's legs its own.
    assert "  alter vcleg6 dc = 1.5" in lines and "  alter vcleg6 dc = 1.4" not in lines
    assert "  alter vrleg6 dc = 1.4" in lines[:picked]
