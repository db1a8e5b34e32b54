# ----------------------------------------------------------------------------
# test_stress.py   Reading the stress pattern runs
# ----------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import macro  # noqa: E402
import pattern  # noqa: E402
import stress  # noqa: E402
from runs import RunError  # noqa: E402

RUN = stress.Run("tt_1v112", "vmin_pattern")
HEADER = """* tt vdd=1.112 dvt_age=0.05
.include /pdk/sky130A/libs.tech/combined/corners/tt.spice
.temp 27
.param vdd=1.112
.param dvt_age=0.05
"""


def clock_line(period, vdd=1.112):
    cycles = [macro.Cycle() for _ in range(4)]
    return f"VCLK clk_src 0 PWL({macro.waveforms(cycles, period, vdd)['CLK']})\n"


def pattern_log(vdd, code, flipped=(), por_n=None):
    """An ngspice log of the pattern with the given (cycle, bit) reads
    inverted."""
    cycles, _ = pattern.schedule()
    lines = ["Initial Transient Solution", f"por_n {vdd if por_n is None else por_n}", ""]
    for k, cycle in enumerate(cycles):
        if cycle.check is None:
            continue
        for bit in range(4):
            level = (cycle.check >> bit) & 1 ^ ((k, bit) in flipped)
            lines.append(f"q{k}_{bit}               =  {vdd * level:e}")
    lines += [f"code{i}_v = {vdd if i < code else 0.0:e}" for i in range(7)]
    return "\n".join(lines) + "\nngspice CPU time (seconds) = 812.00\n"


def write_run(folder, errors=0, code=2, flipped=(), period=50.0, status="0", log=None):
    point = folder / RUN.name / "spec" / "pattern" / "tt_dvt_age_0.05_vdd_1.112"
    point.mkdir(parents=True)
    (point / "header.spice").write_text(HEADER)
    (point / "pattern.sp").write_text("* pattern bench, whole macro\n" + clock_line(period))
    (point / "pattern.log").write_text(log if log is not None else pattern_log(1.112, code, flipped))
    verdict = "met" if errors == 0 else "missed"
    text = ["commit 9cdacad",
            "signoff sim signoff/sram.toml pattern --corner tt --at dvt_age=0.05 --at vdd=1.112 "
            "--out build/stress/tt_1v112",
            f"pattern tt vdd=1.112 dvt_age=0.05: cpu_s=812, code={code}, bits=272, errors={errors}",
            f"row pattern_aged, {verdict} on the schematic: {errors} bit errors (at most 0) at tt vdd=1.112 "
            "dvt_age=0.05"]
    if status is not None:
        text.append(f"exit {status}")
    (folder / f"{RUN.name}.log").write_text("\n".join(text) + "\n")


def test_clean_run_passes(tmp_path):
    write_run(tmp_path)
    result = stress.read_run(RUN, tmp_path)
    assert result["verdict"] == "pass"
    assert result["commit"] == "9cdacad"
    assert result["settings"] == {"process": "tt", "vdd": 1.112, "temp": 27.0, "dvt_age": 0.05}
    assert result["period"] == 50.0
    assert result["figures"] == {"cpu_s": 812.0, "code": 2.0, "bits": 272.0, "errors": 0.0}
    assert result["code_pins"] == "2"
    assert result["wrong"] == ([], 0, 0)
    assert result["por_n_start"] == pytest.approx(1.112)


def test_wrong_reads_are_named_with_their_direction(tmp_path):
    cycles, _ = pattern.schedule()
    reads = [k for k, cycle in enumerate(cycles) if cycle.check is not None]
    # the first read is address 0 of the checkerboard (0000); the last is
    # address 63 of the inverse on row 15 (0000 as well, from row 15, group 3)
    first, last = reads[0], reads[-1]
    assert cycles[first].check == 0 and cycles[last].address == 63
    one_read = cycles[reads[1]]
    assert one_read.address == 1 and one_read.check == 0b1111
    flipped = {(first, 2), (reads[1], 0), (reads[1], 3)}
    write_run(tmp_path, errors=3, flipped=flipped, status="1")
    result = stress.read_run(RUN, tmp_path)
    assert result["verdict"] == "fail"
    wrong, zero_as_one, one_as_zero = result["wrong"]
    assert (zero_as_one, one_as_zero) == (1, 2)
    assert [(number, address, expected, read) for number, _, address, expected, read in wrong] == [
        (1, 0, 0b0000, 0b0100), (2, 1, 0b1111, 0b0110)]
    text = " ".join(stress.run_findings(RUN, result))
    assert "2 of 68 reads came back wrong, 1 bits as 1 for 0 and 2 as 0 for 1" in text
    assert "address 1, row 0, expected 1111, read 0110" in text
    assert "rows not met: pattern_aged" in text.lower()


def test_a_25_ns_clock_is_read_from_the_deck(tmp_path):
    assert stress.clock_period(clock_line(25.0)) == 25.0
    assert stress.clock_period(clock_line(50.0)) == 50.0
    write_run(tmp_path, period=25.0)
    assert stress.read_run(RUN, tmp_path)["period"] == 25.0


def test_garbled_clock_fails():
    with pytest.raises(RunError):
        stress.clock_period("* no clock\n")
    with pytest.raises(RunError):
        stress.clock_period("VCLK clk_src 0 PWL(0.000n 1.8 25.000n)\n")
    with pytest.raises(RunError):
        stress.clock_period("VCLK clk_src 0 PWL(0 1.8 25e-9 1.8 25.1e-9 0)\n")
    # rises at 25, 50 and 90 ns
    uneven = ("VCLK clk_src 0 PWL(0n 1.8 25n 1.8 25.1n 0 40n 0 40.1n 1.8 50n 1.8 50.1n 0 80n 0 80.1n 1.8 "
              "90n 1.8 90.1n 0)\n")
    with pytest.raises(RunError):
        stress.clock_period(uneven)


def test_unfinished_run_fails(tmp_path):
    write_run(tmp_path, status=None)
    result = stress.read_run(RUN, tmp_path)
    assert result["verdict"] == "fail"
    assert "had not ended" in result["causes"][0]


def test_missing_run_is_not_run(tmp_path):
    assert stress.read_run(RUN, tmp_path) == {"verdict": "not run"}


def test_nonzero_exit_fails_even_with_clean_figures(tmp_path):
    write_run(tmp_path, status="1")
    assert stress.read_run(RUN, tmp_path)["verdict"] == "fail"


def test_missing_measure_fails(tmp_path):
    log = pattern_log(1.112, 2).replace("q85_0 ", "q85_x ")
    write_run(tmp_path, log=log)
    result = stress.read_run(RUN, tmp_path)
    assert result["verdict"] == "fail"
    assert "no measures" in result["causes"][0]


def test_code_that_is_no_thermometer_is_shown_as_levels():
    values = {name: 0.0 for name in pattern.CODE_NAMES}
    values["code3_v"] = 1.0
    assert stress.code_pins(values, 1.0) == "none (CODE pins at 0.00, 0.00, 0.00, 1.00, 0.00, 0.00, 0.00 V)"
    values["code0_v"] = values["code1_v"] = values["code2_v"] = 1.0
    assert stress.code_pins(values, 1.0) == "4"
    del values["code6_v"]
    with pytest.raises(RunError):
        stress.code_pins(values, 1.0)


def test_garbled_logs_fail():
    with pytest.raises(RunError):
        stress.run_log("signoff sim x\nexit 0\n")
    with pytest.raises(RunError):
        stress.run_log("commit 9cdacad\nmake: nothing\n")
    assert stress.run_log("commit 9cdacad\nsignoff sim a b\nline\nexit 1\n") == (
        "9cdacad", "signoff sim a b", "line", 1)
    with pytest.raises(RunError):
        stress.settings(HEADER.replace(".temp 27\n", ""))
    with pytest.raises(RunError):
        stress.settings(HEADER.replace("vdd=1.112\n", "vdd=fast\n"))
    with pytest.raises(RunError):
        stress.initial_por_n("por_n\n")


def test_record_lists_every_run(tmp_path):
    write_run(tmp_path)
    results = [(run, stress.read_run(run, tmp_path)) for run in stress.RUNS]
    text = stress.record(results)
    assert "| tt_1v112 | vmin_pattern | tt | 1.112 | 27 | 50 | 50 ns (20 MHz) | 9cdacad |" in text
    assert "| tt_1v112 | 0 | 272 | 2 | 812 | pass |" in text
    assert "| ss_25ns | - | - | - | - | not run |" in text
    assert "ss_25ns was not run." in text


def test_codes_are_set_against_the_50_ns_codes(tmp_path):
    runs = [stress.Run("ss_25ns", "pattern_40mhz"), stress.Run("sf_25ns", "pattern_40mhz")]
    settings = {"ss": {"process": "ss", "vdd": 1.4, "temp": 0.0, "dvt_age": 0.05},
                "sf": {"process": "sf", "vdd": 1.4, "temp": 85.0, "dvt_age": 0.05}}

    def results(ss_code, sf_code):
        return [(run, {"verdict": "pass", "settings": settings[run.name[:2]], "period": 25.0,
                       "figures": {"code": float(code)}}) for run, code in zip(runs, (ss_code, sf_code))]

    same = stress.findings(results(6, 3), "pattern_40mhz")
    assert "code 6 at ss and code 3 at sf" in same
    assert "reached the same code at each corner" in " ".join(same.split())
    # one step off at sf, in either direction
    assert "reached a different code" in " ".join(stress.findings(results(6, 4), "pattern_40mhz").split())
    assert "reached a different code" in " ".join(stress.findings(results(6, 2), "pattern_40mhz").split())
    failed = results(6, 3)
    failed[1][1]["verdict"] = "fail"
    text = " ".join(stress.findings(failed, "pattern_40mhz").split())
    assert text.startswith("1 of the 2 runs of `make pattern_40mhz` did not pass")
    assert "code 6 at ss." in text


def test_errors_must_agree_with_the_reads(tmp_path):
    cycles, _ = pattern.schedule()
    last = [k for k, cycle in enumerate(cycles) if cycle.check is not None][-1]
    # the bench says 0 errors, but its log has one bit of the last read wrong
    write_run(tmp_path, errors=0, flipped={(last, 1)})
    result = stress.read_run(RUN, tmp_path)
    assert result["verdict"] == "fail"
    assert result["causes"] == ["the log's reads give 1 bit errors against the bench's 0"]


def test_run_without_ngspice_log_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / RUN.name / "spec" / "pattern" / "tt_dvt_age_0.05_vdd_1.112" / "pattern.log").unlink()
    result = stress.read_run(RUN, tmp_path)
    assert result["verdict"] == "fail" and result["causes"] == ["ngspice left no log"]


def test_a_target_judges_only_its_own_runs(tmp_path, monkeypatch):
    write_run(tmp_path)
    record = tmp_path / "stress.md"
    monkeypatch.setattr(stress, "RUNS", [RUN, stress.Run("ss_25ns", "pattern_40mhz")])

    def main(*target):
        monkeypatch.setattr(sys, "argv", ["stress.py", "--out", str(tmp_path), "--record", str(record), *target])
        return stress.main()

    # tt_1v112 passed and ss_25ns was not run
    assert main("--target", "vmin_pattern") == 0
    assert "ss_25ns was not run" in record.read_text()
    assert main("--target", "pattern_40mhz") == 1
    assert main() == 1
    (tmp_path / "tt_1v112.log").unlink()
    assert main("--target", "vmin_pattern") == 1
