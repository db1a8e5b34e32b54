#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_check.py   Model against 1,000 transistor samples
# ----------------------------------------------------------------------------

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import failure_model as fm  # noqa: E402
import runs  # noqa: E402
from runs import RunError  # noqa: E402

ROOT = runs.ROOT
CONFIG = "signoff/sram.toml"
OUT = ROOT / "build" / "model_check"
DOC = ROOT / "doc" / "model_check.md"
SAMPLES = 1000
QUANTILE = 0.001
SHIFT = ("dvt_age", "0.05")
CODES = range(8)


# ============================================================================
# Runs
# ============================================================================
def plan(cores):
    """(name, bench, corner, samples, cores) of every run."""
    return [("hs_snm_sf", "hs_snm", "sf", SAMPLES, cores),
            ("wm_ss", "wm", "ss", SAMPLES, cores),
            ("model_sf", "model", "sf", 0, 1),
            ("model_ss", "model", "ss", 0, 1)]


def run_all(cores, keep):
    commands = {}
    for name, bench, corner, samples, jobs in plan(cores):
        at = [SHIFT] if samples else []
        argv = runs.command(bench, corner, OUT / name, at=at, samples=samples, cores=jobs, config=CONFIG)
        stamp = OUT / f"{name}.commit"
        if not (keep and (OUT / f"{name}.log").exists()):
            stamp.unlink(missing_ok=True)
            runs.run(argv, OUT / f"{name}.log")
            stamp.write_text(commit() + "\n")
        if not stamp.exists():
            raise RunError(f"{stamp} is missing, so the run's commit is unknown")
        commands[name] = (runs.shell_text(argv), stamp.read_text().strip())
    return commands


# ============================================================================
# Statistics
# ============================================================================
def transistor(values, limit):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise RunError("transistor samples are too few or not finite")
    return {"samples": int(values.size), "mean": float(values.mean()), "sigma": float(values.std(ddof=1)),
            "quantile": float(np.quantile(values, QUANTILE)), "below": int(np.sum(values < limit))}


def model(mean, sigma, limit, samples):
    return {"samples": samples, "mean": mean, "sigma": sigma,
            "quantile": fm.quantile(mean, sigma, QUANTILE),
            "below": samples * fm.fail_probability(mean, sigma, limit)}


def mixture(per_code, counts, limit):
    """The model at each code that the transistor samples picked, weighted by
    how many picked it: mean, sigma and expected count below the limit."""
    total = sum(counts.values())
    if total < 2:
        raise RunError("no picked codes to weight the model with")
    weights = {c: n / total for c, n in counts.items()}
    for c in counts:
        if c not in per_code:
            raise RunError(f"the model bench printed nothing for code {c}")
    mean = sum(w * per_code[c][0] for c, w in weights.items())
    second = sum(w * (per_code[c][1] ** 2 + per_code[c][0] ** 2) for c, w in weights.items())
    below = sum(n * fm.fail_probability(*per_code[c], limit) for c, n in counts.items())
    return {"samples": total, "mean": mean, "sigma": math.sqrt(max(second - mean ** 2, 0.0)),
            "quantile": mixture_quantile(per_code, weights, QUANTILE), "below": below}


def mixture_quantile(per_code, weights, fraction):
    low = min(per_code[c][0] - 8 * per_code[c][1] for c in weights)
    high = max(per_code[c][0] + 8 * per_code[c][1] for c in weights)
    for _ in range(100):
        middle = (low + high) / 2
        if sum(w * fm.fail_probability(*per_code[c], middle) for c, w in weights.items()) < fraction:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def model_figures(name, corner):
    """Every figure of one nominal model run, from its own log, since the
    summary line of signoff sim shortens a long list."""
    log = OUT / name / "spec" / "model" / corner / "command.log"
    if not log.exists():
        raise RunError(f"{log} is missing")
    figures = runs.log_figures(log.read_text())
    for figure in ("code", "snm_model_mv", "hs_sigma_model_mv", "wm_code0_model_mv", "wm_sigma_model_mv"):
        if figure not in figures:
            raise RunError(f"{log} has no {figure}")
    return figures


# ============================================================================
# Document
# ============================================================================
def row(label, stats, limit):
    below = stats["below"]
    count = f"{below:d}" if isinstance(below, int) else f"{below:.2g}"
    # An empirical 0.1 % quantile needs about 1,000 samples.
    empirical = isinstance(below, int)
    quantile = f"{stats['quantile']:.1f}" if not empirical or stats["samples"] >= 1 / QUANTILE else "-"
    return (f"| {label:44s} | {stats['samples']:7d} | {stats['mean']:9.1f} | {stats['sigma']:10.1f} | "
            f"{quantile:>15s} | {count:>14s} |")


def table(rows, limit):
    lines = [f"| {'Source':44s} | Samples | Mean (mV) | Sigma (mV) | 0.1 % quantile  | Below {limit:.0f} mV    |",
             f"|{'-' * 46}|---------|-----------|------------|-----------------|----------------|"]
    return lines + [row(label, stats, limit) for label, stats in rows]


def counted(observed, expected):
    samples = "No sample" if observed == 0 else f"{observed} sample{'s' if observed > 1 else ''}"
    return f"{samples} fell below the limit, where the model expects {expected:.2g}."


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError("not a git checkout")
    return result.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def document(commands, cpu):
    hs_values = runs.sample_values(OUT / "hs_snm_sf", "hs_snm", "snm_mv")
    hs_codes = [int(c) for c in runs.sample_values(OUT / "hs_snm_sf", "hs_snm", "code")]
    wm_values = runs.sample_values(OUT / "wm_ss", "wm", "margin_mv")
    for name, values in (("hs_snm", hs_values), ("wm", wm_values)):
        if len(values) != SAMPLES:
            raise RunError(f"{name}: {len(values)} samples, {SAMPLES} expected")

    sf = model_figures("model_sf", "sf")
    ss = model_figures("model_ss", "ss")
    counts = {c: hs_codes.count(c) for c in sorted(set(hs_codes))}
    per_code = {c: (sf[f"snm_model_code{c}_mv"], sf[f"hs_sigma_model_code{c}_mv"])
                for c in CODES if f"snm_model_code{c}_mv" in sf}
    pick = int(sf["code"])
    at_pick = [v for v, c in zip(hs_values, hs_codes) if c == pick]

    hs_rows = [("Transistors, every sample at its own pick", transistor(hs_values, fm.HS_LIMIT_MV)),
               (f"Model at the nominal pick (code {pick})",
                model(sf["snm_model_mv"], sf["hs_sigma_model_mv"], fm.HS_LIMIT_MV, SAMPLES)),
               ("Model at the samples' own picks", mixture(per_code, counts, fm.HS_LIMIT_MV))]
    if len(at_pick) >= 2:
        hs_rows += [(f"Transistors, samples that picked code {pick}", transistor(at_pick, fm.HS_LIMIT_MV)),
                    (f"Model at code {pick}, as many samples",
                     model(*per_code[pick], fm.HS_LIMIT_MV, len(at_pick)))]
    wm_rows = [("Transistors", transistor(wm_values, fm.WM_LIMIT_MV)),
               ("Model at code 0", model(ss["wm_code0_model_mv"], ss["wm_sigma_model_mv"],
                                         fm.WM_LIMIT_MV, SAMPLES))]
    code_text = ", ".join(f"code {c} in {n}" for c, n in counts.items())
    hs_ratio = hs_rows[2][1]["sigma"] / hs_rows[0][1]["sigma"]
    wm_ratio = wm_rows[1][1]["sigma"] / wm_rows[0][1]["sigma"]

    lines = [
        "# Model check against 1,000 transistor samples",
        "",
        "## 1. Runs",
        "",
        "The runs below were made by `make model_check` (`tools/model_check.py`) from the schematic, "
        f"and this page was written on commit {commit()}. The model figures come from the model bench at the same corner, with nominal "
        "devices, and the transistor figures from 1,000 seeded mismatch samples of the hs_snm and wm benches "
        f"at a 50 mV shift. The runs took {cpu:,.0f} s of CPU in all.",
        "",
        "The commands and the commits they ran on were as follows.",
        "",
        "| Command | Commit |",
        "|---------|--------|",
        *[f"| `{commands[name][0]}` | {commands[name][1]} |" for name, *_ in plan(0)],
        "",
        "## 2. Half-select SNM at sf",
        "",
        "The table compares the half-select SNM at sf (1.4 V, 85 C) at the picked code. The model's count "
        "below the limit is the expected number of samples, 1,000 times its failure probability.",
        "",
        *table(hs_rows, fm.HS_LIMIT_MV),
        "",
        f"The transistor samples picked their codes as follows: {code_text}. Each sample's replica row "
        "has its own draw, and its weakest of 16 cells sets its pick, while the model takes the pick of "
        "nominal devices. The model weighted by the samples' own picks therefore shows how much of the "
        "difference comes from the pick and how much from the cell. Weighted so, the model's mean is "
        f"{hs_rows[2][1]['mean'] - hs_rows[0][1]['mean']:+.1f} mV from the transistors' and its sigma "
        f"{100 * (hs_ratio - 1):+.0f} %. {counted(hs_rows[0][1]['below'], hs_rows[2][1]['below'])}",
        "",
        "## 3. Write margin at ss",
        "",
        "The table compares the write margin at ss (1.4 V, 0 C) at code 0, writing into the state that "
        "the shift weakened.",
        "",
        *table(wm_rows, fm.WM_LIMIT_MV),
        "",
        f"The model's mean is {wm_rows[1][1]['mean'] - wm_rows[0][1]['mean']:+.1f} mV from the "
        f"transistors' and its sigma {100 * (wm_ratio - 1):+.0f} %. "
        f"{counted(wm_rows[0][1]['below'], wm_rows[1][1]['below'])}",
        "",
    ]
    return "\n".join(lines)


def cpu_seconds(names):
    total = 0.0
    for name in names:
        for log in (OUT / name / "spec").glob("*/*/command.log"):
            figures = runs.log_figures(log.read_text())
            if "cpu_s" not in figures:
                raise RunError(f"{log} has no cpu_s")
            total += figures["cpu_s"]
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model against 1,000 transistor samples")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="cores of the sample runs")
    parser.add_argument("--keep", action="store_true", help="read the logs of an earlier run")
    options = parser.parse_args(argv)
    try:
        commands = run_all(options.jobs, options.keep)
        DOC.write_text(document(commands, cpu_seconds([name for name, *_ in plan(0)])))
    except (RunError, fm.ModelError, OSError) as error:
        sys.exit(f"model_check: {error}")
    print(f"wrote {DOC.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
