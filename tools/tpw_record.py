#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tpw_record.py   Record of the two-phase write runs
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import runs  # noqa: E402
import macro  # noqa: E402

OUT = runs.ROOT / "build" / "tpw"
RECORD = runs.ROOT / "doc" / "tpw.md"
PLOT = runs.ROOT / "doc" / "plots" / "tpw_sweep.png"
CONFIG = runs.ROOT / "signoff" / "sram.toml"
NUMBER = runs.NUMBER

TRIP_LEVEL_V = 0.4
SHIFT_V = 0.05
SUPPLIES = (1.4, 1.95)
CORNERS = ("tt", "ss", "ff", "fs", "sf")
# Middle of the CLK-high write phase at 40 and 20 MHz
MIDDLES_NS = ((40, 6.25), (20, 12.5))
# A point's setting matches its expected value within this
SETTING_TOLERANCE = 1e-6
# The driver's full level is VDD, so a butterfly's WWL off by more than this
# means that the deck did not run it at full level.
FULL_LEVEL_TOLERANCE_V = 0.01

# A held lobe below this is a lost state
LOST_MV = 0.5

MACRO_REASON = ("it needs the TPW pin in sram16x16 and in the pattern and power benches, "
                "which are not yet in place")


class RecordError(runs.RunError):
    pass


# ============================================================================
# Runs
# ============================================================================
@dataclass
class Run:
    name: str
    bench: str
    part: str
    process: str
    points: list
    samples: int = 0
    figures: tuple = ()
    macro: bool = False
    about: str = ""
    # below the specification's supply: its errors are a result, not a miss
    probe: bool = False


def grid(**axes):
    """Every combination of the given settings, as a list of dicts."""
    points = [{}]
    for name, values in axes.items():
        points = [dict(point, **{name: value}) for point in points for value in values]
    return points


def levels(vdd):
    """The sweep's 0-side line levels: 0 to VDD in 0.1 V steps, and VDD."""
    found = [round(0.1 * step, 1) for step in range(int(round(vdd * 10)) + 1) if 0.1 * step <= vdd + 1e-9]
    return found if math.isclose(found[-1], vdd) else found + [vdd]


HELD = ("wwl_v", "line_v", "snm_mv")
TRIP = ("code", "tripped", "wwl_start_ns", "wwl_v", "snm_mv")
WM = ("code0_level_v", "flip_wwl_v", "margin_mv", "full_margin_mv")
# held and trip modes at the half-select corner
SF = {"temp": [85], "dvt_age": [SHIFT_V]}
START = {"vdd": list(SUPPLIES), "temp": [0, 85], "code": [0, 6], "dvt_age": [SHIFT_V]}
WRITE = {"vdd": [1.4], "temp": [0], "dvt_age": [SHIFT_V]}
# The macro benches print the time from the CLK edge to TRIP only in the
# two-phase mode, so trip_ns is what shows that TPW was high.
PATTERN = ("errors", "bits", "code", "row_extracted", "write_ns", "trip_ns")
SINGLE = ("errors", "bits", "code", "row_extracted", "write_ns")
POWER = ("p_mw", "code", "trip_ns")
BITS = {"hammer": 16, "checkerboard": 272}
MACRO = {"dvt_age": [SHIFT_V], "tpw": [1]}
TT = {"temp": [27], "dvt_age": [SHIFT_V]}

RUNS = [
    Run("phase2_1v4",  "tpw", "phase2", "sf", grid(vdd=[1.4], code=[6], **SF), 200, TRIP,
        about="phase-II half-select, 1.4 V"),
    Run("phase2_1v95", "tpw", "phase2", "sf", grid(vdd=[1.95], code=[6], **SF), 200, TRIP,
        about="phase-II half-select, 1.95 V (the CI row's setting)"),
    Run("wm_ss",       "wm",  "wm",     "ss", grid(**WRITE), 200, WM, about="write margin, ss"),
    Run("wm_fs",       "wm",  "wm",     "fs", grid(**WRITE), 200, WM, about="write margin, fs"),
    Run("held_1v4",    "tpw", "held",   "sf", grid(vdd=[1.4], bl_v=[TRIP_LEVEL_V], **SF), 200, HELD,
        about="held lobe at the trip level, 1.4 V"),
    Run("held_1v95",   "tpw", "held",   "sf", grid(vdd=[1.95], bl_v=[TRIP_LEVEL_V], **SF), 200, HELD,
        about="held lobe at the trip level, 1.95 V"),
    Run("band_1v4",    "tpw", "held",   "sf", grid(vdd=[1.4], bl_v=[0.6, 0.8], **SF), 40, HELD,
        about="sigma band, 1.4 V"),
    Run("band_1v95",   "tpw", "held",   "sf", grid(vdd=[1.95], bl_v=[0.8, 1.0], **SF), 40, HELD,
        about="sigma band, 1.95 V"),
    *[Run(f"start_{corner}", "tpw", "start", corner, grid(**START), 0, TRIP, about=f"phase-II start, {corner}")
      for corner in CORNERS],
    Run("sweep_1v4",   "tpw", "sweep",  "sf", grid(vdd=[1.4], bl_v=levels(1.4), **SF), 0, HELD,
        about="trip level sweep, 1.4 V"),
    Run("sweep_1v95",  "tpw", "sweep",  "sf", grid(vdd=[1.95], bl_v=levels(1.95), **SF), 0, HELD,
        about="trip level sweep, 1.95 V"),
    Run("hammer_1v4",  "pattern", "pattern", "sf", grid(vdd=[1.4], temp=[85], hammer=[1], **MACRO),
        0, PATTERN, True, "hammer, sf 1.4 V 85 C"),
    Run("hammer_1v95", "pattern", "pattern", "sf", grid(vdd=[1.95], temp=[85], hammer=[1], **MACRO),
        0, PATTERN, True, "hammer, sf 1.95 V 85 C"),
    Run("pattern_fs",  "pattern", "pattern", "fs", grid(vdd=[1.4], temp=[0], **MACRO),
        0, PATTERN, True, "checkerboard, fs 1.4 V 0 C"),
    Run("power_tt",    "power",   "power",   "tt", grid(vdd=[1.8], temp=[27], **MACRO),
        0, POWER, True, "supply power, tt 20 MHz"),
    Run("pattern_tt",  "pattern", "pattern", "tt", grid(vdd=[1.8], **TT),
        0, SINGLE, True, "checkerboard, tt 1.8 V, single phase"),
    Run("pattern_tt_tpw", "pattern", "pattern", "tt", grid(vdd=[1.8], temp=[27], **MACRO),
        0, PATTERN, True, "checkerboard, tt 1.8 V"),
    Run("low_1v012_tpw", "pattern", "pattern", "tt", grid(vdd=[1.012], temp=[27], **MACRO),
        0, PATTERN, True, "checkerboard, tt 1.012 V", probe=True),
    Run("low_0v912",   "pattern", "pattern", "tt", grid(vdd=[0.912], **TT),
        0, SINGLE, True, "checkerboard, tt 0.912 V, single phase", probe=True),
    Run("low_0v912_tpw", "pattern", "pattern", "tt", grid(vdd=[0.912], temp=[27], **MACRO),
        0, PATTERN, True, "checkerboard, tt 0.912 V", probe=True),
]


# ============================================================================
# Reading one run
# ============================================================================
def run_log(text):
    """(commit, command, signoff's output, exit status) of a kept run log.
    The exit status is None while the run has not ended."""
    lines = text.rstrip("\n").split("\n")
    commit = re.fullmatch(r"commit ([0-9a-f]{7,40})", lines[0].strip())
    if not commit:
        raise RecordError(f"the run log starts with {lines[0][:60]!r}, not a commit")
    if len(lines) < 2 or " sim " not in lines[1]:
        raise RecordError("the run log names no signoff sim command")
    status = re.fullmatch(r"exit (\d+)", lines[-1].strip())
    if not status:
        return commit[1], lines[1], "\n".join(lines[2:]), None
    return commit[1], lines[1], "\n".join(lines[2:-1]), int(status[1])


def header_settings(text):
    """Process, supply, temperature, sample number and parameters that
    signoff gave one point, from its header.spice."""
    process = re.search(r"/corners/(\w+)\.spice", text)
    temp = re.search(rf"(?m)^\.temp\s+({NUMBER})\s*$", text)
    if not process or not temp:
        raise RecordError("the header gives no " + ("process" if not process else "temperature"))
    first = text.split("\n", 1)[0]
    sample = re.search(r"\bsample (\d+)\s*$", first)
    switch = re.search(r"(?m)^\.param\s+MC_MM_SWITCH\s*=\s*(\d)\s*$", text)
    if not switch:
        raise RecordError("the header does not say whether mismatch is on")
    if (switch[1] == "1") != bool(sample):
        raise RecordError("the header's mismatch switch and its sample number disagree")
    settings = {"process": process[1], "temp": runs.number(temp[1], "temperature"),
                "sample": int(sample[1]) if sample else None}
    for name, value in re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*(\S+)\s*$", text):
        if name.startswith(("MC_", "corner_", "process_", "mismatch_")):
            continue
        try:
            settings[name] = runs.number(value, name)
        except runs.RunError:
            settings[name] = value
    if "vdd" not in settings:
        raise RecordError("the header gives no supply")
    return settings


def matches(settings, expected):
    for name, value in expected.items():
        found = settings.get(name)
        if isinstance(value, str) or isinstance(found, str):
            if found != value:
                return False
        elif found is None or abs(found - value) > SETTING_TOLERANCE:
            return False
    return True


def point_folders(folder, bench):
    found = sorted(path for path in (Path(folder) / "spec" / bench).glob("*") if path.is_dir())
    if not found:
        raise RecordError(f"no point folders under {folder}/spec/{bench}")
    return found


def read_point(path, names):
    """Settings and figures of one point folder; every named figure must be
    there."""
    header = Path(path) / "header.spice"
    log = Path(path) / "command.log"
    if not header.exists():
        raise RecordError(f"{path.name} has no header.spice")
    if not log.exists():
        raise RecordError(f"{path.name} has no command.log")
    settings = header_settings(header.read_text())
    figures = runs.log_figures(log.read_text())
    missing = [name for name in names if name not in figures]
    if missing:
        raise RecordError(f"{path.name} printed no {', '.join(missing)}")
    return settings, figures


def deck_view(path):
    """"extracted" where the point's deck places the drawn row and its
    netlist holds it extracted, else "schematic"."""
    decks = [deck.read_text() for deck in Path(path).glob("*.sp")]
    if not decks:
        raise RecordError(f"{path.name} holds no deck")
    if not any(re.search(r"(?m)\s+row16\s*$", deck) for deck in decks):
        return "schematic"
    return macro_view(path)


def macro_view(path):
    """The drawn row's view in a point's netlist."""
    try:
        return macro.drawn_row_view(str(Path(path) / "cells.spice"))
    except (macro.BenchError, OSError) as error:
        raise RecordError(f"{path.name}: {error}") from None


def group_points(run, points, partial=False):
    """The run's points in the order of run.points, each a list of figure
    dicts (one a sample). A point that the run was not meant to have is an
    error, and so is a missing point or sample unless `partial`."""
    groups = [[] for _ in run.points]
    for path, settings, figures in points:
        if settings["process"] != run.process:
            raise RecordError(f"{path.name} ran at {settings['process']}, not {run.process}")
        found = [k for k, expected in enumerate(run.points) if matches(settings, expected)]
        if len(found) != 1:
            raise RecordError(f"{path.name} matches {len(found)} of the run's settings, one expected")
        if (settings["sample"] is None) != (run.samples == 0):
            raise RecordError(f"{path.name} is " + ("a nominal point" if settings["sample"] is None
                                                     else "a mismatch sample") + ", which the run does not take")
        groups[found[0]].append(dict(figures, sample=settings["sample"]))
    for expected, group in zip(run.points, groups):
        if partial:
            continue
        wanted = max(run.samples, 1)
        if len(group) != wanted:
            raise RecordError(f"{len(group)} runs at {setting_text(expected)}, {wanted} expected")
        if run.samples and sorted(entry["sample"] for entry in group) != list(range(1, run.samples + 1)):
            raise RecordError(f"the samples at {setting_text(expected)} are not 1 to {run.samples}")
    return groups


def setting_text(expected):
    return " ".join(f"{name}={value:g}" if not isinstance(value, str) else f"{name}={value}"
                    for name, value in expected.items())


def check_figures(run, groups):
    """Bench-level checks of the printed figures."""
    for expected, group in zip(run.points, groups):
        for entry in group:
            where = setting_text(expected)
            if run.part in ("sweep", "held", "start", "phase2"):
                if abs(entry["wwl_v"] - expected["vdd"]) > FULL_LEVEL_TOLERANCE_V:
                    raise RecordError(f"WWL at {entry['wwl_v']:g} V, not full level, at {where}")
            if run.part in ("sweep", "held"):
                if abs(entry["line_v"] - expected["bl_v"]) > SETTING_TOLERANCE:
                    raise RecordError(f"the line was held at {entry['line_v']:g} V at {where}")
            if run.part in ("start", "phase2"):
                if entry["code"] != expected["code"]:
                    raise RecordError(f"phase I ran at code {entry['code']:g} at {where}")
                if entry["tripped"] not in (0, 1):
                    raise RecordError(f"tripped is {entry['tripped']:g} at {where}")
                if entry["tripped"] and not {"trip_ns", "line_v"} <= entry.keys():
                    raise RecordError(f"a trip with no time or line level at {where}")
            if run.part == "pattern":
                bits = BITS["hammer" if expected.get("hammer") else "checkerboard"]
                if entry["bits"] != bits:
                    raise RecordError(f"the bench checked {entry['bits']:g} bits, {bits} expected")
                if entry["row_extracted"] != 1:
                    raise RecordError("the bench did not simulate the drawn row extracted")


def failure_line(text):
    """The first line of signoff's output that names a failure, else its
    last line."""
    counted = re.search(r"\b(\d+ of \d+ runs failed)", text)
    if counted:
        return counted[1]
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    named = [line for line in lines if re.search(r"fail|error", line, re.IGNORECASE)]
    return shortened((named or lines or ["no output"])[0], 120)


def shortened(text, length):
    return text if len(text) <= length else text[:length].rstrip(" ;:,") + " ..."


def broken_point(path):
    """A short description of a point that printed no figures."""
    try:
        sample = header_settings((path / "header.spice").read_text())["sample"]
    except (runs.RunError, OSError):
        sample = None
    name = f"sample {sample}" if sample else path.name
    try:
        first = shortened((path / "command.log").read_text().strip().split("\n", 1)[0], 80)
    except OSError:
        first = "no command.log"
    return f"{name} ({first})"


def read_run(run, out=OUT):
    """Everything that the record says of one run. A run that ended with a
    failure is still read, and the points that printed their figures are
    kept as a partial result, never as a complete one."""
    log_path = Path(out) / f"{run.name}.log"
    if not log_path.exists():
        reason = MACRO_REASON if run.macro else f"there is no {log_path.name} in {runs.relative(out)}"
        return {"status": "not run", "causes": [reason]}
    commit, command, text, status = run_log(log_path.read_text())
    result = {"commit": commit, "command": command, "causes": [], "groups": None, "view": None, "broken": []}
    if status is None:
        result["causes"].append("signoff sim had not ended when the record was written")
        result["status"] = "failed"
        return result
    partial = status != 0
    if partial:
        result["causes"].append(f"signoff sim exited with {status} ({failure_line(text)})")

    try:
        folders = point_folders(Path(out) / run.name, run.bench)
        points = []
        for path in folders:
            try:
                points.append((path, *read_point(path, run.figures)))
            except RecordError:
                if not partial:
                    raise
                result["broken"].append(broken_point(path))
        result["groups"] = group_points(run, points, partial)
        check_figures(run, result["groups"])
        views = {macro_view(path) if run.macro else deck_view(path) for path, *_ in points}
        if len(views) != 1:
            raise RecordError("the points of the run differ in view")
        result["view"] = views.pop()
        if run.part in ("start", "phase2") and result["view"] != "extracted":
            raise RecordError("the trip-mode deck does not hold the drawn row extracted")
        missed = sorted(name for name, row in runs.rows(text).items()
                        if row["status"] in ("missed", "not measured"))
        if run.part in ("pattern", "power") and missed:
            result["causes"].append("rows not met: " + ", ".join(missed))
    except (runs.RunError, OSError) as error:
        result["causes"].append(str(error))
        result["groups"] = None
    if result["broken"]:
        count = len(result["broken"])
        result["causes"].append(f"{count} point{'s' if count > 1 else ''} printed no figures: "
                                + ", ".join(result["broken"][:4]) + (", ..." if len(result["broken"]) > 4 else ""))
    result["status"] = "failed" if result["causes"] else "complete"
    return result


# ============================================================================
# Figures
# ============================================================================
def spread(group, name):
    return runs.spread([entry[name] for entry in group])


def lowest(entries, key):
    """The entry with the lowest key; ties keep the first."""
    entries = list(entries)
    if not entries:
        raise RecordError("nothing to pick the lowest of")
    return min(entries, key=key)


def latest_trip(points):
    """The point whose phase II starts last. A point that never trips keeps
    phase I for the whole phase, so it counts as later than any trip."""
    points = list(points)
    if not points:
        raise RecordError("no start points")
    return max(points, key=lambda point: math.inf if not point["tripped"] else point["trip_ns"])


def highest_line(points):
    """The tripped point with the highest 0-side line at the trip."""
    tripped = [point for point in points if point["tripped"]]
    if not tripped:
        raise RecordError("no point tripped")
    return max(tripped, key=lambda point: point["line_v"])


def before(point, middle_ns):
    """Whether phase II starts before the middle of the write phase."""
    return bool(point["tripped"]) and point["trip_ns"] < middle_ns


def results_of(results, part):
    return [(run, result) for run, result in results if run.part == part]


def readable(results, part):
    """Complete runs, and failed runs whose good points were read."""
    return [(run, result) for run, result in results_of(results, part) if result.get("groups")]


def count_text(count, wanted, result):
    """A sample count, marked where the run did not complete."""
    if result["status"] == "complete":
        return str(count)
    return f"{count} of {wanted}, run failed"


def sweep_curves(results):
    """{supply: [(level, SNM)]} of the nominal sweeps."""
    curves = {}
    for run, result in readable(results, "sweep"):
        points = [(expected["bl_v"], group[0]["snm_mv"])
                  for expected, group in zip(run.points, result["groups"]) if group]
        curves[run.points[0]["vdd"]] = sorted(points)
    return curves


def sampled_levels(results):
    """[(supply, level, spread, sample count text)] of the held-mode
    mismatch runs."""
    found = []
    for run, result in readable(results, "held"):
        for expected, group in zip(run.points, result["groups"]):
            if len(group) > 1:
                found.append((expected["vdd"], expected["bl_v"], spread(group, "snm_mv"),
                              count_text(len(group), run.samples, result)))
    return sorted(found, key=lambda item: (item[0], item[1]))


def phase2_rows(results):
    rows = []
    for run, result in readable(results, "phase2"):
        group = result["groups"][0]
        if len(group) < 2:
            continue
        tripped = [entry for entry in group if entry["tripped"]]
        rows.append({"run": run, "vdd": run.points[0]["vdd"], "code": run.points[0]["code"],
                     "samples": len(group), "count": count_text(len(group), run.samples, result),
                     "tripped": len(tripped),
                     "trip": [entry["trip_ns"] for entry in tripped],
                     "line": [entry["line_v"] for entry in tripped],
                     "snm": spread(group, "snm_mv")})
    return rows


def start_points(results):
    points = []
    for run, result in readable(results, "start"):
        for expected, group in zip(run.points, result["groups"]):
            if group:
                points.append(dict(group[0], process=run.process, vdd=expected["vdd"], temp=expected["temp"],
                                   code=expected["code"]))
    order = {corner: k for k, corner in enumerate(CORNERS)}
    return sorted(points, key=lambda p: (order[p["process"]], p["vdd"], p["temp"], p["code"]))


def write_margins(results):
    rows = []
    for run, result in readable(results, "wm"):
        group = result["groups"][0]
        if len(group) < 2:
            continue
        rows.append({"run": run, "process": run.process, "samples": len(group),
                     "count": count_text(len(group), run.samples, result),
                     "code0": spread(group, "margin_mv"), "full": spread(group, "full_margin_mv"),
                     "flip": spread(group, "flip_wwl_v")})
    return rows


def limits(config=CONFIG, locked=runs.LIMITS):
    """The phase-II row's and the write margin's lower bounds on mean - 4
    sigma."""
    return {"hs": runs.goal_minimum("tpw_hs_m4s_sf_mv", config),
            "wm": runs.goal_minimum("wm_m4s_ss_mv", locked)}


# ============================================================================
# Plot
# ============================================================================
def plot_sweep(results, path, limit_mv):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    curves = sweep_curves(results)
    sampled = sampled_levels(results)
    if not curves and not sampled:
        return False
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for index, vdd in enumerate(SUPPLIES):
        colour = f"C{index}"
        if vdd in curves:
            level, snm = zip(*curves[vdd])
            axis.plot(level, snm, color=colour, label=f"{vdd:g} V, nominal")
        points = [(level, stats) for supply, level, stats, _ in sampled if supply == vdd]
        if points:
            axis.plot([p[0] for p in points], [p[1]["mean"] for p in points], "o", color=colour,
                      markersize=4, label=f"{vdd:g} V, sample mean")
            axis.plot([p[0] for p in points], [p[1]["m4s"] for p in points], "v", color=colour,
                      markersize=5, label=f"{vdd:g} V, mean - 4 sigma")
    axis.axhline(limit_mv, color="grey", linestyle="--", linewidth=1)
    axis.axvline(TRIP_LEVEL_V, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("0-side write bitline (V)")
    axis.set_ylabel("held-lobe SNM (mV)")
    axis.set_title("Half-select at full WWL, sf 85 C, 50 mV", fontsize=9)
    axis.set_ylim(bottom=0)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    return True


# ============================================================================
# Record
# ============================================================================
def number_text(value, digits=3):
    return f"{value:.{digits}f}".rstrip("0").rstrip(".")


def mv(value):
    return f"{value:.1f}"


def runs_table(results):
    lines = ["| Run | Bench | Corner | What | Samples | View | Commit | Status |",
             "|-----|-------|--------|------|---------|------|--------|--------|"]
    for run, result in results:
        view = {"extracted": "drawn row extracted", "schematic": "schematic"}.get(result.get("view"), "-")
        samples = str(run.samples) if run.samples else "nominal"
        lines.append(f"| {run.name} | {run.bench} | {run.process} | {run.about} | {samples} | {view} | "
                     f"{result.get('commit', '-')} | {result['status']} |")
    return "\n".join(lines)


def causes_text(results, parts):
    """Sentences on the runs of these parts that did not complete."""
    sentences = []
    for run, result in results:
        if run.part not in parts or result["status"] == "complete":
            continue
        cause = "; ".join(result["causes"]) if result["causes"] else "no cause was given"
        if result["status"] == "not run":
            sentences.append(f"Run {run.name} was not run: {cause}.")
        else:
            sentences.append(f"Run {run.name} failed: {cause}." + (
                " Its figures here come from the points that printed them, marked as from a failed run."
                if result.get("groups") else " Its figures are left out."))
    return " ".join(sentences)


def sweep_table(curves):
    found = sorted({level for points in curves.values() for level, _ in points})
    header = "| 0-side line (V) | " + " | ".join(f"{vdd:g} V (mV)" for vdd in SUPPLIES) + " |"
    lines = [header, "|" + "---|" * (len(SUPPLIES) + 1)]
    for level in found:
        cells = []
        for vdd in SUPPLIES:
            value = dict(curves.get(vdd, [])).get(level)
            cells.append(mv(value) if value is not None else "-")
        lines.append(f"| {number_text(level, 2)} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def sampled_table(sampled, limit_mv):
    lines = ["| VDD (V) | 0-side line (V) | Samples | Mean (mV) | Sigma (mV) | Mean - 4 sigma (mV) | "
             f"Limit {limit_mv:g} mV |",
             "|---------|-----------------|---------|-----------|------------|---------------------|-------|"]
    for vdd, level, stats, count in sampled:
        verdict = "met" if stats["m4s"] >= limit_mv else "missed"
        lines.append(f"| {vdd:g} | {number_text(level, 2)} | {count} | {mv(stats['mean'])} | "
                     f"{mv(stats['sigma'])} | {mv(stats['m4s'])} | {verdict} |")
    return "\n".join(lines)


def level_findings(curves, sampled, limit_mv):
    sentences = []
    at_trip = [(vdd, stats) for vdd, level, stats, _ in sampled if math.isclose(level, TRIP_LEVEL_V)]
    if at_trip:
        parts = [f"{mv(stats['m4s'])} mV at {vdd:g} V" for vdd, stats in at_trip]
        sentences.append(f"At the trip level of {TRIP_LEVEL_V:g} V the held lobe keeps " + " and ".join(parts)
                         + " of mean - 4 sigma.")
        if len(at_trip) > 1:
            vdd, stats = lowest(at_trip, key=lambda item: item[1]["m4s"])
            sentences.append(f"The lower is at {vdd:g} V.")
    for vdd in SUPPLIES:
        holding = [level for supply, level, stats, _ in sampled if supply == vdd and stats["m4s"] >= limit_mv]
        failing = [level for supply, level, stats, _ in sampled if supply == vdd and stats["m4s"] < limit_mv]
        if holding or failing:
            text = f"At {vdd:g} V"
            if holding:
                text += f" the highest sampled level that meets {limit_mv:g} mV is {max(holding):g} V"
            if failing:
                text += (" and" if holding else "") + f" the lowest that misses it is {min(failing):g} V"
            sentences.append(text + ".")
        if vdd in curves:
            level, value = curves[vdd][-1]
            sentences.append(f"With the line at {level:g} V, the single-phase stress at full level, the "
                             f"nominal lobe is {mv(value)} mV at {vdd:g} V.")
            lost = [level for level, value in curves[vdd] if value < LOST_MV]
            if lost:
                sentences.append(f"The nominal cell holds no 1 at {vdd:g} V with the line at {min(lost):g} V "
                                 "or above in the sweep.")
    return " ".join(sentences)


def phase2_table(rows, limit_mv):
    lines = ["| VDD (V) | Code | Samples | Tripped | Trip, mean / latest (ns) | Line at trip, mean / highest (V) | "
             "Mean (mV) | Sigma (mV) | Mean - 4 sigma (mV) | Limit |",
             "|---------|------|---------|---------|--------------------------|----------------------------------|"
             "-----------|------------|---------------------|-------|"]
    for row in rows:
        trip = (f"{sum(row['trip']) / len(row['trip']):.3f} / {max(row['trip']):.3f}" if row["trip"] else "-")
        line = (f"{sum(row['line']) / len(row['line']):.3f} / {max(row['line']):.3f}" if row["line"] else "-")
        stats = row["snm"]
        verdict = "met" if stats["m4s"] >= limit_mv else "missed"
        lines.append(f"| {row['vdd']:g} | {row['code']:g} | {row['count']} | {row['tripped']} | {trip} | {line} | "
                     f"{mv(stats['mean'])} | {mv(stats['sigma'])} | {mv(stats['m4s'])} | {limit_mv:g} mV, "
                     f"{verdict} |")
    return "\n".join(lines)


def start_table(points):
    heads = " | ".join(f"Before {middle:g} ns ({rate} MHz)" for rate, middle in MIDDLES_NS)
    lines = [f"| Corner | VDD (V) | Temperature (C) | Code | WWL at half VDD (ns) | Trip (ns) | "
             f"Line at trip (V) | {heads} |",
             "|--------|---------|-----------------|------|----------------------|-----------|"
             "------------------|" + "---|" * len(MIDDLES_NS)]
    for point in points:
        trip = f"{point['trip_ns']:.3f}" if point["tripped"] else "no trip"
        line = f"{point['line_v']:.3f}" if point["tripped"] else "-"
        marks = " | ".join("yes" if before(point, middle) else "no" for _, middle in MIDDLES_NS)
        lines.append(f"| {point['process']} | {point['vdd']:g} | {point['temp']:g} | {point['code']:g} | "
                     f"{point['wwl_start_ns']:.3f} | {trip} | {line} | {marks} |")
    return "\n".join(lines)


def where(point):
    return f"{point['process']} {point['vdd']:g} V {point['temp']:g} C, code {point['code']:g}"


def start_findings(points):
    if not points:
        return ""
    sentences = []
    latest = latest_trip(points)
    if latest["tripped"]:
        sentences.append(f"The latest trip is {latest['trip_ns']:.3f} ns after the rising edge, at {where(latest)}.")
    else:
        untripped = [point for point in points if not point["tripped"]]
        sentences.append(f"{len(untripped)} points did not trip inside the bench's window, the first at "
                         f"{where(untripped[0])}, so they keep the single-phase write there.")
    for vdd in SUPPLIES:
        try:
            high = highest_line([point for point in points if math.isclose(point["vdd"], vdd)])
        except RecordError:
            continue
        side = "above" if high["line_v"] > TRIP_LEVEL_V else "below"
        sentences.append(f"At {vdd:g} V the highest 0-side line at the trip is {high['line_v']:.3f} V, at "
                         f"{where(high)}, {side} the {TRIP_LEVEL_V:g} V level of section 2.")
    for rate, middle in MIDDLES_NS:
        late = [point for point in points if not before(point, middle)]
        if late:
            sentences.append(f"At {rate} MHz {len(late)} of {len(points)} points start phase II after the "
                             f"middle of the write phase ({middle:g} ns).")
        else:
            sentences.append(f"At {rate} MHz every point starts phase II before the middle of the write phase "
                             f"({middle:g} ns).")
    return " ".join(sentences)


def margin_table(rows, limit_mv):
    lines = ["| Corner | Samples | Flip WWL, mean (V) | Code 0, mean / sigma / mean - 4 sigma (mV) | "
             "Full level, mean / sigma / mean - 4 sigma (mV) | Limit |",
             "|--------|---------|--------------------|--------------------------------------------|"
             "------------------------------------------------|-------|"]
    for row in rows:
        code0, full = row["code0"], row["full"]
        verdict = "met" if full["m4s"] >= limit_mv else "missed"
        lines.append(f"| {row['process']} | {row['count']} | {row['flip']['mean']:.4f} | "
                     f"{mv(code0['mean'])} / {mv(code0['sigma'])} / {mv(code0['m4s'])} | "
                     f"{mv(full['mean'])} / {mv(full['sigma'])} / {mv(full['m4s'])} | "
                     f"{limit_mv:g} mV, {verdict} |")
    return "\n".join(lines)


def macro_table(results):
    lines = ["| Run | What | TPW | Status | Errors | Bits | Code | Write (ns) | Trip (ns) | Power (mW) |",
             "|-----|------|-----|--------|--------|------|------|------------|-----------|------------|"]
    for run, result in results_of(results, "pattern") + results_of(results, "power"):
        figures = result["groups"][0][0] if result.get("groups") and result["groups"][0] else {}

        def cell(name, form="{:.0f}"):
            return form.format(figures[name]) if name in figures else "-"
        tpw = 1 if "trip_ns" in run.figures else 0
        lines.append(f"| {run.name} | {run.about} | {tpw} | {result['status']} | {cell('errors')} | "
                     f"{cell('bits')} | {cell('code')} | {cell('write_ns', '{:.3f}')} | "
                     f"{cell('trip_ns', '{:.3f}')} | {cell('p_mw', '{:.4f}')} |")
    return "\n".join(lines)


INTRODUCTION = """\
# sram16x16 two-phase write runs

This file is generated by `tools/tpw_record.py` from the runs that `make tpw`
leaves in `build/tpw/`, and is rewritten by each run of that target.

## 1. Runs

With TPW high, a write runs the selected WWL at the searched code (phase I)
until both timing columns (`cells/tpw_column.spice`) have seen their write
bitlines fall, then TRIP turns every leg off and the WWL goes to full level
(phase II) to the end of the write phase. A half-selected cell then sees full
WWL with its 0-side write bitline wherever its own discharge left it. The
`tpw` bench has two modes. In held mode it takes the butterfly of a core cell
at full WWL with its 0-side bitline held at a given level (schematic). In trip
mode it runs phase I of one sample on the drawn row, extracted, with the
decoder's gates, the timing columns and a column load, and takes the
half-selected cell's butterfly at full WWL with its line held where it stood at
the trip. The SNM is the held lobe's largest square. Every run takes a
50 mV shift, and mismatch runs use signoff's fixed seeds.

The runs are listed below with the commit checked out when each started.
Files not yet committed at that time are not named by it. Each run keeps its
folder in `build/tpw/NAME` and its command and output in `build/tpw/NAME.log`.

{runs_table}
"""


def record(results, limit, plotted):
    text = INTRODUCTION.format(runs_table=runs_table(results))

    text += "\n## 2. Trip level\n\n"
    text += ("The trip level is set from the held lobe at full WWL against the 0-side bitline at sf, 85 C, "
             "50 mV, at both ends of the supply range (held mode, schematic). The held-mode deck does not "
             "read the code that the row sets for its mismatch runs. The nominal sweeps give the lobe with "
             "nominal devices, as follows.\n\n")
    curves = sweep_curves(results)
    sampled = sampled_levels(results)
    text += (sweep_table(curves) if curves else "No sweep completed.") + "\n\n"
    text += ("Mismatch runs at the chosen level and above it give the following spread. A 40-sample sigma "
             "is known to about 11 %.\n\n")
    text += (sampled_table(sampled, limit["hs"]) if sampled else "No mismatch run completed.") + "\n\n"
    text += level_findings(curves, sampled, limit["hs"]) + "\n"
    text += causes_text(results, ("sweep", "held")) + "\n"
    if plotted:
        text += ("\nThe plot below shows the nominal curves, the sample means and mean - 4 sigma at the "
                 f"sampled levels, the {limit['hs']:g} mV limit (dashed) and the trip level (dotted).\n\n"
                 "![Held-lobe SNM against the 0-side bitline](plots/tpw_sweep.png)\n")

    text += "\n## 3. Phase-II half-select\n\n"
    text += ("Each sample runs phase I at code 6 on the drawn row, extracted in place, at sf 85 C with a "
             "50 mV shift, and takes the half-selected cell's butterfly at full WWL with its 0-side line "
             "where it stood at the trip. A sample that does not trip keeps the line high, the "
             "single-phase stress. The 1.95 V run has the settings of the CI row tpw_hs_mean_sf, and the "
             "1.4 V run the same row at the other end of the supply range.\n\n")
    rows = phase2_rows(results)
    text += (phase2_table(rows, limit["hs"]) if rows else "No phase-II run completed.") + "\n\n"
    text += causes_text(results, ("phase2",)) + "\n"

    text += "\n## 4. Start of phase II\n\n"
    text += ("Phase I was run with nominal devices and a 50 mV shift at every corner, at 1.4 and 1.95 V, "
             "0 and 85 C, and codes 0 and 6 (trip mode, drawn row extracted). Times run from CLK at half "
             "VDD. The bench's window ends 12.5 ns after the edge, so a trip later than that is shown as "
             "no trip.\n\n")
    points = start_points(results)
    text += (start_table(points) if points else "No start run completed.") + "\n\n"
    text += start_findings(points) + " " + causes_text(results, ("start",)) + "\n"

    text += "\n## 5. Write margin in phase II\n\n"
    text += ("Phase II writes at full level, so its write margin is VDD less the cell's flip voltage, "
             "since the driver's code-7 level equals VDD at every corner. The wm bench prints it beside "
             "the code-0 margin from the same samples, writing into the aged state (schematic, 1.4 V 0 C, "
             f"50 mV). The limit is the specification's {limit['wm']:g} mV on mean - 4 sigma.\n\n")
    margins = write_margins(results)
    text += (margin_table(margins, limit["wm"]) if margins else "No write-margin run completed.") + "\n\n"
    if margins:
        worst = lowest(margins, key=lambda row: row["full"]["m4s"])
        text += (f"The lower full-level margin is {mv(worst['full']['m4s'])} mV of mean - 4 sigma, at "
                 f"{worst['process']}. ")
    text += causes_text(results, ("wm",)) + "\n"

    text += "\n## 6. Macro runs\n\n"
    text += ("The whole macro with TPW = 1 is run for a hammer of 16 writes to one word with its row read "
             "back at sf 1.4 V and 1.95 V 85 C, the checkerboard pattern at fs 1.4 V 0 C on the extracted "
             "row, and the supply power at tt at 20 MHz, each with a 50 mV shift. A two-phase run counts "
             "only where the bench prints the trip time, which it does only with TPW high. The "
             "checkerboard at tt runs in both modes, for the first write's time (CLK edge to the written "
             "node at half supply), and at 1.012 and 0.912 V, below the specification's supply, where "
             "wrong bits are a result and not a miss. Those runs start with the power-on reset released "
             "by the deck's initial state.\n\n")
    text += macro_table(results) + "\n\n"
    text += causes_text(results, ("pattern", "power")) + "\n"

    text += "\n## 7. Not covered\n\n"
    text += ("The held-mode runs hold the 0-side line at a fixed level, while in the macro it keeps "
             "falling through phase II, so they bound the stress from above. The trip-mode bench places "
             "one drawn row with a merged column load, not the whole array, and the start of phase II was "
             "run with nominal devices only. The write's time is taken for one cell of the first write after the "
             "search, in the macro runs of section 6 only.\n")

    blocks = [block.strip() for block in re.split(r"\n\s*\n", text) if block.strip()]
    return "\n\n".join(block if block.startswith(("#", "|", "!")) else wrap(block) for block in blocks) + "\n"


def wrap(text, width=78):
    """Text in lines of at most `width`. A lone dash stays with the word
    before it, since a line that starts with one is a list item, and a unit
    stays with its number."""
    words = []
    for word in text.split():
        unit = re.fullmatch(r"(mV|V|ns|C|mW|MHz)[.,)]?", word) and words and re.search(r"\d$", words[-1])
        if (word == "-" or unit) and words:
            words[-1] += "\0" + word
        else:
            words.append(word)
    lines, line = [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return "\n".join(lines + [line] if line else lines).replace("\0", " ")


def verdicts(results, limit):
    """Names of what did not complete or missed its limit."""
    problems = [f"{run.name} {result['status']}" for run, result in results
                if result["status"] != "complete" and not run.probe]
    for vdd, level, stats, _ in sampled_levels(results):
        if math.isclose(level, TRIP_LEVEL_V) and stats["m4s"] < limit["hs"]:
            problems.append(f"held lobe at {vdd:g} V misses {limit['hs']:g} mV")
    for row in phase2_rows(results):
        if row["snm"]["m4s"] < limit["hs"]:
            problems.append(f"phase-II half-select at {row['vdd']:g} V misses {limit['hs']:g} mV")
    for row in write_margins(results):
        if row["full"]["m4s"] < limit["wm"]:
            problems.append(f"full-level write margin at {row['process']} misses {limit['wm']:g} mV")
    for run, result in readable(results, "pattern"):
        if run.probe:
            continue
        if result["groups"][0] and result["groups"][0][0]["errors"] != 0:
            problems.append(f"{run.name} read bits wrong")
    return problems


def main():
    parser = argparse.ArgumentParser(description="Record of the two-phase write runs")
    parser.add_argument("--out", default=str(OUT), help="folder of the runs")
    parser.add_argument("--record", default=str(RECORD), help="record to write")
    parser.add_argument("--plot", default=str(PLOT), help="plot to draw")
    options = parser.parse_args()

    limit = limits()
    results = []
    for run in RUNS:
        try:
            results.append((run, read_run(run, options.out)))
        except (runs.RunError, OSError) as error:
            results.append((run, {"status": "failed", "causes": [f"the run is unreadable: {error}"]}))
    plotted = plot_sweep(results, options.plot, limit["hs"])
    Path(options.record).write_text(record(results, limit, plotted))
    print(runs_table(results))
    problems = verdicts(results, limit)
    if problems:
        print(f"tpw: {len(problems)} problems: {'; '.join(problems)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
