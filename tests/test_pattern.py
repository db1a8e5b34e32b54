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


# ============================================================================
# Two-phase mode and hammer
# ============================================================================
def test_tpw_mode_reads_zero_or_one(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TPW", raising=False)
    assert pattern.tpw_mode() == 0
    for value, mode in (("1", 1), ("1.0", 1), ("0", 0), ("0.0", 0)):
        monkeypatch.setenv("SIGNOFF_TPW", value)
        assert pattern.tpw_mode() == mode


@pytest.mark.parametrize("value", ["", "2", "0.5", "-1", "yes", "nan"])
def test_tpw_mode_rejects_other_values(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_TPW", value)
    with pytest.raises(macro.BenchError):
        pattern.tpw_mode()


def test_stimulus_defaults_to_the_checkerboard(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HAMMER", raising=False)
    assert pattern.stimulus() == "checkerboard"
    monkeypatch.setenv("SIGNOFF_HAMMER", "1")
    assert pattern.stimulus() == "hammer"
    monkeypatch.setenv("SIGNOFF_HAMMER", "0.0")
    assert pattern.stimulus() == "checkerboard"
    for value in ("", "hammer", "2", "0.5"):
        monkeypatch.setenv("SIGNOFF_HAMMER", value)
        with pytest.raises(macro.BenchError):
            pattern.stimulus()


def test_single_phase_schedule_is_unchanged():
    cycles, search_end = pattern.schedule()
    assert not any(c.tpw for c in cycles)
    assert search_end == macro.LEAD_CYCLES + pattern.SEARCH_CYCLES
    assert len(cycles) == search_end + 1 + 64 + 64 + 4 + 4


def test_tpw_rises_after_the_search_while_clk_is_low():
    cycles, search_end = pattern.schedule(tpw=1)
    assert [c.tpw for c in cycles] == [0] * search_end + [1] * (len(cycles) - search_end)
    waves = macro.waveforms(cycles, 50.0, 1.8)
    pairs = points(waves["TPW"])
    moves = [t0 for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]) if v0 != v1]
    falls = [fall for _, _, fall in macro.cycle_times(cycles, 50.0)]
    # one move, at the falling edge that starts the first cycle after the search
    assert moves == [falls[search_end - 1]]
    assert moves == [t0 for (t0, v0), (t1, v1) in zip(points(waves["TM"]), points(waves["TM"])[1:])
                     if v0 != v1][-1:]


def test_hammer_schedule():
    cycles, search_end = pattern.schedule(tpw=1, kind="hammer")
    after = cycles[search_end:]
    assert after[0].we == 0 and after[0].check is None
    writes = [c for c in after if c.we]
    assert [c.address for c in writes[:3]] == [61, 62, 63]
    hammer = writes[3:]
    assert len(hammer) == 16 and {c.address for c in hammer} == {60}
    assert [c.data for c in hammer[:3]] == [0xA, 0x5, 0xA] and hammer[-1].data == 0x5
    reads = [c for c in after if c.check is not None]
    assert [(c.address, c.check) for c in reads] == [(60, 0x5), (61, 0x6), (62, 0x9), (63, 0x3)]
    # the reads follow the writes
    assert after.index(reads[0]) > after.index(hammer[-1])
    assert pattern.first_write(cycles, search_end) == search_end + 1


def test_hammer_cells_start_inverse_on_their_row_only():
    assert pattern.word_value(15, 0, pattern.hammered) == 0x5
    assert pattern.word_value(15, 3, pattern.hammered) == 0x3
    assert pattern.word_value(15, 1, pattern.hammer_start) == 0x9
    assert pattern.word_value(14, 2, pattern.hammer_start) == pattern.word_value(14, 2, pattern.checkerboard)
    assert pattern.hammered(3, 4) == pattern.hammer_start(3, 4) == pattern.checkerboard(3, 4)


def test_hammer_errors_known_answer():
    cycles, _ = pattern.schedule(kind="hammer")
    vdd = 1.4
    values = {}
    for k, cycle in enumerate(cycles):
        if cycle.check is not None:
            values.update({f"q{k}_{bit}": vdd * ((cycle.check >> bit) & 1) for bit in range(4)})
    assert macro.read_errors(values, cycles, vdd) == (16, 0)
    last = max(k for k, c in enumerate(cycles) if c.check is not None)
    values[f"q{last}_0"] = vdd - values[f"q{last}_0"]
    values[f"q{last}_2"] = vdd - values[f"q{last}_2"]
    assert macro.read_errors(values, cycles, vdd) == (16, 2)


def test_unknown_stimulus_in_schedule_fails():
    with pytest.raises(macro.BenchError):
        pattern.schedule(kind="march")


def test_timing_measures_name_the_nodes():
    lines = pattern.timing_measures(1100.0, 15, 1.8)
    assert lines[0] == ("meas tran trip_s trig v(clk) val=0.9000 td=1099.000n rise=1 "
                        "targ v(xmacro.trip) val=0.9000 td=1099.000n rise=1")
    assert "targ v(xmacro.xarr.wwl15) val=1.7100 td=1099.000n rise=1" in lines[1]
    assert "targ v(xmacro.wph) val=0.9000 td=1099.000n fall=1" in lines[2]
    assert "v(xmacro.xarr.wwl15)" in pattern.timing_saves(15)


def test_timing_known_answer():
    trip, full, end = pattern.timing({"trip_s": 1.9e-9, "full_s": 2.7e-9, "phase_end_s": 25.1e-9}, 50.0)
    assert (trip, full, end) == (pytest.approx(1.9), pytest.approx(2.7), pytest.approx(25.1))
    # a full level reached before the trip (a high code) is kept as it is
    trip, full, _ = pattern.timing({"trip_s": 2.7e-9, "full_s": 1.9e-9, "phase_end_s": 25.1e-9}, 50.0)
    assert (trip, full) == (pytest.approx(2.7), pytest.approx(1.9))


@pytest.mark.parametrize("values", [
    {"trip_s": 26e-9, "full_s": 2.7e-9, "phase_end_s": 25.1e-9},   # TRIP of a later cycle
    {"trip_s": 1.9e-9, "full_s": 27e-9, "phase_end_s": 25.1e-9},   # full level never reached
    {"trip_s": 1.9e-9, "full_s": 2.7e-9, "phase_end_s": 60e-9},    # phase end past the cycle
    {"trip_s": -1e-9, "full_s": 2.7e-9, "phase_end_s": 25.1e-9},
    {"trip_s": 1.9e-9, "phase_end_s": 25.1e-9},
])
def test_timing_outside_the_write_phase_fails(values):
    with pytest.raises(macro.BenchError):
        pattern.timing(values, 50.0)


def test_write_cell_of_the_first_write():
    # Word 1 of row 15 holds 0x6, so bit 0 sits in column 1 and is written 0.
    cycle = macro.Cycle(we=1, address=4 * 15 + 1, data=0x6)
    assert pattern.write_cell(cycle) == ("xmacro.xarr.q15_1", 0, "fall")
    cycle = macro.Cycle(we=1, address=2, data=0x5)
    assert pattern.write_cell(cycle) == ("xmacro.xarr.q0_2", 1, "rise")
    line = pattern.write_measure(1075.0, cycle, 1.4)
    assert "trig v(clk) val=0.7000 td=1074.000n rise=1" in line
    assert line.endswith("targ v(xmacro.xarr.q0_2) val=0.7000 td=1074.000n rise=1")


def test_first_write_starts_inverse():
    # Both stimuli start every cell inverse to what is written to it first.
    for kind, start, written in (("checkerboard", pattern.inverse, pattern.checkerboard),
                                 ("hammer", pattern.hammer_start, pattern.hammered)):
        cycles, end = pattern.schedule(0, kind)
        cycle = cycles[pattern.first_write(cycles, end)]
        row, group = cycle.address >> 2, cycle.address & 3
        assert start(row, group) == 1 - (cycle.data & 1)


# ============================================================================
# Macro deck
# ============================================================================
def test_timing_cells_start_and_age_at_zero():
    initial, holds = macro.cell_states(1.8, pattern.inverse, pattern.checkerboard)
    for node in ("xmacro.xtpw.xta.hold", "xmacro.xtpw.xtb.hold"):
        assert initial[node] == 0.0 and (node, 0) in holds
    assert len(holds) == 256 + 16 + 2
    assert initial["xmacro.xarr.q0_1"] == 0.0 and ("xmacro.xarr.q0_1", 1) in holds
    initial, holds = macro.cell_states(1.8, pattern.checkerboard)
    assert holds == [] and initial["xmacro.xtpw.xtb.hold"] == 0.0
    # lines precharged, wordlines and TRIP low
    assert initial["xmacro.tlinea"] == initial["xmacro.tlineb"] == 1.8
    assert initial["xmacro.twwla"] == initial["xmacro.trip"] == initial["xmacro.xtpw.en"] == 0.0
    assert initial["xmacro.xtpw.trip_n"] == 1.8


def test_tpw_pin_is_driven_like_every_input():
    assert macro.INPUTS[:4] == ["CLK", "WE", "TM", "TPW"]
    top = macro.top_text(1)
    assert "XITPW tpw_src 0 0 vbench vbench tpw sky130_fd_sc_hd__inv_2" in top
    assert "XMACRO clk we tm tpw a0 a1" in top
    assert macro.pin_levels(macro.Cycle(tpw=1))["TPW"] == 1
    assert macro.pin_levels(macro.Cycle())["TPW"] == 0


def test_macro_instances_match_their_blocks():
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
    import netlist
    cells = os.path.join(os.path.dirname(__file__), "..", "cells")
    text = "\n".join(open(os.path.join(cells, f"{name}.spice")).read()
                     for name in ("control", "tpw_column", "sram16x16"))
    subckts = netlist.read_subckts(text)
    ports, instances = subckts["sram16x16"]
    assert ports[:5] == ["clk", "we", "tm", "tpw", "a0"]
    found = {tokens[0].lower(): tokens for tokens in instances}
    for name, cell in (("xctl", "control"), ("xtpw", "tpw_column")):
        nodes, called = netlist.instance_nodes(found[name])
        assert called == cell and len(nodes) == len(subckts[cell][0]), name
    control = dict(zip(subckts["control"][0], netlist.instance_nodes(found["xctl"])[0]))
    assert (control["tpw"], control["tpwl"], control["trip"]) == ("TPW", "TPWL", "TRIP")
    timing = dict(zip(subckts["tpw_column"][0], netlist.instance_nodes(found["xtpw"])[0]))
    assert (timing["wph"], timing["tpw"], timing["trip"], timing["legon0"]) == ("WPH", "TPWL", "TRIP", "LEGON0")
    top = [line.split() for line in netlist.logical_lines(macro.top_text(1)) if line.startswith("XMACRO")]
    assert len(netlist.instance_nodes(top[0])[0]) == len(ports)
