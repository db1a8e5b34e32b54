# ----------------------------------------------------------------------------
# logic.py   Level-search controller against its reference model
# ----------------------------------------------------------------------------
"""Builds and runs the Verilator bench and the Icarus reset test of level_ctrl."""

import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
RTL = os.path.join(ROOT, "rtl", "level_ctrl.sv")
BENCH = os.path.join(ROOT, "benches", "logic", "level_ctrl_tb.cpp")
RESET_BENCH = os.path.join(ROOT, "benches", "logic", "reset_tb.sv")

# Power-up draws: random flops under several seeds, then all zeros and all ones
POWER_UPS = [["+verilator+rand+reset+2", f"+verilator+seed+{seed}"] for seed in range(1, 9)]
POWER_UPS += [["+verilator+rand+reset+0"], ["+verilator+rand+reset+1"]]

VERILATOR_FLAGS = ["--cc", "--exe", "--build", "-j", "2", "--x-assign", "unique",
                   "--x-initial", "unique", "--top-module", "level_ctrl"]

# The controller's guard band, which the reference models take from the RTL
GUARD_LINE = re.compile(r"^\s*localparam int GUARD_STEPS = (\d+);", re.M)


class BenchError(Exception):
    pass


# ============================================================================
# Output parsing
# ============================================================================
CASE_LINE = re.compile(r"case (\S+) checks=(\d+) failures=(\d+)")
LANE_LINE = re.compile(r"lane (\w+) holds_from=(-?\d+) release_ns=(\d+(?:\.\d+)?) samples=(\d+) "
                       r"unknowns=(\d+) wrong=(\d+) code=([01xz]{7})")
TOTAL_LINE = re.compile(r"(\w+) = (\d+)")
FINISH_LINE = re.compile(r"\S+:\d+: \$finish called at \d+ \(\S+\)")


def totals(lines, names):
    """The 'name = N' lines, each exactly once."""
    found = {}
    for line in lines:
        match = TOTAL_LINE.fullmatch(line)
        if not match:
            raise BenchError(f"unparsed line: {line!r}")
        name = match.group(1)
        if name not in names or name in found:
            raise BenchError(f"unexpected total: {line!r}")
        found[name] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("missing total: " + ", ".join(missing))
    return found


def parse_bench(text):
    """Cases, checks and failures of one run of the Verilator bench."""
    cases, rest, mismatches = [], [], 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("mismatch "):
            mismatches += 1
            continue
        match = CASE_LINE.fullmatch(line)
        if match:
            cases.append((match.group(1), int(match.group(2)), int(match.group(3))))
        else:
            rest.append(line)
    result = totals(rest, ["cases", "checks", "failures"])
    if not cases:
        raise BenchError("the bench ran no case")
    if result["cases"] != len(cases):
        raise BenchError(f"{len(cases)} case lines against cases = {result['cases']}")
    if result["checks"] != sum(case[1] for case in cases):
        raise BenchError("checks do not add up over the cases")
    if result["failures"] != sum(case[2] for case in cases):
        raise BenchError("failures do not add up over the cases")
    if any(case[1] == 0 for case in cases):
        raise BenchError("a case made no check")
    if mismatches > result["failures"]:
        raise BenchError("more mismatch lines than failures")
    result["failed_cases"] = [case[0] for case in cases if case[2]]
    return result


def parse_reset(text):
    """Samples, unknown outputs and wrong outputs of the Icarus reset test."""
    lanes, rest = [], []
    for line in text.splitlines():
        if not line.strip() or FINISH_LINE.fullmatch(line):
            continue
        if line.startswith("unknown ") or line.startswith("wrong "):
            continue
        match = LANE_LINE.fullmatch(line)
        if match:
            samples, unknowns, wrong = (int(value) for value in match.groups()[3:6])
            lanes.append({"kind": match.group(1), "samples": samples, "unknowns": unknowns,
                          "wrong": wrong})
        else:
            rest.append(line)
    result = totals(rest, ["lanes"])
    if not lanes:
        raise BenchError("the reset test ran no lane")
    if result["lanes"] != len(lanes):
        raise BenchError(f"{len(lanes)} lane lines against lanes = {result['lanes']}")
    if any(lane["samples"] == 0 for lane in lanes):
        raise BenchError("a lane took no sample")
    result["samples"] = sum(lane["samples"] for lane in lanes)
    result["unknowns"] = sum(lane["unknowns"] for lane in lanes)
    result["wrong"] = sum(lane["wrong"] for lane in lanes)
    result["kinds"] = sorted({lane["kind"] for lane in lanes})
    return result


def guard_steps(text):
    """GUARD_STEPS of the controller's RTL, which must state it once."""
    found = GUARD_LINE.findall(text)
    if len(found) != 1:
        raise BenchError(f"the RTL states GUARD_STEPS {len(found)} times, not once")
    return int(found[0])


# ============================================================================
# Runs
# ============================================================================
def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not installed")
    return path


def run(command, folder, log_name, quiet=False):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, log_name), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise BenchError(f"{os.path.basename(command[0])} exited with {result.returncode}:\n{tail}")
    if quiet and result.stderr.strip():
        raise BenchError(f"{os.path.basename(command[0])} wrote to stderr:\n{result.stderr}")
    return result.stdout


def verilator_bench(folder, guard):
    verilator = tool("verilator")
    build = os.path.join(folder, "verilator")
    shutil.rmtree(build, ignore_errors=True)
    os.makedirs(build)
    run([verilator, *VERILATOR_FLAGS, "-CFLAGS", f"-DGUARD_STEPS={guard}", "-Mdir", "obj",
         RTL, BENCH, "-o", "level_ctrl_tb"], build, "build.log")
    binary = os.path.join(build, "obj", "level_ctrl_tb")

    summary = {"runs": 0, "cases": 0, "checks": 0, "failures": 0}
    for index, plusargs in enumerate(POWER_UPS):
        result = parse_bench(run([binary, *plusargs], build, f"run{index}.log", quiet=True))
        summary["runs"] += 1
        for name in ["cases", "checks", "failures"]:
            summary[name] += result[name]
        if result["failures"]:
            print(f"verilator {' '.join(plusargs)}: {result['failures']} failures in "
                  + ", ".join(result["failed_cases"]))
    return summary


def icarus_reset(folder, guard):
    iverilog, vvp = tool("iverilog"), tool("vvp")
    build = os.path.join(folder, "icarus")
    shutil.rmtree(build, ignore_errors=True)
    os.makedirs(build)
    run([iverilog, "-g2012", "-o", "reset_tb.vvp", "-s", "reset_tb",
         f"-Preset_tb.GUARD_STEPS={guard}", RTL, RESET_BENCH], build, "build.log")
    return parse_reset(run([vvp, "-n", "reset_tb.vvp"], build, "run.log", quiet=True))


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic_bench")
    folder = os.path.join(os.path.abspath(folder), "logic_build")
    os.makedirs(folder, exist_ok=True)

    with open(RTL) as f:
        guard = guard_steps(f.read())
    bench = verilator_bench(folder, guard)
    reset = icarus_reset(folder, guard)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"verilator: {bench['runs']} power-ups, {bench['cases']} cases, "
          f"{bench['checks']} checks, {bench['failures']} failures, guard {guard} step(s)")
    print(f"icarus: {reset['lanes']} start sequences ({', '.join(reset['kinds'])}), "
          f"{reset['samples']} samples, {reset['unknowns']} unknown, {reset['wrong']} wrong")
    print(f"cases = {bench['cases']}")
    print(f"checks = {bench['checks']}")
    print(f"failures = {bench['failures'] + reset['wrong']}")
    print(f"reset_samples = {reset['samples']}")
    print(f"reset_unknowns = {reset['unknowns']}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        sys.exit(f"logic: {error}")
