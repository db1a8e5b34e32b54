# ----------------------------------------------------------------------------
# test_pattern.py   Pattern schedule and code decoding
# ----------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import hs_snm  # noqa: E402
import macro  # noqa: E402
import pattern  # noqa: E402
from test_monitor import points  # noqa: E402


def test_word_bits_sit_in_interleaved_columns():
    # Row 0, group 1: columns 1, 5, 9, 13 hold (0 + c) % 2 = 1 each.
    assert pattern.word_value(0, 1, pattern.checkerboard) == 0b1111
    assert pattern.word_value(0, 0, pattern.checkerboard) == 0b0000
    assert pattern.word_value(3, 0, pattern.inverse) == 0b0000
    one_column = lambda row, column: int(column == 9)  # noqa: E731
    assert pattern.word_value(0, 1, one_column) == 0b0100


def test_schedule_checks_every_bit_once():
    cycles, search_end = pattern.schedule()
    reads = [c for c in cycles if c.check is not None]
    assert len(reads) * 4 == 272
    assert cycles[search_end].tm == 0 and cycles[search_end - 1].tm == 1
    assert sum(c.tm for c in cycles) == pattern.SEARCH_CYCLES
    assert [c.address for c in reads[-4:]] == [60, 61, 62, 63]


def test_thermometer_codes():
    assert pattern.thermometer([1] * 7) == 7
    assert pattern.thermometer([0] * 7) == 0
    assert pattern.thermometer([1, 1, 1, 0, 0, 0, 0]) == 3
    with pytest.raises(macro.BenchError):
        pattern.thermometer([0, 1, 1, 0, 0, 0, 0])
    with pytest.raises(macro.BenchError):
        pattern.thermometer([1, 1, 1])


def test_replica_pick_takes_highest_clear_code():
    vdd = 1.8
    flips = {7: vdd, 6: vdd, 5: 0.0}
    assert hs_snm.pick_code(flips, vdd) == 5
    assert hs_snm.pick_code({7: 0.0}, vdd) == 7
    assert hs_snm.pick_code({c: vdd for c in range(8)}, vdd) == 0
    assert hs_snm.pick_code({5: 0.0, 7: vdd, 6: vdd}, vdd) == 5


def test_measured_values_must_all_be_present():
    log = "flip7               =  1.0e-09\npicked = 7.000000e+00\n"
    assert macro.measured(log, ["flip7", "picked"]) == {"flip7": 1e-9, "picked": 7.0}
    with pytest.raises(macro.BenchError):
        macro.measured(log, ["flip7", "flip6"])


def test_curve_reader_rejects_garbled_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 0 0 1.8\n1e-9 0.1 1e-9 1.7\n2e-9 0.2 2e-9 1.6\n")
    curve = hs_snm.read_curve(str(good), True)
    assert curve.shape == (3, 2) and curve[1, 0] == pytest.approx(0.1) and curve[1, 1] == 1.7
    swapped = hs_snm.read_curve(str(good), False)
    assert swapped[1, 0] == 1.7 and swapped[1, 1] == pytest.approx(0.1)
    bad = tmp_path / "bad.txt"
    bad.write_text("0 0\n1 1\n")
    with pytest.raises(macro.BenchError):
        hs_snm.read_curve(str(bad), True)
    with pytest.raises(OSError):
        hs_snm.read_curve(str(tmp_path / "missing.txt"), True)


def test_supply_current_is_drawn_current():
    log = "i_vdd               =  -8.4e-06 from=  1.5e-07 to=  2.0e-07\n"
    assert macro.supply_current(log) == pytest.approx(8.4e-6)
    assert macro.supply_current("i_vdd = 2.0e-06\n") == pytest.approx(-2.0e-6)
    with pytest.raises(macro.BenchError):
        macro.supply_current("i_vdd = \n")
    assert macro.supply_measure(150, 200) == "meas tran i_vdd avg i(vdd) from=150.000n to=200.000n"


def test_code_measures_and_searched_code():
    lines = pattern.code_measures(1234.5)
    assert lines[0] == "meas tran code0_v find v(code0) at=1234.500n"
    assert lines[6] == "meas tran code6_v find v(code6) at=1234.500n"
    values = {name: (1.4 if i < 2 else 0.0) for i, name in enumerate(pattern.CODE_NAMES)}
    assert pattern.searched_code(values, 1.4) == 2
    values["code5_v"] = 1.4
    with pytest.raises(macro.BenchError):
        pattern.searched_code(values, 1.4)
    del values["code5_v"]
    with pytest.raises(KeyError):
        pattern.searched_code(values, 1.4)


def test_inputs_move_at_the_falling_edge():
    cycles = [macro.Cycle(), macro.Cycle(we=1, address=5, data=9), macro.Cycle(tm=1)]
    waves = macro.waveforms(cycles, 50.0, 1.8)

    def moves(text):
        pairs = points(text)
        return [t0 for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]) if v0 != v1]

    # CLK rises at 50, 100 and 150 ns and falls 25 ns later
    assert moves(waves["CLK"]) == [50.0, 75.0, 100.0, 125.0, 150.0, 175.0]
    # cycle 1 is set up at the falling edge before its rising edge (100 ns),
    # cycle 2 at the next one
    for name in ("WE", "A0", "A2", "D0", "D3"):
        assert moves(waves[name]) == [75.0, 125.0], name
    assert moves(waves["A1"]) == [] and moves(waves["D1"]) == []
    assert moves(waves["TM"]) == [125.0]


def test_clock_period_defaults_to_the_bench_clock(monkeypatch):
    monkeypatch.delenv("SIGNOFF_PERIOD_NS", raising=False)
    assert pattern.clock_period() == 50.0
    monkeypatch.setenv("SIGNOFF_PERIOD_NS", "25.0")
    assert pattern.clock_period() == 25.0
    monkeypatch.setenv("SIGNOFF_PERIOD_NS", "2.5e1")
    assert pattern.clock_period() == 25.0


@pytest.mark.parametrize("value", ["", "25ns", "fast", "0", "-25", "nan", "inf"])
def test_clock_period_rejects_garbled_values(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_PERIOD_NS", value)
    with pytest.raises(macro.BenchError):
        pattern.clock_period()


def test_reads_are_sampled_late_in_a_25_ns_cycle():
    cycles = [macro.Cycle(), macro.Cycle(check=5)]
    measures, names = macro.read_measures(cycles, 25.0)
    # cycle 1 rises at 50 ns and is sampled 0.9 of a period later
    assert names == ["q1_0", "q1_1", "q1_2", "q1_3"]
    assert measures[0] == "meas tran q1_0 find v(q0) at=72.500n"
    assert [rise for _, rise, _ in macro.cycle_times(cycles, 25.0)] == [25.0, 50.0]
    assert macro.end_ns(cycles, 25.0) == 75.0
