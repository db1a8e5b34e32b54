# ----------------------------------------------------------------------------
# test_hs_snm.py   Guard step, replica search, search point, moves and the
#                  static check
# ----------------------------------------------------------------------------

import os
import re
import sys

import numpy as np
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
# Replica search
# ============================================================================
def monotonic(threshold):
    """Disturb outcomes with every code above `threshold` flipped."""
    return lambda code: code > threshold


def test_searched_codes_known_answers():
    assert hs_snm.searched(7) == [7]
    assert hs_snm.searched(6) == [7, 3, 5, 6]
    assert hs_snm.searched(5) == [7, 3, 5, 6]
    assert hs_snm.searched(4) == [7, 3, 5, 4]
    assert hs_snm.searched(3) == [7, 3, 5, 4]
    assert hs_snm.searched(2) == [7, 3, 1, 2]
    assert hs_snm.searched(1) == [7, 3, 1, 2]
    assert hs_snm.searched(0) == [7, 3, 1, 0]


def test_search_gives_the_linear_pick():
    vdd = 1.4
    for threshold in range(-1, 8):
        flipped = monotonic(threshold)
        codes, pick = hs_snm.search(flipped)
        assert pick == hs_snm.pick_code({c: vdd * flipped(c) for c in range(8)}, vdd)
        assert pick == max(threshold, 0)
        assert len(codes) <= 4 and len(set(codes)) == len(codes)
        assert pick in codes and (pick == 7 or pick + 1 in codes)
        assert codes == hs_snm.searched(pick)


def run_search(lines, vdd, threshold):
    """Walk the search's if blocks as ngspice would, every code above
    `threshold` flipping: the codes disturbed, each from its own alters,
    and the picks set."""
    legs, flips, codes, picks = {}, {}, [], []
    active = [True]
    for line in lines:
        words = line.split()
        if words[0] == "if":
            assert words[2:] == ["<", "half"]
            active.append(active[-1] and flips[int(words[1][len("flip"):])] < vdd / 2)
        elif words[0] == "else":
            active[-1] = active[-2] and not active[-1]
        elif words[0] == "end":
            active.pop()
        elif not active[-1]:
            continue
        elif words[0] == "alter":
            legs[int(words[1][len("vrleg"):])] = float(words[-1])
        elif words[0] == "tran":
            assert sorted(legs) == list(range(7))
            codes.append(sum(1 for level in legs.values() if level == 0))
            assert all(legs[i] == vdd for i in range(codes[-1], 7))
            legs = {}
        elif words[:3] == ["meas", "tran", f"flip{codes[-1]}"]:
            flips[codes[-1]] = vdd if codes[-1] > threshold else 0.0
        elif words[0] == "let":
            picks.append(int(words[-1]))
    assert active == [True]
    return codes, picks


def test_search_lines_known_answers():
    lines = hs_snm.search_lines(1.4)
    assert lines[:11] == [*(f"alter vrleg{i} dc = 0" for i in range(7)),
                          "tran 1n 51.0n",
                          "meas tran flip7 find v(flip) at=51.0n",
                          "meas tran wwl7 find v(rwwl) at=50.0n",
                          "if flip7 < half"]
    assert lines[11] == "  let picked = 7"
    assert lines.count("  alter vrleg3 dc = 1.4") == 1


def test_search_lines_run_the_search():
    vdd = 1.4
    lines = hs_snm.search_lines(vdd)
    for threshold in range(-1, 8):
        codes, picks = run_search(lines, vdd, threshold)
        assert picks == [max(threshold, 0)]
        assert codes == hs_snm.searched(picks[0])


def session_log(pick, flips, level=1.3):
    lines = [f"flip{code}               =  {value:e}" for code, value in flips.items()]
    return "\n".join(lines + [f"wwl{pick} = {level:e}", f"picked = {pick:e}"]) + "\n"


PICK3 = {7: 1.39, 3: 0.01, 5: 1.38, 4: 0.71}


def test_checked_pick_known_answers():
    pick, flips, level = hs_snm.checked_pick(session_log(3, PICK3, 1.2844), 1.4)
    assert (pick, level) == (3, pytest.approx(1.2844))
    assert flips == pytest.approx(PICK3)
    assert hs_snm.checked_pick(session_log(7, {7: 0.2}), 1.4)[0] == 7
    everything = {7: 1.9, 3: 1.9, 1: 1.9, 0: 1.9}
    assert hs_snm.checked_pick(session_log(0, everything), 1.95)[0] == 0
    assert hs_snm.checked_pick(session_log(0, {**everything, 0: 0.1}), 1.95)[0] == 0


def test_checked_pick_against_its_flips_fails():
    # The pick's own disturb flipped, the next one clear, and each at the edge
    for flips in [{**PICK3, 3: 0.71}, {**PICK3, 4: 0.69}, {**PICK3, 5: 0.1}]:
        with pytest.raises(BenchError):
            hs_snm.checked_pick(session_log(3, flips), 1.4)
    with pytest.raises(BenchError):
        hs_snm.checked_pick(session_log(7, {7: 0.71}), 1.4)


def test_checked_pick_needs_the_search_codes():
    missing = {c: v for c, v in PICK3.items() if c != 5}
    for flips in [missing, {**PICK3, 6: 1.38}, {**PICK3, 2: 0.0}]:
        with pytest.raises(BenchError):
            hs_snm.checked_pick(session_log(3, flips), 1.4)


def test_checked_pick_garbled_log_fails():
    good = session_log(3, PICK3)
    for log in [good.replace("picked = 3.000000e+00", "picked = 2.500000e+00"),
                good.replace("picked = 3.000000e+00", "picked = 9.000000e+00"),
                good.replace("picked", "pick"),
                good.replace("wwl3", "wwl4"),
                good.replace("flip5               =  1.380000e+00", "flip5 = high"),
                ""]:
        with pytest.raises(BenchError):
            hs_snm.checked_pick(log, 1.4)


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


def test_replica_legs_return_to_the_pick():
    lines = hs_snm.control(1.4, READS, ALTERS, 0.05, guard=1)
    after = lines[lines.index("print picked"):]
    three = after.index("if picked = 3")
    assert after[three + 1:three + 9] == [*(f"  alter vrleg{i} dc = {1.4 if i >= 3 else 0}"
                                            for i in range(7)), "end"]
    assert not any(line.startswith("tran 1n") for line in after)
    # With a move, the legs follow the use supply once
    use = hs_snm.Point(1.5, 30.0, 0.05)
    lines = hs_snm.control(1.4, READS, ALTERS, 0.0, guard=1, temp=0.0, use=use)
    after = lines[lines.index("print picked"):]
    assert after.count("if picked = 3") == 1
    assert "  alter vrleg6 dc = 1.5" in after and "  alter vrleg6 dc = 1.4" not in after


def test_unguarded_and_forced_core():
    assert "let core = picked" in hs_snm.control(1.4, READS, ALTERS, 0.05)
    lines = hs_snm.control(1.4, READS, ALTERS, 0.05, forced=5, guard=1)
    assert "let core = 5" in lines and not any("picked - 1" in line for line in lines)


def test_session_moves_after_the_pick():
    use = hs_snm.Point(1.5, 30.0, 0.05)
    lines = hs_snm.control(1.4, READS, ALTERS, 0.0, guard=1, temp=0.0, use=use)
    picked = lines.index("print picked")
    assert lines.index("option temp=0") < lines.index("tran 1n 51.0n")
    assert lines.index("option temp=30") > picked
    assert lines.index("alter vdd dc = 1.5") > picked
    assert f"alter @vfq[pwl] = [ 0 0 {hs_snm.RAMP_NS * 1e-9:g} 1.5 ]" in lines
    # Delvto is read once, and the use shift is added to those reads.
    assert lines.count(READS[0]) == 1
    first, second = [i for i, line in enumerate(lines) if line == ALTERS[0]]
    assert first < picked < second
    assert lines[second - 1] == "let dvt_age = 0.05"
    assert lines.index("let dvt_age = 0.0") < first
    # The core's legs follow the use supply, the search's legs its own.
    assert "  alter vcleg6 dc = 1.5" in lines and "  alter vcleg6 dc = 1.4" not in lines
    assert "  alter vrleg6 dc = 1.4" in lines[:picked]


# ============================================================================
# Static butterfly and its check
# ============================================================================
def steps(forward_trip, backward_trip, vdd=1.0, points=2001, width=0.002):
    """A butterfly of two steep inverters, whose lobes are the two trips."""
    x = np.linspace(0, vdd, points)
    forward = np.column_stack([x, vdd / 2 * (1 - np.tanh((x - forward_trip) / width))])
    backward = np.column_stack([vdd / 2 * (1 - np.tanh((x - backward_trip) / width)), x])
    return forward, backward


def test_static_gap_known_answer():
    # Lobes 0.40 / 0.50 against 0.38 / 0.51: the Q-low lobe is 20 mV apart.
    assert hs_snm.static_gap(steps(0.40, 0.50), steps(0.38, 0.51)) == pytest.approx(0.020, abs=0.002)
    assert hs_snm.static_gap(steps(0.40, 0.50), steps(0.40, 0.50)) == pytest.approx(0.0, abs=1e-9)


def test_static_gap_takes_the_larger_lobe_either_way():
    # The Q-high lobe 30 mV apart and the Q-low one 10 mV, in both orders
    # and with either lobe the larger difference.
    ramped, swept = steps(0.40, 0.50), steps(0.41, 0.47)
    assert hs_snm.static_gap(ramped, swept) == pytest.approx(0.030, abs=0.002)
    assert hs_snm.static_gap(swept, ramped) == pytest.approx(0.030, abs=0.002)
    assert hs_snm.static_gap(steps(0.43, 0.50), steps(0.40, 0.49)) == pytest.approx(0.030, abs=0.002)


def test_static_gap_garbled_curve_fails():
    forward, backward = steps(0.40, 0.50)
    with pytest.raises(hs_snm.butterfly.ButterflyError):
        hs_snm.static_gap((forward[:2], backward), steps(0.40, 0.50))
    bad = forward.copy()
    bad[5, 1] = np.nan
    with pytest.raises(hs_snm.butterfly.ButterflyError):
        hs_snm.static_gap((bad, backward), steps(0.40, 0.50))


def test_butterfly_lines_are_read_at_even_steps():
    lines = hs_snm.butterfly_lines("f.txt", "b.txt", q="q0", qb="qb0")
    step = hs_snm.RAMP_NS / hs_snm.RAMP_POINTS
    trans = [line for line in lines if line.startswith("tran ")]
    assert trans == [f"tran {step:.6g}n {hs_snm.RAMP_NS:g}n"] * 2
    assert lines[0] == "option klu bypass=1 interp"
    assert lines.index("wrdata f.txt v(fq) v(qb0)") < lines.index("alter rfqb = 1")
    assert lines[-1] == "wrdata b.txt v(fqb) v(q0)"


def test_check_sweeps_the_same_points():
    lines = hs_snm.check_lines(1.4)
    step = 1.4 / hs_snm.CHECK_POINTS
    assert f"dc vfq 0 1.4 {step:.6g}" in lines and f"dc vfqb 0 1.4 {step:.6g}" in lines
    assert lines.index("alter rfq = 1") < lines.index(f"dc vfq 0 1.4 {step:.6g}")
    assert "check" not in " ".join(hs_snm.control(1.4, READS, ALTERS, 0.05, guard=1))
    checked = hs_snm.control(1.4, READS, ALTERS, 0.05, guard=1, check=True)
    assert checked[-1] == "quit" and checked.index("wrdata backward.txt v(fqb) v(q)") < checked.index(
        "wrdata dc_forward.txt v(fq) v(qb)")
    assert not any(line.startswith("dc ") for line in hs_snm.control(1.4, READS, ALTERS, 0.05, guard=1))


@pytest.mark.parametrize("value, expected", [(None, 0), ("0", 0), ("1", 1), ("1.0", 1)])
def test_static_check_switch(monkeypatch, value, expected):
    if value is None:
        monkeypatch.delenv("SIGNOFF_STATIC_CHECK", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_STATIC_CHECK", value)
    assert hs_snm.macro.switch("SIGNOFF_STATIC_CHECK") == expected


@pytest.mark.parametrize("value", ["2", "yes", "nan", "-1"])
def test_static_check_switch_garbled(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_STATIC_CHECK", value)
    with pytest.raises(BenchError):
        hs_snm.macro.switch("SIGNOFF_STATIC_CHECK")


def test_ramp_scale(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RAMP_SCALE", raising=False)
    assert hs_snm.ramp_scale() == 1.0
    monkeypatch.setenv("SIGNOFF_RAMP_SCALE", "2")
    assert hs_snm.ramp_scale() == 2.0
    for bad in ("0", "-2", "fast", "inf"):
        monkeypatch.setenv("SIGNOFF_RAMP_SCALE", bad)
        with pytest.raises(BenchError):
            hs_snm.ramp_scale()


# ============================================================================
# Power-up aging
# ============================================================================
HELD = [[f"alter held{c}"] for c in range(16)]
FRESH = [[f"alter fresh{c}"] for c in range(16)]


def test_powerup_top_ramps_every_supply_source():
    plain, ramped = hs_snm.top_text(1.4), hs_snm.top_text(1.4, powerup=True)
    ramp = f"PWL(0 0 {hs_snm.POWERUP_NS:g}n {{vdd}})"
    for line in hs_snm.SUPPLY_SOURCES.values():
        assert line in plain.splitlines() and line not in ramped.splitlines()
        assert " ".join(line.split()[:3] + [ramp]) in ramped.splitlines()
    # The enable follows the supply, so the replica wordline stays low.
    assert hs_snm.ENABLE_SOURCE in plain.splitlines()
    assert f"VEN en_src 0 PWL(0 0 {hs_snm.POWERUP_NS:g}n {{vdd}} {hs_snm.POWERUP_NS + 1:g}n {{vdd}})" \
        in ramped.splitlines()
    # The reset holds the replica through the power-up and lets go after it.
    assert hs_snm.RESET_SOURCE in plain.splitlines()
    assert f"VRST rrst 0 {ramp}" in ramped.splitlines()
    assert "alter @vrst[pwl] = [ 0 0 1 0 ]" in hs_snm.powerup_lines(1.4, HELD, FRESH)
    # Nothing else changes.
    assert len(plain.splitlines()) == len(ramped.splitlines())


def test_replace_line_needs_exactly_one():
    with pytest.raises(BenchError):
        hs_snm.replace_line("a\nb\n", "c", "d")
    with pytest.raises(BenchError):
        hs_snm.replace_line("a\na\n", "a", "d")
    assert hs_snm.replace_line("a\nb\n", "b", "d") == "a\nd\n"


def test_powerup_ages_each_cell_for_the_value_it_holds():
    lines = hs_snm.powerup_lines(1.4, HELD, FRESH)
    stop = hs_snm.POWERUP_NS + hs_snm.POWERUP_SETTLE_NS
    assert lines[0].startswith("tran ") and lines[0].endswith(" uic") and f" {stop:g}n " in lines[0]
    assert f"meas tran up15 find v(rq15) at={stop:g}n" in lines
    # Held 1 above half supply, 0 below, one branch each
    branch = lines.index("if up3 > half")
    assert lines[branch:branch + 6] == ["if up3 > half", "  alter held3", "  let ones = ones + 1",
                                        "else", "  alter fresh3", "end"]
    # The sources stand at the supply again before any aging.
    first_alter = lines.index("  alter held0")
    assert lines.index("alter @vdd[pwl] = [ 0 1.4 1 1.4 ]") < first_alter
    assert lines.index("alter @ven[pwl] = [ 0 1.4 1e-09 1.4 1.1e-09 0 ]") < first_alter
    assert lines[-1] == "print ones"


def test_powerup_session_ages_after_the_power_up():
    lines = hs_snm.control(1.4, READS, ALTERS, 0.05, guard=1, powerup=(HELD, FRESH))
    up = next(i for i, line in enumerate(lines) if line.endswith(" uic"))
    assert lines.index("let half = 0.7") < up < lines.index("  alter held0")
    assert up < next(i for i, line in enumerate(lines) if line.startswith("tran 1n 51.0n"))
    assert not any(line.endswith(" uic") for line in hs_snm.control(1.4, READS, ALTERS, 0.05, guard=1))


def test_powerup_has_no_second_point():
    env = {"SIGNOFF_DIR": "/nonexistent"}
    with pytest.raises(BenchError):
        hs_snm.session(env, 1.5, 0.05, "x", search=hs_snm.Point(1.4, 55, 0.0), temp=85.0, powerup=True)
