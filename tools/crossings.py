#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py   Shortest benches at the corner crossings
# ----------------------------------------------------------------------------

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import runs  # noqa: E402

OUT = runs.ROOT / "build" / "crossings"
AGED = (("dvt_age", 0.05),)
SAMPLES = 40


@dataclass
class Case:
    corner: str
    bench: str
    at: tuple = ()
    samples: int = 0
    figure: str = ""
    goal: str = ""
    name: str = field(init=False)

    def __post_init__(self):
        self.name = f"{self.corner}_{self.bench}"


# ============================================================================
# Cases
# ============================================================================
# Mismatch cases take 40 samples where the locked rows take 200.
CASES = [
    # slow, cold, low supply, passives high
    Case("ss", "wwl_driver"),
    Case("ss", "keeper"),
    Case("ss", "read"),
    Case("ss", "hs_snm", AGED, SAMPLES, "snm_mv", "hs_snm_m4s_ss_mv"),
    Case("ss", "wm", AGED, SAMPLES, "margin_mv", "wm_m4s_ss_mv"),
    Case("ss", "monitor"),

    # fast, hot, low supply, passives low
    Case("ff_low_supply", "wwl_driver"),
    Case("ff_low_supply", "keeper"),
    Case("ff_low_supply", "read"),
    Case("ff_low_supply", "hs_snm", AGED, SAMPLES, "snm_mv", "hs_snm_m4s_ff_mv"),
    Case("ff_low_supply", "wm", AGED, SAMPLES, "margin_mv", "wm_m4s_ss_mv"),
    Case("ff_low_supply", "monitor"),
    Case("ff_low_supply", "por"),

    # half-select and write corners at low supply
    Case("sf", "hs_snm", AGED, SAMPLES, "snm_mv", "hs_snm_m4s_sf_mv"),
    Case("sf", "monitor"),
    Case("fs", "wm", AGED, SAMPLES, "margin_mv", "wm_m4s_ss_mv"),
    Case("fs", "pattern", AGED),

    # passives against the other transistor extreme
    Case("ff_passives_high", "wwl_driver"),
    Case("ff_passives_high", "keeper"),
    Case("ff_passives_high", "read"),
    Case("ss_passives_low", "wwl_driver"),
    Case("ss_passives_low", "keeper"),
    Case("ss_passives_low", "read"),
    Case("ff_passives_high", "por"),
    Case("ss_passives_low", "por"),
]


def argv_of(case, cores=1):
    return runs.command(case.bench, case.corner, OUT / case.name, case.at, case.samples, cores)


def log_of(case):
    return OUT / f"{case.name}.log"


# ============================================================================
# Judging one case
# ============================================================================
def judge(case, text, out):
    """Figures and verdict of one finished case. signoff's own row verdicts
    are taken as printed; a mismatch case adds mean - 4 sigma against the
    locked goal that its bench feeds."""
    rows = runs.rows(text)
    figures = {}
    if case.samples:
        ranges = dict(runs.bench_lines(text, case.bench)[0][1])
        spread = runs.spread(runs.sample_values(out, case.bench, case.figure))
        minimum = runs.goal_minimum(case.goal)
        figures.update({name: value for name, value in ranges.items() if name != "cpu_s"})
        figures[f"{case.figure} mean"] = f"{spread['mean']:.1f}"
        figures[f"{case.figure} sigma"] = f"{spread['sigma']:.1f}"
        figures[f"{case.figure} mean - 4 sigma"] = f"{spread['m4s']:.1f} (goal >= {minimum:g})"
        goal_met = spread["m4s"] >= minimum
    else:
        lines = runs.nominal_figures(text, case.bench)
        if len(lines) != 1:
            raise runs.RunError(f"{case.name}: {len(lines)} settings where one was run")
        figures.update({name: f"{value:g}" for name, value in next(iter(lines.values())).items()
                        if name != "cpu_s"})
        goal_met = True
    missed = sorted(name for name, row in rows.items() if row["status"] in ("missed", "not measured"))
    verdict = "pass" if goal_met and not missed else "fail"
    if missed:
        verdict += " (" + ", ".join(missed) + ")"
    elif not goal_met:
        verdict += " (mean - 4 sigma)"
    return {"figures": figures, "rows": rows, "verdict": verdict}


def run_case(case):
    """Run one case; its log keeps the output, failed or not."""
    try:
        runs.run(argv_of(case), log_of(case))
    except runs.RunError:
        pass


def read_case(case):
    """A case from its kept log, for a report without rerunning."""
    path = log_of(case)
    if not path.exists():
        return {"figures": {}, "rows": {}, "verdict": "not run"}
    text = path.read_text().split("\n", 1)[1]
    try:
        return judge(case, text, OUT / case.name)
    except runs.RunError as error:
        return {"figures": {}, "rows": {}, "verdict": f"fail ({error})"}


# ============================================================================
# Table
# ============================================================================
def table(results):
    lines = ["| Run | Bench | Corner | Figures | View | Verdict |",
             "|-----|-------|--------|---------|------|---------|"]
    for case, result in results:
        figures = "; ".join(f"{name} = {value}" for name, value in result["figures"].items())
        samples = f", {case.samples} samples" if case.samples else ""
        at = "".join(f", {name} {value:g}" for name, value in case.at)
        lines.append(f"| {case.name} | {case.bench}{at}{samples} | {case.corner} | "
                     f"{figures or '-'} | schematic | {result['verdict']} |")
    return "\n".join(lines) + "\n"


def commands():
    return "\n".join(runs.shell_text(argv_of(case)) for case in CASES) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Shortest benches at the corner crossings")
    parser.add_argument("--only", nargs="*", help="run names to run")
    parser.add_argument("--report", action="store_true", help="read the kept logs, run nothing")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="cases at once, one core each")
    options = parser.parse_args()

    unknown = set(options.only or []) - {case.name for case in CASES}
    if unknown:
        sys.exit(f"crossings: no run named {', '.join(sorted(unknown))}")
    chosen = [case for case in CASES if not options.only or case.name in options.only]
    OUT.mkdir(parents=True, exist_ok=True)
    if not options.report:
        with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
            list(pool.map(run_case, chosen))

    results = [(case, read_case(case)) for case in CASES]
    (OUT / "table.md").write_text(table(results))
    (OUT / "commands.txt").write_text(commands())
    print(table(results), end="")
    failed = [case.name for case, result in results if not result["verdict"].startswith("pass")]
    if failed:
        print(f"crossings: {len(failed)} of {len(results)} runs did not pass: {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
