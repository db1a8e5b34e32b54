#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# drift.py   Code hold window over supply and temperature
# ----------------------------------------------------------------------------

import argparse
import collections
import itertools
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import runs  # noqa: E402
from hs_snm import GUARD_STEPS  # noqa: E402

OUT = runs.ROOT / "build" / "drift"
CORNER = "sf"
SUPPLIES = [1.4, 1.55, 1.7, 1.85, 1.95]
TEMPERATURES = [0, 27, 55, 85]
SHIFTS = [0.0, 0.05]
USE_SHIFT = 0.05
CODES = range(8)
SAMPLES = 40
SEEDS = [1, 2]
GOAL = "hs_snm_m4s_sf_mv"
# Nominal SNM may rise by this much from one code to the next before the
# monotonic check fails. It is two orders below the 15 to 20 mV code step and
# covers the butterfly's interpolation.
MONOTONIC_SLACK_MV = 0.5
# Half-select SNM sigma at sf 1.4 V 85 C, 50 mV, 200 samples; only picks the
# first code that the mismatch runs try.
SIGMA_GUESS_MV = 16.2
# Joint moves after a search at 0 mV: each supply rise together with the
# temperature rise, capped at the top of the grid
SEARCH_SHIFT = 0.0
JOINT_SUPPLY_RISES = [0.05, 0.10]
JOINT_TEMPERATURE_RISE = 30
DESIGN_TARGET_MV = 50.0


class DriftError(Exception):
    pass


# ============================================================================
# Reading runs
# ============================================================================
def settings(where):
    """'sf dvt_age=0.05 temp=0.0 vdd=1.4' to {'dvt_age': 0.05, ...}."""
    words = where.split()
    if not words or "=" in words[0]:
        raise DriftError(f"no corner in {where!r}")
    found = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals or not re.fullmatch(r"\w+", name):
            raise DriftError(f"unreadable setting {word!r} in {where!r}")
        found[name] = runs.number(value, where)
    return found


def point_of(where):
    """(supply, temperature) of a grid run, on the grid."""
    found = settings(where)
    if "vdd" not in found or "temp" not in found:
        raise DriftError(f"{where!r} gives no supply or temperature")
    return on_grid(found["vdd"], found["temp"])


def on_grid(vdd, temp):
    supply = next((v for v in SUPPLIES if abs(v - vdd) < 1e-6), None)
    temperature = next((t for t in TEMPERATURES if abs(t - temp) < 1e-6), None)
    if supply is None or temperature is None:
        raise DriftError(f"{vdd} V, {temp} C is not on the grid")
    return supply, temperature


def grid_table(figures, name, extra=None):
    """{point: value} of one figure over a whole grid sweep, where `figures`
    is runs.nominal_figures output. Extra settings must match `extra`."""
    table = {}
    for where, values in figures.items():
        found = settings(where)
        if any(abs(found.get(key, float("nan")) - value) > 1e-9 for key, value in (extra or {}).items()):
            continue
        if name not in values:
            raise DriftError(f"{where}: no {name}")
        point = point_of(where)
        if point in table:
            raise DriftError(f"{point} appears twice")
        table[point] = values[name]
    missing = [p for p in grid() if p not in table]
    if missing:
        raise DriftError(f"{name}: no value at {missing[0][0]} V, {missing[0][1]} C")
    return table


def grid():
    return list(itertools.product(SUPPLIES, TEMPERATURES))


# ============================================================================
# Window and re-search rule
# ============================================================================
def check_monotonic(nominal, slack=MONOTONIC_SLACK_MV):
    """nominal[code][point] is the SNM with no mismatch. The SNM must not rise
    with the code at any point, since the window leans on it. A code whose
    SNM is not positive has lost its held lobe, and the square read there
    has no size to compare, so a pair ending at such a code is not checked
    (1.95 V 85 C, codes 6 and 7: -17.4 and -16.8 mV)."""
    codes = sorted(nominal)
    for point in grid():
        for low, high in zip(codes, codes[1:]):
            if nominal[high][point] <= 0:
                continue
            if nominal[high][point] > nominal[low][point] + slack:
                raise DriftError(f"SNM rises from code {low} ({nominal[low][point]:.1f} mV) to code "
                                 f"{high} ({nominal[high][point]:.1f} mV) at {point[0]} V, {point[1]} C")


def highest_holding(measured, minimum):
    """Highest code that holds at one point from mean - 4 sigma at some
    codes, {code: m4s}. Codes below a holding code hold. -1 if none of
    the measured codes holds. A failing code below a holding one is an error."""
    if not measured:
        raise DriftError("no code measured")
    holding = [code for code, m4s in measured.items() if m4s >= minimum]
    if not holding:
        return -1
    best = max(holding)
    below = [code for code, m4s in measured.items() if code < best and m4s < minimum]
    if below:
        raise DriftError(f"code {min(below)} fails below code {best}, which holds")
    return best


def window(code, ceilings):
    """Points at which a code holds, given the highest holding code at each."""
    return sorted(point for point, ceiling in ceilings.items() if code <= ceiling)


def box_holds(picks, ceilings, supply_step, temperature_step, rises_only=False):
    """Every code chosen at any search point holds at every grid point within
    the given supply and temperature distance of it. With `rises_only`, the
    distances bound rises alone and falls are unlimited."""
    for (supply, temperature), code in picks.items():
        for point, ceiling in ceilings.items():
            supply_move, temperature_move = point[0] - supply, point[1] - temperature
            if not rises_only:
                supply_move, temperature_move = abs(supply_move), abs(temperature_move)
            near = supply_move <= supply_step + 1e-9 and temperature_move <= temperature_step + 1e-9
            if near and code > ceiling:
                return False
    return True


def research_rules(picks, ceilings, rises_only=False):
    """Largest (supply, temperature) distances, over the grid's own spacings,
    within which no re-search is needed: every pair that holds and is not
    covered by a larger one that holds."""
    supply_steps = sorted({round(abs(a - b), 6) for a in SUPPLIES for b in SUPPLIES})
    temperature_steps = sorted({abs(a - b) for a in TEMPERATURES for b in TEMPERATURES})
    good = [(s, t) for s in supply_steps for t in temperature_steps
            if box_holds(picks, ceilings, s, t, rises_only)]
    return [(s, t) for s, t in good
            if not any((s2 >= s and t2 >= t) and (s2, t2) != (s, t) for s2, t2 in good)]


def failing_pairs(picks, ceilings):
    """(search point, used point, code) for every code that does not hold
    where it is used."""
    return [(search, used, code) for search, code in sorted(picks.items())
            for used, ceiling in sorted(ceilings.items()) if code > ceiling]


# ============================================================================
# Runs
# ============================================================================
SWEEP = (("vdd", ",".join(f"{v:g}" for v in SUPPLIES)),
         ("temp", ",".join(f"{t:g}" for t in TEMPERATURES)))


def sweep_argv(bench, out, shifts, cores):
    at = SWEEP + (("dvt_age", ",".join(f"{s:g}" for s in shifts)),) if shifts else SWEEP
    return runs.command(bench, CORNER, out, at, 0, cores)


def run_picks(cores, keep):
    out = OUT / "picks"
    text = runs.run(sweep_argv("hs_snm", out, SHIFTS, cores), OUT / "picks.log", keep=keep)
    figures = runs.nominal_figures(text, "hs_snm")
    return {shift: {p: int(c) for p, c in grid_table(figures, "pick", {"dvt_age": shift}).items()}
            for shift in SHIFTS}


def run_nominal(code, cores, keep):
    out = OUT / f"nominal_code{code}"
    text = runs.run(sweep_argv("hs_snm", out, [USE_SHIFT], cores), OUT / f"nominal_code{code}.log",
                    {"SIGNOFF_FORCE_CODE": str(code)}, keep)
    return grid_table(runs.nominal_figures(text, "hs_snm"), "snm_mv")


def mismatch_name(code, point):
    return f"mismatch_code{code}_{point[0]:g}V_{point[1]:g}C"


def mismatch_draw(name, at, cores, keep, env=None, extra=lambda out: {}):
    """40 hs_snm samples at `at`, with any figures that `extra` reads from
    the run folder. A draw in which any sample fails to simulate is drawn
    once more with another seed; if that fails too, the figures are missing
    and the failures say why."""
    failures = []
    for seed in SEEDS:
        run_name = name + ("" if seed == SEEDS[0] else f"_seed{seed}")
        argv = runs.command("hs_snm", CORNER, OUT / run_name, at, SAMPLES, cores)
        if seed != SEEDS[0]:
            argv += ["--seed", str(seed)]
        try:
            runs.run(argv, OUT / f"{run_name}.log", env, keep)
            found = runs.spread(runs.sample_values(OUT / run_name, "hs_snm", "snm_mv"))
            found.update(extra(OUT / run_name))
        except runs.RunError as error:
            failures.append(f"seed {seed}: {str(error)[:160]}")
            continue
        return {**found, "seed": seed, "failures": failures}
    return {"samples": 0, "mean": float("nan"), "sigma": float("nan"), "m4s": float("-inf"),
            "seed": None, "failures": failures}


def run_mismatch(code, point, cores, keep):
    """40 samples at one code and point; a code whose draws both fail to
    simulate counts as not holding there."""
    at = (("vdd", f"{point[0]:g}"), ("temp", f"{point[1]:g}"), ("dvt_age", f"{USE_SHIFT:g}"))
    return mismatch_draw(mismatch_name(code, point), at, cores, keep, {"SIGNOFF_FORCE_CODE": str(code)})


def run_monitor(cores, keep):
    at = (("vdd", f"{SUPPLIES[0]:g},{SUPPLIES[-1]:g}"), ("temp", f"{TEMPERATURES[0]:g},{TEMPERATURES[-1]:g}"))
    text = runs.run(runs.command("monitor", CORNER, OUT / "monitor", at, 0, cores), OUT / "monitor.log", keep=keep)
    figures = runs.nominal_figures(text, "monitor")
    return {point_of(where): values for where, values in figures.items()}


def first_code(codes, nominal_at, minimum, sigma=SIGMA_GUESS_MV):
    """Code to try first at a point: the highest whose nominal SNM clears
    the limit by four guessed sigmas, else the lowest."""
    clear = [code for code in codes if nominal_at[code] >= minimum + 4 * sigma]
    return max(clear) if clear else min(codes)


def bracket(codes, start, holds):
    """Codes to run at one point, walking from `start` until a holding code
    sits next to a failing one or the list ends. `holds(code)` runs one."""
    codes = sorted(codes)
    index = codes.index(start)
    step = 1 if holds(codes[index]) else -1
    while 0 <= index + step < len(codes):
        index += step
        if holds(codes[index]) != (step == 1):
            break


def search_mismatch(codes, nominal, minimum, cores, keep):
    """40-sample runs at each point around the highest holding code. Lower
    codes then hold and higher ones fail, since the SNM falls with the code."""
    measured = {}
    for point in grid():
        measured[point] = {}

        def holds(code):
            measured[point][code] = run_mismatch(code, point, cores, keep)
            return measured[point][code]["m4s"] >= minimum

        start = first_code(codes, {c: nominal[c][point] for c in codes}, minimum)
        bracket(codes, start, holds)
    return measured


# ============================================================================
# Joint moves
# ============================================================================
def joint_pairs():
    """(search point, use point) for every searched grid point: supply up by
    each joint rise and temperature up by 30 C, capped at the grid's top.
    A capped use point that repeats another is listed once."""
    pairs = []
    for search in grid():
        uses = []
        for rise in JOINT_SUPPLY_RISES:
            use = (round(min(search[0] + rise, SUPPLIES[-1]), 6),
                   min(search[1] + JOINT_TEMPERATURE_RISE, TEMPERATURES[-1]))
            if use not in uses:
                uses.append(use)
        pairs += [(search, use) for use in uses]
    return pairs


def joint_name(search, use):
    return f"joint_{search[0]:g}V_{search[1]:g}C_to_{use[0]:g}V_{use[1]:g}C"


def joint_at(search, use):
    return (("vdd", f"{use[0]:g}"), ("temp", f"{use[1]:g}"), ("dvt_age", f"{USE_SHIFT:g}"),
            ("search_vdd", f"{search[0]:g}"), ("search_temp", f"{search[1]:g}"),
            ("search_dvt_age", f"{SEARCH_SHIFT:g}"))


def counts(values):
    """{code: samples} of per-sample codes, which must be whole codes 0 to 7."""
    found = collections.Counter()
    for value in values:
        if value != int(value) or int(value) not in CODES:
            raise DriftError(f"{value!r} is not a code")
        found[int(value)] += 1
    return dict(sorted(found.items()))


def run_joint(search, use, cores, keep):
    """40 samples searched at `search` and used at `use`, each at its own
    pick less the guard, with the picks and core codes of the samples."""
    def codes_of(out):
        return {"picks": counts(runs.sample_values(out, "hs_snm", "pick")),
                "codes": counts(runs.sample_values(out, "hs_snm", "code"))}

    found = mismatch_draw(joint_name(search, use), joint_at(search, use), cores, keep, extra=codes_of)
    return {"picks": {}, "codes": {}, **found}


def worst_joint(joint):
    """The pair with the lowest mean - 4 sigma. A pair that gave no figure
    counts as the worst, since it was not shown to hold."""
    if not joint:
        raise DriftError("no joint point run")
    return min(joint, key=lambda pair: (joint[pair]["m4s"], pair))


def joint_window(joint, minimum):
    """Largest (supply, temperature) rises, from the rises that were run,
    at which every pair with no larger rise holds: each such pair that no
    larger one covers. Empty where the smallest rise already fails."""
    def rise(pair):
        search, use = pair
        return round(use[0] - search[0], 6), use[1] - search[1]

    rises = sorted({rise(pair) for pair in joint})
    held = [(s, t) for s, t in rises
            if all(found["m4s"] >= minimum for pair, found in joint.items()
                   if rise(pair)[0] <= s + 1e-9 and rise(pair)[1] <= t + 1e-9)]
    return [(s, t) for s, t in held
            if not any(s2 >= s and t2 >= t and (s2, t2) != (s, t) for s2, t2 in held)]


def codes_text(table):
    return ", ".join(f"{code}: {n}" for code, n in table.items()) or "none"


def joint_report(joint, minimum):
    lines = [f"Joint moves, searched at {1000 * SEARCH_SHIFT:.0f} mV and used at {1000 * USE_SHIFT:.0f} mV, "
             f"{SAMPLES} samples each at its own pick less {GUARD_STEPS} guard step "
             f"(schematic), mean / sigma / mean - 4 sigma (mV):", "",
             "| Searched | Used | Picks (code: samples) | Core codes | Mean | Sigma | Mean - 4 sigma | Holds |",
             "|---|---|---|---|---|---|---|---|"]
    for (search, use), found in sorted(joint.items()):
        if found["seed"] is None:
            figures = f"no run ({len(found['failures'])} draws failed to simulate) | | |"
        else:
            figures = f"{found['mean']:.1f} | {found['sigma']:.1f} | {found['m4s']:.1f}"
            if found["seed"] != SEEDS[0]:
                figures += f" (seed {found['seed']})"
        holds = "yes" if found["m4s"] >= minimum else "no"
        if found["m4s"] >= minimum and found["m4s"] < DESIGN_TARGET_MV:
            holds += f", under the {DESIGN_TARGET_MV:g} mV target"
        lines.append(f"| {search[0]:g} V {search[1]} C | {use[0]:g} V {use[1]} C | {codes_text(found['picks'])} | "
                     f"{codes_text(found['codes'])} | {figures} | {holds} |")
    search, use = worst_joint(joint)
    lines += ["", f"Worst joint point: searched at {search[0]:g} V {search[1]} C, used at {use[0]:g} V {use[1]} C, "
              f"mean - 4 sigma {joint[search, use]['m4s']:.1f} mV (limit {minimum:g} mV)."]
    windows = joint_window(joint, minimum)
    lines += ["", "Rises after which every code searched on the grid still holds (every pair run with no "
              "larger rise of either holds):", ""]
    lines += [f"- {s:g} V and {t:g} C" for s, t in windows] or ["- none"]
    return "\n".join(lines) + "\n"


# ============================================================================
# Report
# ============================================================================
def describe(code, found):
    if found["seed"] is None:
        return f"code {code}: no run ({len(found['failures'])} draws failed to simulate)"
    text = f"code {code}: {found['mean']:.1f} / {found['sigma']:.1f} / {found['m4s']:.1f}"
    if found["seed"] != SEEDS[0]:
        text += f" (seed {found['seed']}; the first draw failed to simulate)"
    return text


def report(picks, nominal, measured, ceilings, monitor, minimum):
    lines = ["Codes picked by the replica row (hs_snm, no mismatch), at 0 mV / 50 mV shift:", "",
             "| Supply (V) | " + " | ".join(f"{t} C" for t in TEMPERATURES) + " |",
             "|---|" + "---|" * len(TEMPERATURES)]
    for v in SUPPLIES:
        lines.append(f"| {v:g} | " + " | ".join(f"{picks[0.0][v, t]} / {picks[USE_SHIFT][v, t]}"
                                                 for t in TEMPERATURES) + " |")
    lines += ["", "Nominal SNM (mV) at 50 mV by forced code, no mismatch:", "",
              "| Point | " + " | ".join(f"code {c}" for c in sorted(nominal)) + " |",
              "|---|" + "---|" * len(nominal)]
    for p in grid():
        lines.append(f"| {p[0]:g} V {p[1]} C | " + " | ".join(f"{nominal[c][p]:.1f}" for c in sorted(nominal)) + " |")
    lines += ["", f"Mismatch runs at 50 mV ({SAMPLES} samples), mean / sigma / mean - 4 sigma (mV), "
              f"and the highest code that holds (>= {minimum:g} mV):", "",
              "| Point | Runs | Highest holding code |", "|---|---|---|"]
    for p in grid():
        cells = ", ".join(describe(c, s) for c, s in sorted(measured[p].items(), reverse=True))
        lines.append(f"| {p[0]:g} V {p[1]} C | {cells} | {ceilings[p]} |")
    aged = {p: picks[0.0][p] for p in grid()}
    lines += ["", "Code chosen at 0 mV, used at 50 mV at the same point:", "",
              "| Point | Code | Holds |", "|---|---|---|"]
    for p in grid():
        lines.append(f"| {p[0]:g} V {p[1]} C | {aged[p]} | {'yes' if aged[p] <= ceilings[p] else 'no'} |")
    for shift in SHIFTS:
        lines += ["", f"Windows of the codes searched at {1000 * shift:.0f} mV:", ""]
        for search, code in sorted(picks[shift].items()):
            held = window(code, ceilings)
            lines.append(f"- searched at {search[0]:g} V {search[1]} C, code {code}: holds at "
                         f"{len(held)} of {len(ceilings)} points"
                         + ("" if len(held) == len(ceilings) else ", not at "
                            + ", ".join(f"{p[0]:g} V {p[1]} C" for p in grid() if p not in held)))
    every = {**{(0.0,) + s: c for s, c in picks[0.0].items()},
             **{(USE_SHIFT,) + s: c for s, c in picks[USE_SHIFT].items()}}
    flat = {}
    for (shift, supply, temperature), code in every.items():
        flat[supply, temperature] = max(code, flat.get((supply, temperature), -1))
    rules = research_rules(flat, ceilings)
    rising = research_rules(flat, ceilings, rises_only=True)
    lines += ["", "No re-search is needed within these supply and temperature distances of the search point "
              "(every pair over the grid's spacings that holds for every search point and either shift):", ""]
    lines += [f"- {s:g} V and {t:g} C" for s, t in rules] or ["- none"]
    lines += ["", "The same, bounding rises of supply and temperature alone (falls unlimited):", ""]
    lines += [f"- {s:g} V and {t:g} C" for s, t in rising] or ["- none"]
    lines += ["", "Codes that do not hold where they are used (search point, used point, code):", ""]
    lines += [f"- {a[0]:g} V {a[1]} C -> {b[0]:g} V {b[1]} C, code {c}"
              for a, b, c in failing_pairs(flat, ceilings)] or ["- none"]
    if monitor:
        lines += ["", "Transient monitor at the grid's corners (flipped start):", "",
                  "| Point | code 0 mV | code 25 mV | code 50 mV | replica pick 0 / 25 / 50 mV | settle | agreement |",
                  "|---|---|---|---|---|---|---|"]
        for p, m in sorted(monitor.items()):
            lines.append(f"| {p[0]:g} V {p[1]} C | {m['code_0mv']:g} | {m['code_25mv']:g} | {m['code_50mv']:g} | "
                         f"{m['pick_0mv']:g} / {m['pick_25mv']:g} / {m['pick_50mv']:g} | "
                         f"{m['settle_cycles']:g} | {m['code_agreement_steps']:g} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Code hold window over supply and temperature at sf")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="cores for each signoff sim call")
    parser.add_argument("--no-monitor", action="store_true", help="leave the transient monitor out")
    parser.add_argument("--keep", action="store_true", help="read the logs of earlier runs in place of new runs")
    parser.add_argument("--joint-only", action="store_true", help="only the joint moves, reported in joint.md")
    options = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    minimum = runs.goal_minimum(GOAL)
    joint = {pair: run_joint(*pair, options.jobs, options.keep) for pair in joint_pairs()}
    if options.joint_only:
        text = joint_report(joint, minimum)
        (OUT / "joint.md").write_text(text)
        print(text, end="")
        return 0

    picks = run_picks(options.jobs, options.keep)
    nominal = {code: run_nominal(code, options.jobs, options.keep) for code in CODES}
    check_monotonic(nominal)
    chosen = sorted({c for shift in SHIFTS for c in picks[shift].values()})
    measured = search_mismatch(chosen, nominal, minimum, options.jobs, options.keep)
    ceilings = {p: highest_holding({c: s["m4s"] for c, s in measured[p].items()}, minimum) for p in grid()}
    monitor = {} if options.no_monitor else run_monitor(options.jobs, options.keep)
    text = report(picks, nominal, measured, ceilings, monitor, minimum) + "\n" + joint_report(joint, minimum)
    (OUT / "report.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DriftError, runs.RunError) as error:
        sys.exit(f"drift: {error}")
