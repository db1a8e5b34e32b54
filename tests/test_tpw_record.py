# ----------------------------------------------------------------------------
# test_tpw_record.py   Reading the two-phase write runs
# ----------------------------------------------------------------------------

import os
import re
import statistics
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import tpw_record  # noqa: E402
from runs import RunError  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
RUNS = {run.name: run for run in tpw_record.RUNS}
LIMIT = {"hs": 40.0, "wm": 50.0}

EXTRACTED_ROW = """.subckt row16 wbl0 wwl vdd vss
X0 wbl0 wwl q0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
C0 wbl0 vss 1.9f
.ends
"""
SCHEMATIC_ROW = """.subckt row16 wbl0 wwl vdd vss
XC0 wbl0 wblb0 rbl0 wwl rwl q0 qb0 vdd vss bitcell8t
.ends
"""
HELD_DECK = "* tpw bench, held\nXCORE wbl wblb rbl cwwl 0 q qb vdd 0 bitcell8t\n"
TRIP_DECK = "* tpw bench, trip\nXROW wbl0 wblb0\n+ q0 q1 vdd 0 row16\n"


def header(process, vdd, temp, sample=None, **params):
    words = " ".join(f"{name}={value}" for name, value in params.items())
    lines = [f"* {process} {words} temp={temp} vdd={vdd}" + (f" sample {sample}" if sample else ""),
             f".param MC_MM_SWITCH={1 if sample else 0}",
             ".param MC_PR_SWITCH=0",
             f".include /pdk/sky130A/libs.tech/combined/corners/{process}.spice",
             ".option seed=1",
             f".temp {temp}",
             f".param vdd={vdd}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def write_point(folder, name, process, vdd, temp, figures, sample=None, deck=HELD_DECK, row=SCHEMATIC_ROW,
                **params):
    point = folder / name
    point.mkdir(parents=True)
    (point / "header.spice").write_text(header(process, vdd, temp, sample, **params))
    (point / "command.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))
    (point / "tpw.sp").write_text(deck)
    (point / "cells.spice").write_text(row)
    return point


def write_log(out, name, status=0, output="", commit="abc1234"):
    text = f"commit {commit}\nsignoff sim signoff/sram.toml tpw --out build/tpw/{name}\n{output}\n"
    if status is not None:
        text += f"exit {status}\n"
    (out / f"{name}.log").write_text(text)


def sweep_run(out, name="sweep_1v4", snm=lambda level: 1000 - 500 * level, skip=None, extra=None, wwl=None):
    run = RUNS[name]
    vdd = run.points[0]["vdd"]
    folder = out / name / "spec" / "tpw"
    for expected in run.points:
        level = expected["bl_v"]
        if skip is not None and abs(level - skip) < 1e-9:
            continue
        write_point(folder, f"sf_bl_v_{level}", "sf", vdd, 85,
                    {"wwl_v": vdd if wwl is None else wwl, "line_v": level, "snm_mv": snm(level)},
                    bl_v=level, dvt_age=0.05)
    if extra is not None:
        write_point(folder, f"sf_bl_v_{extra}", "sf", vdd, 85, {"wwl_v": vdd, "line_v": extra, "snm_mv": 1},
                    bl_v=extra, dvt_age=0.05)
    write_log(out, name)
    return run


def held_run(out, name, values):
    run = RUNS[name]
    folder = out / name / "spec" / "tpw"
    for expected in run.points:
        for sample in range(1, run.samples + 1):
            write_point(folder, f"sf_bl_v_{expected['bl_v']}_sample_{sample}", "sf", expected["vdd"], 85,
                        {"wwl_v": expected["vdd"], "line_v": expected["bl_v"], "snm_mv": values[sample - 1]},
                        sample=sample, bl_v=expected["bl_v"], code=6, dvt_age=0.05)
    write_log(out, name)
    return run


def trip_figures(code, trip_ns=2.0, line_v=0.15, snm=600.0, tripped=1, vdd=1.4):
    figures = {"cpu_s": 1.5, "code": code, "tripped": tripped, "wwl_start_ns": 0.8}
    if tripped:
        figures.update(trip_ns=trip_ns, line_v=line_v)
    figures.update(line_end_v=0.0, wwl_v=vdd, snm_mv=snm)
    return figures


def start_run(out, corner, trip=lambda vdd, temp, code: 2.0, line=lambda vdd, temp, code: 0.15, row=EXTRACTED_ROW):
    run = RUNS[f"start_{corner}"]
    folder = out / run.name / "spec" / "tpw"
    for p in run.points:
        t = trip(p["vdd"], p["temp"], p["code"])
        figures = trip_figures(p["code"], t, line(p["vdd"], p["temp"], p["code"]), tripped=int(t is not None),
                               vdd=p["vdd"])
        write_point(folder, f"{corner}_code_{p['code']}_temp_{p['temp']}_vdd_{p['vdd']}", corner, p["vdd"],
                    p["temp"], figures, deck=TRIP_DECK, row=row, code=p["code"], dvt_age=0.05)
    write_log(out, run.name)
    return run


def phase2_run(out, name, values, trips=None):
    run = RUNS[name]
    p = run.points[0]
    folder = out / name / "spec" / "tpw"
    for sample in range(1, run.samples + 1):
        trip = 2.0 if trips is None else trips[sample - 1]
        figures = trip_figures(6, trip or 0, 0.1 + 0.001 * sample, values[sample - 1], tripped=int(trip is not None),
                               vdd=p["vdd"])
        write_point(folder, f"sf_sample_{sample}", "sf", p["vdd"], 85, figures, sample=sample, deck=TRIP_DECK,
                    row=EXTRACTED_ROW, code=6, dvt_age=0.05)
    write_log(out, name)
    return run


def wm_run(out, name, margins, fulls):
    run = RUNS[name]
    folder = out / name / "spec" / "wm"
    for sample in range(1, run.samples + 1):
        figures = {"code0_level_v": 1.2, "flip_wwl_v": 1.0, "margin_mv": margins[sample - 1],
                   "full_margin_mv": fulls[sample - 1]}
        write_point(folder, f"{run.process}_sample_{sample}", run.process, 1.4, 0, figures, sample=sample,
                    dvt_age=0.05)
    write_log(out, name)
    return run


def alternating(mean, step, count):
    return [mean + step if k % 2 else mean - step for k in range(count)]


# ============================================================================
# Logs and headers
# ============================================================================
def test_header_of_a_sample():
    found = tpw_record.header_settings(header("sf", 1.95, 85.0, 7, bl_v=0.4, code=6, dvt_age=0.05))
    assert found == {"process": "sf", "temp": 85.0, "sample": 7, "vdd": 1.95, "bl_v": 0.4, "code": 6.0,
                     "dvt_age": 0.05}


def test_header_of_a_nominal_point_and_a_word_parameter():
    found = tpw_record.header_settings(header("tt", 1.8, 27, hammer=1, tpw=1))
    assert found["sample"] is None and found["hammer"] == 1.0 and found["tpw"] == 1.0


def test_header_without_temperature_fails():
    text = header("sf", 1.4, 85).replace(".temp 85\n", "")
    with pytest.raises(RunError, match="temperature"):
        tpw_record.header_settings(text)


def test_header_whose_switch_disagrees_with_its_sample_fails():
    text = header("sf", 1.4, 85, 3).replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0")
    with pytest.raises(RunError, match="disagree"):
        tpw_record.header_settings(text)


def test_run_log_parts():
    commit, command, output, status = tpw_record.run_log("commit abc1234\nsignoff sim x\nline\nexit 3\n")
    assert (commit, command, output, status) == ("abc1234", "signoff sim x", "line", 3)
    assert tpw_record.run_log("commit abc1234\nsignoff sim x\nline\n")[3] is None


def test_garbled_run_log_fails():
    with pytest.raises(RunError):
        tpw_record.run_log("started\nsignoff sim x\nexit 0\n")
    with pytest.raises(RunError):
        tpw_record.run_log("commit abc1234\nmake tpw\nexit 0\n")


def test_levels_of_the_sweeps():
    assert tpw_record.levels(1.4) == pytest.approx([0.1 * k for k in range(15)])
    found = tpw_record.levels(1.95)
    assert len(found) == 21 and found[-2:] == pytest.approx([1.9, 1.95])


# ============================================================================
# Reading runs
# ============================================================================
def test_sweep_known_answer(tmp_path):
    run = sweep_run(tmp_path)
    result = tpw_record.read_run(run, tmp_path)
    assert result["status"] == "complete" and result["view"] == "schematic"
    curves = tpw_record.sweep_curves([(run, result)])
    assert curves[1.4][4] == pytest.approx((0.4, 800.0))
    assert len(curves[1.4]) == 15


def test_missing_log_is_not_run(tmp_path):
    result = tpw_record.read_run(RUNS["sweep_1v4"], tmp_path)
    assert result["status"] == "not run"
    macro_result = tpw_record.read_run(RUNS["hammer_1v4"], tmp_path)
    assert macro_result["status"] == "not run" and "TPW pin" in macro_result["causes"][0]


def test_nonzero_exit_fails_even_with_figures(tmp_path):
    run = sweep_run(tmp_path)
    write_log(tmp_path, run.name, status=1, output="tpw: ngspice failed")
    result = tpw_record.read_run(run, tmp_path)
    assert result["status"] == "failed" and "exited with 1" in result["causes"][0]


def test_unfinished_run_fails(tmp_path):
    run = sweep_run(tmp_path)
    write_log(tmp_path, run.name, status=None)
    assert tpw_record.read_run(run, tmp_path)["status"] == "failed"


def test_missing_point_fails(tmp_path):
    run = sweep_run(tmp_path, skip=0.7)
    result = tpw_record.read_run(run, tmp_path)
    assert result["status"] == "failed" and "0 runs at" in result["causes"][0]


def test_point_the_run_does_not_take_fails(tmp_path):
    run = sweep_run(tmp_path, extra=0.45)
    assert tpw_record.read_run(run, tmp_path)["status"] == "failed"


def test_missing_figure_fails(tmp_path):
    run = sweep_run(tmp_path)
    log = next((tmp_path / run.name / "spec" / "tpw").glob("*")) / "command.log"
    log.write_text("wwl_v = 1.4\nline_v = 0\n")
    result = tpw_record.read_run(run, tmp_path)
    assert result["status"] == "failed" and "snm_mv" in result["causes"][0]


def test_garbled_figure_fails(tmp_path):
    run = sweep_run(tmp_path)
    log = next((tmp_path / run.name / "spec" / "tpw").glob("*")) / "command.log"
    log.write_text("wwl_v = 1.4\nline_v = 0\nsnm_mv = nan\n")
    assert tpw_record.read_run(run, tmp_path)["status"] == "failed"


def test_missing_header_fails(tmp_path):
    run = sweep_run(tmp_path)
    os.remove(next((tmp_path / run.name / "spec" / "tpw").glob("*")) / "header.spice")
    assert tpw_record.read_run(run, tmp_path)["status"] == "failed"


def test_wordline_below_full_level_fails(tmp_path):
    run = sweep_run(tmp_path, wwl=1.3)
    result = tpw_record.read_run(run, tmp_path)
    assert result["status"] == "failed" and "full level" in result["causes"][0]


def test_wrong_corner_fails(tmp_path):
    run = sweep_run(tmp_path)
    result = tpw_record.read_run(tpw_record.Run(run.name, "tpw", "sweep", "tt", run.points, 0, run.figures),
                                 tmp_path)
    assert result["status"] == "failed" and "not tt" in result["causes"][0]


def test_missing_sample_fails(tmp_path):
    run = held_run(tmp_path, "band_1v4", alternating(300, 20, 40))
    folder = tmp_path / run.name / "spec" / "tpw" / "sf_bl_v_0.8_sample_40"
    for path in folder.iterdir():
        path.unlink()
    folder.rmdir()
    assert tpw_record.read_run(run, tmp_path)["status"] == "failed"


def test_held_spread_known_answer(tmp_path):
    run = held_run(tmp_path, "held_1v4", alternating(200.0, 10.0, 200))
    result = tpw_record.read_run(run, tmp_path)
    (vdd, level, stats, count), = tpw_record.sampled_levels([(run, result)])
    sigma = statistics.stdev(alternating(200.0, 10.0, 200))
    assert (vdd, level, count) == (1.4, 0.4, "200")
    assert stats["mean"] == pytest.approx(200.0) and stats["sigma"] == pytest.approx(sigma)
    assert stats["m4s"] == pytest.approx(200.0 - 4 * sigma) and 159.8 < stats["m4s"] < 160.0


def test_trip_mode_needs_the_drawn_row_extracted(tmp_path):
    run = start_run(tmp_path, "tt", row=SCHEMATIC_ROW)
    result = tpw_record.read_run(run, tmp_path)
    assert result["status"] == "failed" and "extracted" in result["causes"][0]


def test_trip_without_its_time_fails(tmp_path):
    run = start_run(tmp_path, "tt")
    log = next((tmp_path / run.name / "spec" / "tpw").glob("*")) / "command.log"
    log.write_text(log.read_text().replace("trip_ns = 2.0\n", ""))
    assert tpw_record.read_run(run, tmp_path)["status"] == "failed"


def test_phase2_known_answer(tmp_path):
    values = alternating(150.0, 20.0, 200)
    trips = [2.0] * 199 + [None]
    run = phase2_run(tmp_path, "phase2_1v4", values, trips)
    result = tpw_record.read_run(run, tmp_path)
    assert result["status"] == "complete" and result["view"] == "extracted"
    row, = tpw_record.phase2_rows([(run, result)])
    assert row["tripped"] == 199 and row["samples"] == 200
    assert max(row["line"]) == pytest.approx(0.1 + 0.001 * 199)
    assert row["snm"]["m4s"] == pytest.approx(150.0 - 4 * statistics.stdev(values))


def test_write_margins_known_answer(tmp_path):
    run = wm_run(tmp_path, "wm_fs", alternating(220.0, 10.0, 200), alternating(390.0, 8.0, 200))
    result = tpw_record.read_run(run, tmp_path)
    row, = tpw_record.write_margins([(run, result)])
    assert row["code0"]["mean"] == pytest.approx(220.0) and row["full"]["mean"] == pytest.approx(390.0)
    assert row["full"]["m4s"] == pytest.approx(390.0 - 4 * statistics.stdev(alternating(390.0, 8.0, 200)))


def test_trip_mode_wordline_below_full_level_fails(tmp_path):
    run = phase2_run(tmp_path, "phase2_1v4", alternating(150.0, 20.0, 200))
    log = tmp_path / run.name / "spec" / "tpw" / "sf_sample_28" / "command.log"
    log.write_text(log.read_text().replace("wwl_v = 1.4\n", "wwl_v = 0.1533\n"))
    result = tpw_record.read_run(run, tmp_path)
    assert result["status"] == "failed" and "not full level" in result["causes"][0]


def test_failed_sample_keeps_the_others_as_a_failed_run(tmp_path):
    values = alternating(150.0, 20.0, 200)
    run = phase2_run(tmp_path, "phase2_1v4", values)
    (tmp_path / run.name / "spec" / "tpw" / "sf_sample_28" / "command.log").write_text(
        "tpw: ngspice failed (0): Warning: Dynamic gmin stepping failed\n")
    write_log(tmp_path, run.name, status=1, output="tpw sf ...: 1 of 200 runs failed\nNot a sign-off.")
    result = tpw_record.read_run(run, tmp_path)
    assert result["status"] == "failed"
    assert result["causes"][0] == "signoff sim exited with 1 (1 of 200 runs failed)"
    assert "sample 28 (tpw: ngspice failed" in result["causes"][1]
    row, = tpw_record.phase2_rows([(run, result)])
    kept = values[:27] + values[28:]
    assert row["count"] == "199 of 200, run failed"
    assert row["snm"]["mean"] == pytest.approx(statistics.fmean(kept))
    assert "phase2_1v4 failed" in tpw_record.verdicts([(run, result)], LIMIT)


def test_missing_sample_in_a_run_that_passed_fails(tmp_path):
    run = phase2_run(tmp_path, "phase2_1v4", alternating(150.0, 20.0, 200))
    (tmp_path / run.name / "spec" / "tpw" / "sf_sample_28" / "command.log").write_text("tpw: crashed\n")
    result = tpw_record.read_run(run, tmp_path)
    assert result["status"] == "failed" and result["groups"] is None


def macro_point(tmp_path, name, figures, **params):
    run = RUNS[name]
    p = run.points[0]
    folder = tmp_path / run.name / "spec" / run.bench
    write_point(folder, f"{run.process}_point", run.process, p["vdd"], p["temp"], figures, row=EXTRACTED_ROW,
                **params)
    write_log(tmp_path, run.name)
    return run


def test_macro_run_without_a_trip_time_fails(tmp_path):
    run = macro_point(tmp_path, "pattern_fs", {"errors": 0, "bits": 272, "code": 6, "row_extracted": 1},
                      dvt_age=0.05, tpw=1)
    result = tpw_record.read_run(run, tmp_path)
    assert result["status"] == "failed" and "trip_ns" in result["causes"][0]


def test_hammer_known_answer_and_bit_count(tmp_path):
    figures = {"errors": 0, "bits": 16, "code": 3, "row_extracted": 1, "write_ns": 1.25, "trip_ns": 2.9}
    run = macro_point(tmp_path, "hammer_1v4", figures, dvt_age=0.05, tpw=1, hammer=1)
    result = tpw_record.read_run(run, tmp_path)
    assert result["status"] == "complete" and result["view"] == "extracted"
    assert "| hammer_1v4 | hammer, sf 1.4 V 85 C | 1 | complete | 0 | 16 | 3 | 1.250 | 2.900 | - |" in \
        tpw_record.macro_table([(run, result)])
    run = macro_point(tmp_path / "b", "hammer_1v4", dict(figures, bits=272), dvt_age=0.05, tpw=1,
                      hammer=1)
    assert tpw_record.read_run(run, tmp_path / "b")["status"] == "failed"


def test_pattern_errors_are_a_problem(tmp_path):
    figures = {"errors": 2, "bits": 272, "code": 6, "row_extracted": 1, "write_ns": 1.4, "trip_ns": 3.1}
    run = macro_point(tmp_path, "pattern_fs", figures, dvt_age=0.05, tpw=1)
    result = tpw_record.read_run(run, tmp_path)
    assert tpw_record.verdicts([(run, result)], LIMIT) == ["pattern_fs read bits wrong"]


def test_probe_below_the_supply_records_its_errors_only(tmp_path):
    figures = {"errors": 5, "bits": 272, "code": 0, "row_extracted": 1, "write_ns": 9.5, "trip_ns": 6.2}
    run = macro_point(tmp_path, "low_0v912_tpw", figures, dvt_age=0.05, tpw=1)
    result = tpw_record.read_run(run, tmp_path)
    assert result["status"] == "complete"
    assert tpw_record.verdicts([(run, result)], LIMIT) == []
    assert "| low_0v912_tpw | checkerboard, tt 0.912 V | 1 | complete | 5 | 272 | 0 | 9.500 | 6.200 | - |" in \
        tpw_record.macro_table([(run, result)])
    # a probe that did not run is recorded, but is no problem either
    missing = tpw_record.read_run(RUNS["low_0v912"], tmp_path / "none")
    assert missing["status"] != "complete"
    assert tpw_record.verdicts([(RUNS["low_0v912"], missing)], LIMIT) == []


def test_single_phase_run_needs_no_trip(tmp_path):
    figures = {"errors": 0, "bits": 272, "code": 2, "row_extracted": 1, "write_ns": 1.1}
    run = macro_point(tmp_path, "pattern_tt", figures, dvt_age=0.05)
    result = tpw_record.read_run(run, tmp_path)
    assert result["status"] == "complete"
    assert "| pattern_tt | checkerboard, tt 1.8 V, single phase | 0 | complete | 0 | 272 | 2 | 1.100 | - | - |" \
        in tpw_record.macro_table([(run, result)])


# ============================================================================
# Worst cases, both orders
# ============================================================================
def test_latest_trip_both_orders():
    early, late = {"tripped": 1, "trip_ns": 1.5}, {"tripped": 1, "trip_ns": 3.25}
    assert tpw_record.latest_trip([early, late]) is late
    assert tpw_record.latest_trip([late, early]) is late


def test_no_trip_is_later_than_any_trip():
    never, late = {"tripped": 0}, {"tripped": 1, "trip_ns": 12.0}
    assert tpw_record.latest_trip([late, never]) is never
    assert tpw_record.latest_trip([never, late]) is never


def test_highest_line_both_orders():
    low, high = {"tripped": 1, "line_v": 0.11}, {"tripped": 1, "line_v": 0.31}
    assert tpw_record.highest_line([low, high]) is high
    assert tpw_record.highest_line([high, low]) is high
    with pytest.raises(RunError):
        tpw_record.highest_line([{"tripped": 0}])


def test_lowest_both_orders():
    small, large = {"m4s": 41.0}, {"m4s": 95.0}
    assert tpw_record.lowest([small, large], key=lambda e: e["m4s"]) is small
    assert tpw_record.lowest([large, small], key=lambda e: e["m4s"]) is small
    with pytest.raises(RunError):
        tpw_record.lowest([], key=lambda e: e)


def test_trip_at_the_middle_is_not_before_it():
    assert tpw_record.before({"tripped": 1, "trip_ns": 6.249}, 6.25)
    assert not tpw_record.before({"tripped": 1, "trip_ns": 6.25}, 6.25)
    assert not tpw_record.before({"tripped": 0}, 12.5)


def test_start_findings_name_the_latest_point(tmp_path):
    runs = []
    for corner in tpw_record.CORNERS:
        slow = corner == "ss"
        run = start_run(tmp_path, corner, trip=lambda vdd, temp, code, slow=slow: 7.5 if slow and vdd < 1.5 and
                        code == 0 and temp == 0 else 2.0)
        runs.append((run, tpw_record.read_run(run, tmp_path)))
    text = tpw_record.start_findings(tpw_record.start_points(runs))
    assert "7.500 ns after the rising edge, at ss 1.4 V 0 C, code 0" in text
    assert "At 40 MHz 1 of 40 points" in text and "At 20 MHz every point" in text


def test_highest_line_at_each_supply(tmp_path):
    results = []
    for corner in tpw_record.CORNERS:
        run = start_run(tmp_path, corner, line=lambda vdd, temp, code, corner=corner:
                        0.47 if corner == "fs" and vdd > 1.5 and temp == 85 and code == 6 else
                        0.33 if corner == "ff" and vdd < 1.5 and temp == 0 and code == 0 else 0.1)
        results.append((run, tpw_record.read_run(run, tmp_path)))
    text = " ".join(tpw_record.start_findings(tpw_record.start_points(results)).split())
    assert "At 1.4 V the highest 0-side line at the trip is 0.330 V, at ff 1.4 V 0 C, code 0, below" in text
    assert "At 1.95 V the highest 0-side line at the trip is 0.470 V, at fs 1.95 V 85 C, code 6, above" in text


def test_lost_state_is_named(tmp_path):
    run = sweep_run(tmp_path, "sweep_1v95", snm=lambda level: 0.0 if level > 1.55 else 900 - 500 * level)
    results = [(run, tpw_record.read_run(run, tmp_path))]
    text = " ".join(tpw_record.level_findings(tpw_record.sweep_curves(results), [], 40.0).split())
    assert "holds no 1 at 1.95 V with the line at 1.6 V or above" in text


def test_lower_write_margin_both_orders(tmp_path):
    low = wm_run(tmp_path, "wm_fs", alternating(220.0, 10.0, 200), alternating(300.0, 8.0, 200))
    high = wm_run(tmp_path, "wm_ss", alternating(240.0, 10.0, 200), alternating(400.0, 8.0, 200))
    for order in ([low, high], [high, low]):
        results = [(run, tpw_record.read_run(run, tmp_path)) for run in order]
        text = " ".join(tpw_record.record(results, LIMIT, False).split())
        assert re.search(r"lower full-level margin is 26\d\.\d mV of mean - 4 sigma, at fs", text)


# ============================================================================
# Record
# ============================================================================
def test_record_keeps_failed_and_unrun_runs(tmp_path):
    run = sweep_run(tmp_path)
    write_log(tmp_path, run.name, status=2, output="SIGNOFF ERROR: broken")
    results = [(r, tpw_record.read_run(r, tmp_path)) for r in tpw_record.RUNS]
    text = tpw_record.record(results, LIMIT, False)
    assert text.startswith("# sram16x16 two-phase write runs\n\nThis file is generated by `tools/tpw_record.py`")
    assert "| sweep_1v4 | tpw | sf |" in text and "| failed |" in text
    words = " ".join(text.split())
    assert "Run sweep_1v4 failed: signoff sim exited with 2" in words
    assert "Run hammer_1v95 was not run: it needs the TPW pin" in words
    problems = tpw_record.verdicts(results, LIMIT)
    assert "sweep_1v4 failed" in problems and "power_tt not run" in problems


def test_phase2_below_the_limit_is_a_problem(tmp_path):
    run = phase2_run(tmp_path, "phase2_1v95", alternating(60.0, 10.0, 200))
    problems = tpw_record.verdicts([(run, tpw_record.read_run(run, tmp_path))], LIMIT)
    assert problems == ["phase-II half-select at 1.95 V misses 40 mV"]


def test_no_line_starts_with_a_dash():
    text = tpw_record.wrap("word " * 14 + "mean - 4 sigma and more words after it", width=76)
    assert not any(line.startswith("-") for line in text.split("\n"))
    assert " ".join(text.split()) == " ".join(("word " * 14 + "mean - 4 sigma and more words after it").split())


def test_plot_is_drawn(tmp_path):
    run = sweep_run(tmp_path)
    held = held_run(tmp_path, "held_1v4", alternating(200.0, 10.0, 200))
    results = [(r, tpw_record.read_run(r, tmp_path)) for r in (run, held)]
    path = tmp_path / "plots" / "tpw_sweep.png"
    assert tpw_record.plot_sweep(results, path, 40.0)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_limits_come_from_the_configurations():
    assert tpw_record.limits() == {"hs": 40.0, "wm": 50.0}


def test_makefile_runs_every_recorded_run():
    text = open(os.path.join(ROOT, "Makefile")).read()
    names = set()
    for variable in ("TPW_CELL_RUNS", "TPW_MACRO_RUNS"):
        match = re.search(rf"(?m)^{variable}\s*:=((?:.*\\\n)*.*)$", text)
        names |= set(match[1].replace("\\", " ").split())
    assert names == set(RUNS)
    for name in RUNS:
        assert re.search(rf"(?m)^tpw_{name}\s*=\s*{RUNS[name].bench} --corner", text) or \
            re.search(rf"(?m)^tpw_{name}\s*=\s*{RUNS[name].bench} \$\(TPW_SF\)", text), name
