# ----------------------------------------------------------------------------
# test_flow.py   Slack, violation and Liberty reading of the flow bench
# ----------------------------------------------------------------------------

import json
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import flow  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def sections(text):
    """The corner report cut into its (corner, delay) sections, in order."""
    parts = text.split("corner ")[1:]
    return ["corner " + part for part in parts]


def with_slack(text, corner, delay, slack):
    """The report with one section's endpoint slack replaced."""
    out = []
    for part in sections(text):
        if part.startswith(f"corner {corner} {delay}\n"):
            lines = part.rstrip("\n").splitlines()
            name, required = lines[-1].rsplit(None, 4)[:2]
            required = float(required)
            arrival = required - slack if delay == "max" else required + slack
            verdict = "MET" if slack >= 0 else "VIOLATED"
            lines[-1] = f"{name}  {required:.4f}  {arrival:.4f}  {slack:.4f} ({verdict})"
            part = "\n".join(lines) + "\n\n"
        out.append(part)
    return "".join(out)


# ============================================================================
# Corner report
# ============================================================================
def test_known_report_gives_known_slacks():
    slacks = flow.corner_slacks(case("corner_slack.rpt"))
    assert slacks[("slow", "max")] == pytest.approx(3.9362)
    assert slacks[("slow_hot", "max")] == pytest.approx(4.8434)
    assert slacks[("fast", "min")] == pytest.approx(0.2909)
    assert flow.worst(slacks, "max") == (pytest.approx(3.9362), "slow")
    assert flow.worst(slacks, "min") == (pytest.approx(0.2909), "fast")


def test_worst_is_picked_in_either_order():
    text = case("corner_slack.rpt")
    reversed_text = "".join(reversed(sections(text)))
    for report in (text, reversed_text):
        assert flow.worst(flow.corner_slacks(report), "max")[1] == "slow"
    hot_worse = with_slack(text, "slow_hot", "max", 2.5)
    for report in (hot_worse, "".join(reversed(sections(hot_worse)))):
        assert flow.worst(flow.corner_slacks(report), "max") == (pytest.approx(2.5), "slow_hot")
    slow_hold_worse = with_slack(text, "slow", "min", 0.05)
    for report in (slow_hold_worse, "".join(reversed(sections(slow_hold_worse)))):
        assert flow.worst(flow.corner_slacks(report), "min") == (pytest.approx(0.05), "slow")


def test_violated_slack_reads_negative():
    report = with_slack(case("corner_slack.rpt"), "fast", "min", -0.1234)
    assert "(VIOLATED)" in report
    slacks = flow.corner_slacks(report)
    assert flow.worst(slacks, "min") == (pytest.approx(-0.1234), "fast")


def test_two_endpoints_in_a_section_keep_the_worse():
    text = case("corner_slack.rpt").replace(
        "rr_en (output)                         20.0000   15.1566    4.8434 (MET)\n",
        "rr_en (output)                         20.0000   15.1566    4.8434 (MET)\n"
        "code[0] (output)                       20.0000   18.0000    2.0000 (MET)\n")
    assert flow.corner_slacks(text)[("slow_hot", "max")] == pytest.approx(2.0)


@pytest.mark.parametrize("damage", [
    lambda t: t.replace("3.9362 (MET)", "3.9362 MET"),
    lambda t: t.replace("3.9362 (MET)", "2.9362 (MET)"),
    lambda t: t.replace("0.2909 (MET)", "0.2909 (VIOLATED)"),
    lambda t: t.replace("corner fast min", "corner fast max"),
    lambda t: t.split("corner fast min")[0],
    lambda t: t.replace("running$_SDFF_PN0_/D (sky130_fd_sc_hd__dfxtp_1)    0.1200    0.4109    0.2909 (MET)",
                        "No paths found."),
    lambda t: t + "Warning: something else\n",
    lambda t: "",
])
def test_garbled_or_short_report_fails(damage):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(damage(case("corner_slack.rpt")))


# ============================================================================
# Metrics and Liberty
# ============================================================================
def test_route_violations_add_drc_and_antenna():
    route = json.loads(case("route.json"))
    assert flow.route_violations(route) == 0
    route["detailedroute__route__drc_errors"] = 3
    route["detailedroute__antenna__violating__nets"] = 2
    assert flow.route_violations(route) == 5


@pytest.mark.parametrize("key", ["detailedroute__route__drc_errors",
                                 "detailedroute__antenna__violating__nets"])
def test_route_metric_missing_or_not_a_number_fails(key):
    route = json.loads(case("route.json"))
    route[key] = "N/A"
    with pytest.raises(flow.FlowError):
        flow.route_violations(route)
    del route[key]
    with pytest.raises(flow.FlowError):
        flow.route_violations(route)


def test_log_names_each_liberty_in_its_corner():
    read = flow.liberty_read(case("floorplan.log"))
    assert read == {"sky130_fd_sc_hd__ss_n40C_1v40.lib": "slow",
                    "sky130_fd_sc_hd__ss_100C_1v40.lib": "slow_hot",
                    "sky130_fd_sc_hd__ff_n40C_1v95.lib": "fast"}
    flow.check_liberty(read)


@pytest.mark.parametrize("damage", [
    lambda t: t.replace("-corner slow_hot", "-corner slow"),
    lambda t: t.replace("ff_n40C_1v95", "tt_025C_1v80"),
    lambda t: "\n".join(line for line in t.splitlines() if "ss_100C" not in line),
    lambda t: t + "read_liberty -corner fast /x/sky130_fd_sc_hd__ff_100C_1v95.lib\n",
])
def test_wrong_or_missing_liberty_fails(damage):
    with pytest.raises(flow.FlowError):
        flow.check_liberty(flow.liberty_read(damage(case("floorplan.log"))))


# ============================================================================
# Whole work folder
# ============================================================================
def work_folder(root):
    logs = root / "logs" / flow.STAGE
    reports = root / "reports" / flow.STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, "floorplan.log"), logs / "2_1_floorplan.log")
    shutil.copy(os.path.join(CASES, "floorplan.log"), logs / "6_report.log")
    shutil.copy(os.path.join(CASES, "report.json"), logs / "6_report.json")
    shutil.copy(os.path.join(CASES, "route.json"), logs / "5_2_route.json")
    shutil.copy(os.path.join(CASES, "corner_slack.rpt"), reports / "6_corner_slack.rpt")
    return logs, reports


def test_work_folder_gives_the_figures(tmp_path):
    work_folder(tmp_path)
    result = flow.figures(str(tmp_path))
    assert result["route_violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(3.9362)
    assert result["hold_slack_ns"] == pytest.approx(0.2909)
    assert result["cells"] == 68


def test_metrics_that_disagree_with_the_corner_report_fail(tmp_path):
    logs, _ = work_folder(tmp_path)
    final = json.loads(case("report.json"))
    final["finish__timing__hold__ws"] = 2 * final["finish__timing__hold__ws"]
    (logs / "6_report.json").write_text(json.dumps(final))
    with pytest.raises(flow.FlowError):
        flow.figures(str(tmp_path))


@pytest.mark.parametrize("name", ["6_corner_slack.rpt", "5_2_route.json", "6_report.json",
                                  "2_1_floorplan.log"])
def test_missing_file_fails(tmp_path, name):
    logs, reports = work_folder(tmp_path)
    for folder in (logs, reports):
        if (folder / name).exists():
            (folder / name).unlink()
    with pytest.raises(flow.FlowError):
        flow.figures(str(tmp_path))


def test_garbled_metrics_fail(tmp_path):
    logs, _ = work_folder(tmp_path)
    (logs / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(flow.FlowError):
        flow.figures(str(tmp_path))
