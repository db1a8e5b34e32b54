#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stress.py   Record of the pattern runs off the locked corners
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import runs  # noqa: E402
import macro  # noqa: E402
import pattern  # noqa: E402

OUT = runs.ROOT / "build" / "stress"
RECORD = runs.ROOT / "doc" / "stress.md"
BITS = 272
VIEW = "schematic with the drawn row extracted in place"
NUMBER = runs.NUMBER


@dataclass
class Run:
    name: str
    target: str


RUNS = [
    Run("tt_1v112", "vmin_pattern"),
    Run("tt_1v012", "vmin_pattern"),
    Run("ss_25ns", "pattern_40mhz"),
    Run("sf_25ns", "pattern_40mhz"),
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
        raise runs.RunError(f"the run log starts with {lines[0][:60]!r}, not a commit")
    if len(lines) < 2 or " sim " not in lines[1]:
        raise runs.RunError("the run log names no signoff sim command")
    status = re.fullmatch(r"exit (\d+)", lines[-1].strip())
    if not status:
        return commit[1], lines[1], "\n".join(lines[2:]), None
    return commit[1], lines[1], "\n".join(lines[2:-1]), int(status[1])


def settings(header):
    """Process, supply (V), temperature (C) and shift (V) that signoff gave
    a run, from its header.spice."""
    found = {}
    patterns = {"process": r"/corners/(\w+)\.spice", "vdd": rf"(?m)^\.param\s+vdd\s*=\s*({NUMBER})\s*$",
                "temp": rf"(?m)^\.temp\s+({NUMBER})\s*$", "dvt_age": rf"(?m)^\.param\s+dvt_age\s*=\s*({NUMBER})\s*$"}
    for name, expression in patterns.items():
        match = re.search(expression, header)
        if not match:
            raise runs.RunError(f"the header gives no {name}")
        found[name] = match[1] if name == "process" else runs.number(match[1], name)
    return found


def clock_period(deck):
    """CLK period in ns of a macro deck. A kit inverter drives CLK, so each
    fall of its source is a rising edge."""
    match = re.search(r"(?m)^VCLK\s+\S+\s+0\s+PWL\(([^)]*)\)\s*$", deck)
    if not match:
        raise runs.RunError("the deck has no CLK source")
    words = match[1].split()
    if not words or len(words) % 2 or not all(t.endswith("n") for t in words[::2]):
        raise runs.RunError("the CLK source is not a list of (ns, volts) points")
    points = [(runs.number(t[:-1], "CLK time"), runs.number(v, "CLK level"))
              for t, v in zip(words[::2], words[1::2])]
    rises = [t0 for (t0, v0), (_, v1) in zip(points, points[1:]) if v1 < v0]
    steps = [later - earlier for earlier, later in zip(rises, rises[1:])]
    if not steps:
        raise runs.RunError("the CLK source has fewer than two rising edges")
    if max(steps) - min(steps) > 1e-6:
        raise runs.RunError(f"the clock period varies from {min(steps):g} to {max(steps):g} ns")
    return steps[0]


def initial_por_n(log):
    """POR_N in volts at the start of the transient, from ngspice's initial
    solution."""
    match = re.search(rf"(?m)^por_n\s+({NUMBER})\s*$", log)
    if not match:
        raise runs.RunError("the log gives no initial POR_N")
    return float(match[1])


def read_words(values, vdd):
    """(read number, cycle, address, expected word, read word) of every read
    of the pattern, from the bench's Q measures."""
    cycles, _ = pattern.schedule()
    return [(number, *word) for number, word in enumerate(macro.read_words(values, cycles, vdd), 1)]


def wrong_reads(words):
    """The reads that came back wrong, with the bits that read 1 for 0 and
    0 for 1."""
    wrong = [entry for entry in words if entry[3] != entry[4]]
    zero_as_one = sum(bin(~expected & read & 15).count("1") for *_, expected, read in wrong)
    one_as_zero = sum(bin(expected & ~read & 15).count("1") for *_, expected, read in wrong)
    return wrong, zero_as_one, one_as_zero


def code_pins(values, vdd):
    """The searched code, or the CODE pin levels where they are no
    thermometer code."""
    try:
        return str(pattern.searched_code(values, vdd))
    except KeyError as error:
        raise runs.RunError(f"no measure {error}") from None
    except macro.BenchError:
        return "none (CODE pins at " + ", ".join(f"{values[name]:.2f}" for name in pattern.CODE_NAMES) + " V)"


def point_folder(folder):
    """The one point folder of a pattern run."""
    found = [path for path in (Path(folder) / "spec" / "pattern").glob("*") if path.is_dir()]
    if len(found) != 1:
        raise runs.RunError(f"{len(found)} point folders under {folder}/spec/pattern, one expected")
    return found[0]


def read_run(run, out=OUT):
    """Everything that the record says of one run."""
    log_path = Path(out) / f"{run.name}.log"
    if not log_path.exists():
        return {"verdict": "not run"}
    commit, command, text, status = run_log(log_path.read_text())
    result = {"commit": commit, "command": command, "figures": {}, "causes": []}
    point = point_folder(Path(out) / run.name)
    result["settings"] = settings((point / "header.spice").read_text())
    result["period"] = clock_period((point / "pattern.sp").read_text())
    vdd = result["settings"]["vdd"]

    if status is None:
        result["causes"].append("signoff sim had not ended when the record was written")
    else:
        try:
            figures = runs.nominal_figures(text, "pattern")
            result["figures"] = next(iter(figures.values()))
        except runs.RunError as error:
            result["causes"].append(f"the bench gave no figures: {error}")
        missed = sorted(name for name, row in runs.rows(text).items()
                        if row["status"] in ("missed", "not measured"))
        if missed:
            result["causes"].append("rows not met: " + ", ".join(missed))

    log = point / "pattern.log"
    if status is not None and not log.exists():
        result["causes"].append("ngspice left no log")
    elif status is not None:
        text = log.read_text()
        result["por_n_start"] = initial_por_n(text)
        cycles, _ = pattern.schedule()
        names = macro.read_measures(cycles, result["period"])[1] + pattern.CODE_NAMES
        try:
            values = macro.measured(text, names)
        except macro.BenchError as error:
            result["causes"].append(f"ngspice gave no measures: {error}")
        else:
            result["code_pins"] = code_pins(values, vdd)
            result["wrong"] = wrong_reads(read_words(values, vdd))
            counted = sum(result["wrong"][1:])
            if "errors" in result["figures"] and counted != result["figures"]["errors"]:
                result["causes"].append(f"the log's reads give {counted} bit errors against the bench's "
                                        f"{result['figures']['errors']:g}")

    figures = result["figures"]
    passed = (status == 0 and not result["causes"] and figures.get("bits") == BITS
              and figures.get("errors") == 0)
    result["verdict"] = "pass" if passed else "fail"
    return result


# ============================================================================
# Record
# ============================================================================
def number_text(value, digits=3):
    return f"{value:.{digits}f}".rstrip("0").rstrip(".")


def figure_text(figures, name, form="{:g}"):
    return form.format(figures[name]) if name in figures else "-"


def runs_table(results):
    lines = ["| Run | Make target | Corner | VDD (V) | Temperature (C) | Shift (mV) | Clock | Commit |",
             "|-----|-------------|--------|---------|-----------------|------------|-------|--------|"]
    for run, result in results:
        if "settings" not in result:
            lines.append(f"| {run.name} | {run.target} | - | - | - | - | - | {result['verdict']} |")
            continue
        found = result["settings"]
        clock = f"{number_text(result['period'])} ns ({number_text(1000 / result['period'], 1)} MHz)"
        lines.append(f"| {run.name} | {run.target} | {found['process']} | {number_text(found['vdd'])} | "
                     f"{number_text(found['temp'], 1)} | {number_text(found['dvt_age'] * 1000, 1)} | "
                     f"{clock} | {result['commit']} |")
    return "\n".join(lines)


def results_table(results):
    lines = ["| Run | Errors | Bits | Code | CPU (s) | Verdict |",
             "|-----|--------|------|------|---------|---------|"]
    for run, result in results:
        figures = result.get("figures", {})
        code = figure_text(figures, "code", "{:.0f}")
        if code == "-" and "code_pins" in result:
            code = result["code_pins"]
        lines.append(f"| {run.name} | {figure_text(figures, 'errors', '{:.0f}')} | "
                     f"{figure_text(figures, 'bits', '{:.0f}')} | {code} | "
                     f"{figure_text(figures, 'cpu_s', '{:.0f}')} | {result['verdict']} |")
    return "\n".join(lines)


def run_findings(run, result):
    """Sentences on one run that did not pass: what failed, the reads, the
    code and the reset's state as far as the logs give them."""
    if result["verdict"] == "not run":
        return [f"{run.name} was not run."]
    sentences = [cause[0].upper() + cause[1:] + "." for cause in result["causes"]]
    if "por_n_start" in result:
        sentences.append(f"POR_N started at {number_text(result['por_n_start'])} V, released by the deck's "
                         "initial conditions.")
    if "code_pins" in result:
        sentences.append(f"The CODE pins read {result['code_pins']} at the end of the search.")
        if result["code_pins"] in [str(code) for code in range(1, 7)]:
            sentences.append("The search therefore ran and ended with the controller out of reset.")
        elif result["code_pins"] == "0":
            sentences.append("Code 0 is left alike by a reset that held the controller, by a search cut "
                             "short by TM and by a search that stepped down to code 0.")
    if "wrong" in result:
        wrong, zero_as_one, one_as_zero = result["wrong"]
        if wrong:
            listed = ", ".join(f"read {number} (address {address}, row {address >> 2}, "
                               f"expected {expected:04b}, read {read:04b})"
                               for number, _, address, expected, read in wrong[:6])
            more = f", and {len(wrong) - 6} more" if len(wrong) > 6 else ""
            sentences.append(f"{len(wrong)} of 68 reads came back wrong, {zero_as_one} bits as 1 for 0 and "
                             f"{one_as_zero} as 0 for 1: {listed}{more}.")
        else:
            sentences.append("Every read came back right.")
    return sentences


# Codes of the pattern bench at 50 ns and 50 mV at the corners' own supplies
# in the CI run of commit b8531fc
CI_CODES = {"tt": 2, "ss": 6, "ff": 0, "fs": 6, "sf": 3}

INTRODUCTION = """\
# sram16x16 stress runs

## 1. Runs

The transistor pattern bench (`benches/pattern.py`) was run below the
specification's lowest supply and at the datasheet's fastest clock, outside
CI. The bench simulates the whole macro with its controller, the drawn row
extracted in place in every row of the array and the other blocks from their
schematics. A run starts with the power-on reset released by the deck's
initial conditions, runs the level search with TM, writes and reads back a
checkerboard over all 64 words and then its inverse on row 15, 272 bits in
all. Every cell is aged by 50 mV for the value that it is written to.

`make vmin_pattern` runs the bench at tt at 1.112 V, the lowest supply that
the model bench gives at typical (CI run of commit b8531fc), and 0.1 V below
it. The model's figure covers only the cells' half-select and code-0 write
margins, so these runs take the decoder, sense, controller and clock phases
below 1.4 V. `make pattern_40mhz` runs the bench with a 25 ns clock (40 MHz)
at ss and sf at their own 1.4 V, through the bench's `period_ns` parameter
(`--at period_ns=25`). Every clock edge, input move and sample time of the
deck scales with the period, the search included. Each run keeps its folder
in `build/stress/NAME` and its command and output in `build/stress/NAME.log`.
This record is written by `tools/stress.py` from those files.

The runs are listed in the following table, with the commit checked out when
each started. The 25 ns runs used the bench's `period_ns` parameter before it
was committed. With the parameter unset the bench writes the same deck as at
that commit. The view of every run is the {view}.

{runs_table}

## 2. Results

A run passes when the bench ran to its end, checked 272 bits and read none of
them wrong. The code is the one that the search left on the CODE pins, and
the CPU time is that of the ngspice run.

{results_table}
"""

LOW_SUPPLY = """\
## 3. Supply below 1.4 V

{findings}

Each run is one sample with nominal devices and a 50 mV shift. It shows that
the decoder, sense, controller and clock phases work at these supplies, and
it is not a yield. The model's 1.112 V is the supply at which 272 bits with
mismatch still reach a 99 % pattern yield, set by the write at code 0, and
these runs neither confirm nor move it.

The searches of these runs ran below 1.4 V, although the datasheet allows TM
high only with VDD between 1.4 and 1.95 V. A part searched in that range keeps
its code when the supply is lowered (code 2 at tt, 1.8 V), and no run below
1.4 V wrote at such a code or at code 0.
"""

RESET = """\
## 4. Power-on reset below 1.4 V

The power-on reset releases between 1.08 and 1.23 V at the locked corners
(1.15 to 1.17 V at tt). A scratch deck of the reset alone, ramped from 0 V to
1.012 V and to 1.112 V in 1 us and in 10 ms at the five locked corners, kept
POR_N below 0.1 mV after every ramp to 1.012 V. After the ramps to 1.112 V
the reset released at ff and sf (85 C) and stayed asserted at tt, ss and fs.

The pattern deck starts with the reset already released by its initial
conditions, which a part powered up to 1.012 V never reaches, nor one powered
up to 1.112 V at tt, ss or fs. Such a part holds POR_N low, its controller
stays reset with CODE at 0, and a TM rise starts no search. Reads and writes
are not gated by the reset and run at code 0, the lowest write-wordline
level, which no run below 1.4 V has simulated. The results of section 3
therefore hold only for a part whose reset was released at a higher supply.
The released reset stays released down to its re-arm level of 0.63 to 0.91 V,
so a supply lowered to 1.012 V after release keeps it released, as in these
runs.
"""

FAST_CLOCK = """\
## 5. Clock at 40 MHz

{findings}

At 25 ns each phase of the cycle is halved. The write bitlines and read
bitlines precharge while CLK is low (12.5 ns, less the two delay cells after
the falling edge before the precharge returns), the write pulse and the read
run while CLK is high (12.5 ns), and each replica disturb lasts one period
(25 ns). The runs save only Q and CODE, so the slack left in each phase was
not measured. The read access at ss, 1.4 V, 0 C is 2.54 ns (read bench,
extracted row, CI run of commit b8531fc) against the 12.5 ns high phase.
"""

NOT_COVERED = """\
## 6. Not covered

Each point was run once, without mismatch samples and at the corner's
temperature only. The runs below 1.4 V are at tt only and the 25 ns runs at
ss and sf only. A real supply ramp and the reset's release were not simulated
on the macro, and no run below 1.4 V wrote at code 0.
"""


def condition(run, result):
    found = result["settings"]
    if run.target == "vmin_pattern":
        return f"{number_text(found['vdd'])} V"
    return found["process"]


def findings(results, target):
    """Outcome and codes of one target's runs against the CI codes at 50 ns."""
    chosen = [(run, result) for run, result in results if run.target == target]
    ran = [(run, result) for run, result in chosen if result["verdict"] == "pass"]
    sentences = []
    if len(ran) == len(chosen):
        sentences.append(f"Every run of `make {target}` read all 272 bits right.")
    else:
        sentences.append(f"{len(chosen) - len(ran)} of the {len(chosen)} runs of `make {target}` did not "
                         "pass (section 2).")
    if not ran:
        return wrap(" ".join(sentences))
    codes = [(condition(run, result), int(result["figures"]["code"]), result["settings"]["process"])
             for run, result in ran]
    sentences.append("The search ended at " + " and ".join(f"code {code} at {where}" for where, code, _ in codes)
                     + ".")
    references = dict.fromkeys(process for *_, process in codes)
    sentences.append("At 50 ns and the corner's own supply, the CI run of commit b8531fc ended at "
                     + " and ".join(f"code {CI_CODES[process]} at {process}" for process in references) + ".")
    if target == "vmin_pattern" and all(code > 0 for _, code, _ in codes):
        sentences.append("CODE reads 0 while the reset is held, so the reset stayed released through each "
                         "search.")
    if target == "vmin_pattern" and all(code == 6 for _, code, _ in codes):
        sentences.append("Code 6 is the highest code that a search leaves, reached when the replica row holds "
                         "at full level and only the guard step is taken off. The half-select margin at a "
                         "fixed code grows as the supply falls (the datasheet, section 8), which is why the "
                         "replica no longer flips.")
    if target == "pattern_40mhz":
        same = all(code == CI_CODES[process] for _, code, process in codes)
        sentences.append("The search with its disturbs halved to 25 ns therefore "
                         + ("reached the same code at each corner." if same else "reached a different code."))
    return wrap(" ".join(sentences))


def record(results):
    """The text of the record."""
    text = INTRODUCTION.format(view=VIEW, runs_table=runs_table(results), results_table=results_table(results))
    failed = [(run, result) for run, result in results if result["verdict"] != "pass"]
    if failed:
        text += "\nThe runs that did not pass are described below from their logs.\n"
        for run, result in failed:
            text += f"\n### {run.name}\n\n" + wrap(" ".join(run_findings(run, result))) + "\n"
    text += "\n" + LOW_SUPPLY.format(findings=findings(results, "vmin_pattern"))
    text += "\n" + RESET
    text += "\n" + FAST_CLOCK.format(findings=findings(results, "pattern_40mhz"))
    text += "\n" + NOT_COVERED
    blocks = [block.strip() for block in re.split(r"\n\s*\n", text) if block.strip()]
    return "\n\n".join(block if block.startswith(("#", "|")) else wrap(block) for block in blocks) + "\n"


def wrap(text, width=78):
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return "\n".join(lines + [line] if line else lines)


def main():
    parser = argparse.ArgumentParser(description="Record of the stress pattern runs")
    parser.add_argument("--out", default=str(OUT), help="folder of the runs")
    parser.add_argument("--record", default=str(RECORD), help="record to write")
    parser.add_argument("--target", choices=sorted({run.target for run in RUNS}),
                        help="judge only this make target's runs; the others are still recorded")
    options = parser.parse_args()

    results = []
    for run in RUNS:
        try:
            results.append((run, read_run(run, options.out)))
        except (runs.RunError, OSError) as error:
            results.append((run, {"verdict": "fail", "causes": [f"the run is unreadable: {error}"],
                                  "figures": {}}))
    Path(options.record).write_text(record(results))
    print(results_table(results))
    failed = [run.name for run, result in results
              if result["verdict"] != "pass" and options.target in (None, run.target)]
    if failed:
        print(f"stress: {len(failed)} runs did not pass: {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
