# ----------------------------------------------------------------------------
# test_monitor.py   Code decoding, settling edge and code rises
# ----------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import monitor  # noqa: E402
from macro import BenchError  # noqa: E402

VDD = 1.4


def pins(code, high=VDD, low=0.0):
    return [high if i < code else low for i in range(7)]


# ============================================================================
# Decoding
# ============================================================================
def test_decode_every_code():
    for code in range(8):
        assert monitor.decode(pins(code), VDD) == code


def test_decode_reads_code0_first():
    # CODE0 and CODE1 high is code 2; CODE5 and CODE6 high is no code.
    assert monitor.decode([1.39, 1.38, 0.01, 0.0, 0.0, 0.0, 0.02], VDD) == 2
    with pytest.raises(BenchError):
        monitor.decode([0.0] * 5 + [VDD, VDD], VDD)


def test_decode_near_rails():
    assert monitor.decode(pins(5, high=0.85 * VDD, low=0.15 * VDD), VDD) == 5


def test_decode_rejects_non_thermometer():
    with pytest.raises(BenchError):
        monitor.decode([VDD, 0.0, VDD, 0.0, 0.0, 0.0, 0.0], VDD)


def test_decode_rejects_pin_between_levels():
    levels = pins(3)
    levels[2] = 0.5 * VDD
    with pytest.raises(BenchError):
        monitor.decode(levels, VDD)


def test_decode_rejects_missing_pins():
    with pytest.raises(BenchError):
        monitor.decode(pins(4)[:6], VDD)
    with pytest.raises(BenchError):
        monitor.decode(pins(4)[:6] + [float("nan")], VDD)
    with pytest.raises(BenchError):
        monitor.decode(pins(4)[:6] + [None], VDD)


# ============================================================================
# Settling edge
# ============================================================================
def test_settle_edge_full_search():
    # Power-up code 2, start at 7 on edge 1, one step on each odd edge to 0.
    codes = [2, 7, 7, 6, 6, 5, 5, 4, 4, 3, 3, 2, 2, 1, 1, 0, 0, 0]
    assert monitor.settle_edge(codes) == 15


def test_settle_edge_counts_from_edge_one():
    # Flips at codes 7 and 6 only: last step on edge 5.
    codes = [7, 7, 7, 6, 6, 5] + [5] * 12
    assert monitor.settle_edge(codes) == 5
    codes = [0, 7] + [7] * 16
    assert monitor.settle_edge(codes) == 1


def test_settle_edge_code_never_moves():
    assert monitor.settle_edge([7] * 18) == 1


def test_settle_edge_late_change():
    codes = [7] * 17 + [6]
    assert monitor.settle_edge(codes) == 17


def test_settle_edge_missing_code():
    with pytest.raises(BenchError):
        monitor.settle_edge([7, 7, None, 6])
    with pytest.raises(BenchError):
        monitor.settle_edge([7])


# ============================================================================
# Code rises
# ============================================================================
def test_code_falling_with_shift_has_no_rise():
    assert monitor.code_rises([7, 5, 3]) == 0
    assert monitor.code_rises([4, 4, 4]) == 0


def test_code_rising_with_shift():
    assert monitor.code_rises([3, 5, 7]) == 2


def test_code_falls_then_rises():
    assert monitor.code_rises([6, 4, 5]) == 1


def test_code_rises_then_falls():
    assert monitor.code_rises([4, 6, 5]) == 1


def test_code_rises_missing_code():
    with pytest.raises(BenchError):
        monitor.code_rises([5, None, 4])
    with pytest.raises(BenchError):
        monitor.code_rises([5])


# ============================================================================
# Stimulus against the measured edges
# ============================================================================
def points(text):
    words = text.split()
    return [(float(t.rstrip("n")), float(v)) for t, v in zip(words[::2], words[1::2])]


def crossings(text, rising):
    """Times at which the pin (the source's complement) crosses half VDD."""
    found = []
    pairs = points(text)
    for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
        pin0, pin1 = VDD - v0, VDD - v1
        if (pin0 < VDD / 2 <= pin1) if rising else (pin0 > VDD / 2 >= pin1):
            found.append((t0 + t1) / 2)
    return found


def test_edge_one_is_first_with_tm_high():
    waves = monitor.macro.waveforms(monitor.schedule(), monitor.PERIOD_NS, VDD)
    clock = crossings(waves["CLK"], rising=True)
    tm_up, = crossings(waves["TM"], rising=True)
    tm_down, = crossings(waves["TM"], rising=False)
    edges = [monitor.edge_ns(n) for n in range(monitor.SEARCH_EDGES + 1)]
    assert all(any(abs(c - e) < 0.2 for c in clock) for e in edges)
    assert monitor.edge_ns(0) < tm_up < monitor.edge_ns(1)
    assert monitor.edge_ns(monitor.SEARCH_EDGES) < tm_down < monitor.edge_ns(monitor.SEARCH_EDGES + 1)
    assert sum(1 for c in clock if c < monitor.edge_ns(0) + 1) == monitor.LEAD_CYCLES


# ============================================================================
# Code fall with aging and the tight rerun
# ============================================================================
def finals(codes):
    """(start, shift) -> run with that final code."""
    return {key: {"final": code} for key, code in codes.items()}


def test_code_fall_known_answer():
    runs = finals({("ramp", 0.0): 5, ("ramp", 0.05): 3, ("flipped", 0.0): 5, ("flipped", 0.05): 4})
    assert monitor.code_fall(runs, 0.0, 0.05) == 1


def test_code_fall_takes_the_smaller_fall_in_both_orders():
    a = finals({("ramp", 0.0): 6, ("ramp", 0.05): 3, ("flipped", 0.0): 6, ("flipped", 0.05): 5})
    b = finals({("ramp", 0.0): 6, ("ramp", 0.05): 5, ("flipped", 0.0): 6, ("flipped", 0.05): 3})
    assert monitor.code_fall(a, 0.0, 0.05) == 1
    assert monitor.code_fall(b, 0.0, 0.05) == 1


def test_code_fall_sign():
    # a code that rises with aging is a negative fall
    runs = finals({("flipped", 0.0): 3, ("flipped", 0.05): 5})
    assert monitor.code_fall(runs, 0.0, 0.05) == -2


def test_code_fall_missing_run_fails():
    with pytest.raises(BenchError):
        monitor.code_fall(finals({("flipped", 0.0): 3}), 0.0, 0.05)
    with pytest.raises(BenchError):
        monitor.code_fall({}, 0.0, 0.05)


def searched(final, rewrites, edges=17):
    return {"final": final, "rewrites": rewrites, "edges": edges}


def test_numerics_known_answer_and_order():
    runs = {("loose", "flipped", 0.0): searched(5, [1, 3, 5]), ("tight", "flipped", 0.0): searched(5, [1, 3, 5], 7),
            ("loose", "flipped", 0.05): searched(2, [1, 3, 5, 7, 9, 11]),
            ("tight", "flipped", 0.05): searched(4, [1, 3, 5, 7], 9),
            ("loose", "ramp", 0.05): searched(4, [1])}
    assert monitor.numerics_steps(runs) == 2
    runs[("loose", "flipped", 0.05)], runs[("tight", "flipped", 0.05)] = (
        searched(4, [1, 3, 5, 7]), searched(2, [1, 3, 5, 7, 9, 11], 13))
    assert monitor.numerics_steps(runs) == 2
    runs[("tight", "flipped", 0.05)] = searched(4, [1, 3, 5, 7], 9)
    assert monitor.numerics_steps(runs) == 0


def test_numerics_same_code_other_decision():
    # The loose run ends at edge 7 with the guard step (5 to 4); the tight run
    # steps to 4 at the same edge and would search on.
    runs = {("loose", "flipped", 0.0): searched(4, [1, 3, 5]),
            ("tight", "flipped", 0.0): searched(4, [1, 3, 5, 7], 7)}
    assert monitor.numerics_steps(runs) == 1


def test_numerics_missing_twin_fails():
    with pytest.raises(BenchError):
        monitor.numerics_steps({("tight", "flipped", 0.0): searched(5, [1, 3], 5)})
    with pytest.raises(BenchError):
        monitor.numerics_steps({("loose", "flipped", 0.0): searched(5, [1, 3])})


# ============================================================================
# Power-up states
# ============================================================================
def test_powerup_states_known_answer():
    names = ["up0", "up1", "up2"]
    assert monitor.powerup_states({"up0": 1.39, "up1": 0.01, "up2": 1.2}, names, VDD) == [1, 0, 1]


def test_powerup_state_between_levels_fails():
    with pytest.raises(BenchError):
        monitor.powerup_states({"up0": 0.7}, ["up0"], VDD)


def test_powerup_state_missing_fails():
    with pytest.raises(BenchError):
        monitor.powerup_states({"up0": 0.0}, ["up0", "up1"], VDD)
    with pytest.raises(BenchError):
        monitor.powerup_states({"up0": float("nan")}, ["up0"], VDD)


# ============================================================================
# Replica outside a search
# ============================================================================
def idle_run(first, end, rewrites=(1, 3), edges=17):
    return {"first": {"replica": first}, "idle": end, "rewrites": list(rewrites), "edges": edges}


def test_idle_q_known_answer_and_order():
    low, high = idle_run([0.0] * 16, [0.01] * 16), idle_run([0.7] + [0.0] * 15, [0.0] * 16)
    assert monitor.idle_q_max([low, high]) == 0.7
    assert monitor.idle_q_max([high, low]) == 0.7
    assert monitor.idle_q_max([low]) == 0.01


def test_idle_q_missing_fails():
    with pytest.raises(BenchError):
        monitor.idle_q_max([])
    with pytest.raises(BenchError):
        monitor.idle_q_max([idle_run([0.0] * 16, [None] * 16)])


def test_idle_q_skips_a_run_cut_short_in_its_search():
    # Last rewrite at edge 15: the search ends at edge 17, after a run that
    # stops a period past edge 15.
    searching = idle_run([0.0] * 16, [0.9] * 16, rewrites=(1, 13, 15), edges=15)
    assert monitor.idle_q_max([searching]) == 0.0
    ended = idle_run([0.0] * 16, [0.9] * 16, rewrites=(1, 13), edges=15)
    assert monitor.idle_q_max([ended]) == 0.9
