# ----------------------------------------------------------------------------
# runs.py   Running and reading signoff sim outside CI
# ----------------------------------------------------------------------------

import math
import os
import re
import statistics
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "tools/crossings.toml"
LIMITS = ROOT / "signoff" / "sram.limits.toml"
SIGNOFF = os.environ.get("SIGNOFF", "signoff")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*(\w+)\s*=\s*(\S+)\s*$")
ROW_LINE = re.compile(rf"^row (\w+), (met|missed|measured) on the (\w+)(?: \(stretch\))?: "
                      rf"({NUMBER})(?: ([^()]*?))? \((.*?)\) at (.*)$")
UNMEASURED_LINE = re.compile(r"^row (\w+), not measured: (.*)$")
SAMPLE_FOLDER = re.compile(r"_sample_(\d+)$")
CORNER_SUFFIX = re.compile(r"_(tt|ss|ff|fs|sf)$")


class RunError(Exception):
    pass


# ============================================================================
# Running
# ============================================================================
def command(bench, corner, out, at=(), samples=0, cores=1, config=CONFIG):
    """signoff sim arguments for one bench at one corner."""
    argv = [SIGNOFF, "sim", config, bench, "--corner", corner, "--samples", str(samples),
            "-j", str(cores), "--out", relative(out)]
    for name, value in at:
        argv += ["--at", f"{name}={value}"]
    return argv


def relative(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_absolute() and path.is_relative_to(ROOT) else str(path)


def shell_text(argv, env=None):
    """The command as a reader would type it."""
    prefix = [f"{name}={value}" for name, value in (env or {}).items()]
    return " ".join(prefix + argv)


def run(argv, log_path, env=None, keep=False):
    """Run signoff sim from the project's root, keep its output, return it.
    An exit other than 0 is an error, with the end of the output. With
    `keep`, a log left by an earlier run is read in place of a new run."""
    if keep and Path(log_path).exists():
        return Path(log_path).read_text().split("\n", 1)[1]
    environment = dict(os.environ)
    environment.update(env or {})
    result = subprocess.run(argv, cwd=ROOT, env=environment, capture_output=True, text=True)
    text = result.stdout + result.stderr
    Path(log_path).parent.mkdir(parents=True, exist_ok=True)
    Path(log_path).write_text(shell_text(argv, env) + "\n" + text)
    if result.returncode != 0:
        raise RunError(f"{shell_text(argv, env)} exited with {result.returncode}: {text[-400:]}")
    return text


# ============================================================================
# Reading
# ============================================================================
def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{what}: {text!r} is not finite")
    return value


def bench_lines(text, bench):
    """The per-setting lines that signoff sim prints for a bench, as
    (where, {figure: text}). A line that names no figure is a failed run."""
    found = []
    for line in text.splitlines():
        if not line.startswith(bench + " "):
            continue
        where, _, rest = line[len(bench) + 1:].partition(": ")
        pairs = [part.strip().split("=", 1) for part in rest.split(", ")]
        if not rest or any(len(pair) != 2 or not re.fullmatch(r"\w+", pair[0]) for pair in pairs):
            raise RunError(f"{bench} run failed or unreadable: {line}")
        found.append((where, {name: value for name, value in pairs}))
    if not found:
        raise RunError(f"no line of bench {bench} in the output")
    return found


def nominal_figures(text, bench):
    """{where: {figure: value}} of a run without mismatch."""
    table = {}
    for where, pairs in bench_lines(text, bench):
        table[where] = {name: number(value, f"{bench} {where} {name}") for name, value in pairs.items()}
    return table


def rows(text):
    """Row verdicts printed by signoff sim, one for each row name with its
    corner suffix dropped, since --corner runs every copy at one corner."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        unmeasured = UNMEASURED_LINE.match(line)
        if unmeasured:
            found[CORNER_SUFFIX.sub("", unmeasured[1])] = {
                "status": "not measured", "view": "", "value": float("nan"), "unit": "",
                "limit": "", "where": unmeasured[2]}
            continue
        match = ROW_LINE.match(line)
        if not match:
            raise RunError(f"unreadable row line: {line}")
        name, status, view, value, unit, limit, where = match.groups()
        found[CORNER_SUFFIX.sub("", name)] = {
            "status": status, "view": view, "value": number(value, name), "unit": unit or "",
            "limit": limit, "where": where}
    return found


def log_figures(text):
    """'name = number' lines of one bench log."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found[match[1]] = number(match[2], match[1])
    return found


def sample_values(out, bench, figure):
    """The figure of every mismatch sample of one run folder, by sample."""
    folder = Path(out) / "spec" / bench
    logs = {}
    for path in sorted(folder.glob("*_sample_*")):
        match = SAMPLE_FOLDER.search(path.name)
        if match:
            logs[int(match[1])] = path / "command.log"
    if not logs:
        raise RunError(f"no mismatch samples in {folder}")
    values = []
    for sample in sorted(logs):
        if not logs[sample].exists():
            raise RunError(f"{logs[sample]} is missing")
        figures = log_figures(logs[sample].read_text())
        if figure not in figures:
            raise RunError(f"{logs[sample]} has no {figure}")
        values.append(figures[figure])
    return values


# ============================================================================
# Statistics
# ============================================================================
def spread(values):
    """Mean, sample sigma and mean - 4 sigma."""
    values = list(values)
    if len(values) < 2:
        raise RunError(f"{len(values)} samples give no sigma")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return {"samples": len(values), "mean": mean, "sigma": sigma, "m4s": mean - 4 * sigma}


def goal_minimum(figure, limits=LIMITS):
    """Lower bound of a locked goal, such as hs_snm_m4s_sf_mv."""
    table = tomllib.loads(Path(limits).read_text())
    for goal in table.get("goal", []):
        if goal.get("figure") == figure:
            if "min" not in goal:
                raise RunError(f"goal {figure} has no min")
            return float(goal["min"])
    raise RunError(f"no goal {figure} in {limits}")
