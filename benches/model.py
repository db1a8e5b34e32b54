# ----------------------------------------------------------------------------
# model.py   Failure model fitted and checked at one corner
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import age  # noqa: E402
import butterfly  # noqa: E402
import failure_model as fm  # noqa: E402
import hs_snm  # noqa: E402
import macro  # noqa: E402
import wm  # noqa: E402
from netlist import read_subckts  # noqa: E402

MISMATCH_TABLE = os.path.join(ROOT, "doc", "tables", "mismatch.csv")

# ============================================================================
# Fit plan
# ============================================================================
# The comparison runs at 50 mV, so the fit shifts straddle it and never
# include it.
FIT_SHIFTS = (0.0, 0.1)
COMPARE_SHIFT = 0.05
CODES = tuple(range(8))
STEP_V = 0.01
LEVEL_ORDER = 2
SHIFT_ORDER = 1

MACRO_BITS = 272
MACRO_YIELD = 0.99
YIELD_BITS = 16384
# vmin is searched at typical only, over these supplies
VMIN_CORNER = "tt"
VMIN_SUPPLIES = (1.0, 1.1, 1.2, 1.3, 1.4, 1.6, 1.8)

LATCH = ("xpu0", "xpu1", "xpd0", "xpd1", "xpg0", "xpg1")
DRIVER = ("xpu",) + tuple(f"xl{i}" for i in range(7))

COARSE_V = 0.02
FINE_V = 0.001
FINE_BELOW_V = 0.04
# The ramp for the write sensitivities starts this far below the first
# coarse point past the flip and rises by RAMP_SPAN_V.
RAMP_BELOW_V = 0.06
RAMP_SPAN_V = 0.08
RAMP_NS = 400.0
RAMP_STEP_NS = 1.0


# ============================================================================
# Netlist facts
# ============================================================================
def device_sizes(netlist, cell):
    """{instance: (kind, W, L)} of a cell's kit transistors."""
    with open(netlist) as f:
        subckts = read_subckts(f.read())
    if cell not in subckts:
        raise macro.BenchError(f"{netlist} has no .subckt {cell}")
    sizes = {}
    for tokens in subckts[cell][1]:
        model = next((t.lower() for t in tokens if t.lower().startswith("sky130_fd_pr__")), "")
        values = {k.lower(): v for k, _, v in (t.partition("=") for t in tokens if "=" in t)}
        if "nfet_01v8" not in model and "pfet_01v8" not in model:
            continue
        try:
            sizes[tokens[0].lower()] = ("nfet" if "nfet" in model else "pfet",
                                        float(values["w"]), float(values["l"]))
        except (KeyError, ValueError):
            raise macro.BenchError(f"{cell}.{tokens[0]}: no readable W and L") from None
    return sizes


def kit_device(path, kind):
    return f"m.{path}.msky130_fd_pr__{kind}_01v8"


def raise_vth(kind):
    """delvto sign that raises |Vth|."""
    return "+" if kind == "nfet" else "-"


# ============================================================================
# Control fragments
# ============================================================================
def legs(prefix, code, supply):
    return [f"alter v{prefix}{i} dc = {supply if i >= code else 0}" for i in range(7)]


def butterfly_lines(name, supply):
    return ["alter rfq = 1", "alter rfqb = 1e12",
            f"tran {hs_snm.RAMP_STEP_NS}n {hs_snm.RAMP_NS}n",
            f"wrdata {name}_f.txt v(fq) v(qb)",
            "alter rfq = 1e12", "alter rfqb = 1",
            f"tran {hs_snm.RAMP_STEP_NS}n {hs_snm.RAMP_NS}n",
            f"wrdata {name}_b.txt v(fqb) v(q)"]


def moved(device, kind, variable, sign, body):
    """Lines that run `body` with one device's threshold moved by STEP_V."""
    direction = raise_vth(kind) if sign > 0 else ("-" if raise_vth(kind) == "+" else "+")
    # A let vector lives in the plot of its analysis, so the value to restore
    # is kept in a shell variable, which outlives the body's analyses.
    return [f"let {variable} = @{device}[delvto]",
            f"set {variable} = \"$&{variable}\"",
            f"alter @{device}[delvto] = {variable} {direction} {STEP_V}",
            *body,
            f"alter @{device}[delvto] = ${variable}"]


# ============================================================================
# Session 1: replica pick and the transistor butterfly at 50 mV
# ============================================================================
def pick_session(env, folder, supply):
    """hs_snm's own deck and search at one supply, nominal devices, with the
    core cell at the code that the controller's guard band leaves."""
    top = hs_snm.top_text(supply).replace("{vdd}", f"{supply:g}")
    text = hs_snm.deck_text(env, top, supply, COMPARE_SHIFT,
                            "model bench, replica pick and core butterfly at 50 mV",
                            guard=hs_snm.GUARD_STEPS)
    log = run(folder, "pick", text)

    picked = int(macro.measured(log, ["picked"])["picked"])
    if picked not in CODES:
        raise macro.BenchError(f"replica pick {picked} is no code")
    flips = macro.measured(log, [f"flip{c}" for c in range(picked, 8)])
    if picked != hs_snm.pick_code({c: flips[f"flip{c}"] for c in range(picked, 8)}, supply):
        raise macro.BenchError(f"session picked code {picked}, the flips say otherwise")
    code = hs_snm.guarded(picked)
    if macro.measured(log, ["core"])["core"] != code:
        raise macro.BenchError(f"session set the core to another code than {code}")
    forward = hs_snm.read_curve(os.path.join(folder, "forward.txt"), True)
    backward = hs_snm.read_curve(os.path.join(folder, "backward.txt"), False)
    level = macro.measured(log, ["v(cwwl)"])["v(cwwl)"]
    return {"code": code, "pick": picked, "level": level, "snm": butterfly.snm(forward, backward),
            "cpu": macro.cpu_seconds(log)}


# ============================================================================
# Session 2: butterflies and driver levels for the fit
# ============================================================================
CELL_TOP = """\
* supply and held bitlines
VDD vdd 0 %(supply)s
VBL wbl 0 %(supply)s
VRBL rbl 0 %(supply)s

* core cell at its own driver's level
VCEN cen 0 %(supply)s
%(legs)s
XCWD cen cleg0 cleg1 cleg2 cleg3 cleg4 cleg5 cleg6 cwwl vdd 0 wwl_driver
CCWW cwwl 0 14f
XCORE wbl wbl rbl cwwl 0 q qb vdd 0 bitcell8t

* forcing ramps for the butterfly
VFQ fq 0 PWL(0 0 %(ramp)sn %(supply)s)
VFQB fqb 0 PWL(0 0 %(ramp)sn %(supply)s)
RFQ fq q 1e12
RFQB fqb qb 1e12
"""


def cell_control(supply, reads, alters, latch, driver, sensitivity_code):
    lines = ["set num_threads=1", *reads]

    # driver levels and their threshold sensitivities
    for code in CODES:
        lines += legs("cleg", code, supply)
        lines += ["op", f"let level{code} = v(cwwl)", f"print level{code}"]
        for name, (device, kind) in driver.items():
            for sign, tag in ((1, "p"), (-1, "m")):
                lines += moved(device, kind, "base", sign,
                               ["op", f"let level{code}_{name}_{tag} = v(cwwl)",
                                f"print level{code}_{name}_{tag}"])

    # butterflies at every code and fit shift, sensitivities at one code
    for index, shift in enumerate(FIT_SHIFTS):
        lines += [f"let dvt_age = {shift}", *alters]
        for code in CODES:
            lines += legs("cleg", code, supply)
            lines += butterfly_lines(f"fit{index}_{code}", supply)
        lines += legs("cleg", sensitivity_code, supply)
        for name, (device, kind) in latch.items():
            for sign, tag in ((1, "p"), (-1, "m")):
                lines += moved(device, kind, "base", sign,
                               butterfly_lines(f"sens{index}_{name}_{tag}", supply))
    return lines + ["quit"]


def lobes_of(folder, name):
    forward = hs_snm.read_curve(os.path.join(folder, f"{name}_f.txt"), True)
    backward = hs_snm.read_curve(os.path.join(folder, f"{name}_b.txt"), False)
    return butterfly.lobes(forward, backward)


def cell_session(env, folder, supply, sensitivity_code):
    top = CELL_TOP % {"supply": f"{supply:g}", "ramp": f"{hs_snm.RAMP_NS:g}",
                      "legs": "\n".join(f"Vcleg{i} cleg{i} 0 0" for i in range(7))}
    fets = age.load([env["SIGNOFF_NETLIST"]], top)
    reads, alters = age.alter_lines(fets, [("q", 1)])
    kinds = {f.path: f.kind for f in fets}
    latch = {n: (kit_device(f"xcore.{n}", kinds[f"xcore.{n}"]), kinds[f"xcore.{n}"]) for n in LATCH}
    driver = {n: (kit_device(f"xcwd.{n}", kinds[f"xcwd.{n}"]), kinds[f"xcwd.{n}"]) for n in DRIVER}
    text = "\n".join([
        "* model bench, fit butterflies and driver levels",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        top, ".control",
        *cell_control(supply, reads, alters, latch, driver, sensitivity_code),
        ".endc", ".end"]) + "\n"
    return read_cell(folder, run(folder, "cell", text))


def read_cell(folder, log):
    """Levels, level sensitivities, fit points and lobe sensitivities of a
    cell session's log and curves."""
    names = [f"level{c}" for c in CODES]
    names += [f"level{c}_{d}_{t}" for c in CODES for d in DRIVER for t in "pm"]
    values = macro.measured(log, names)
    levels = np.array([values[f"level{c}"] for c in CODES])
    level_sens = {c: {d: fm.sensitivity(values[f"level{c}_{d}_m"], values[f"level{c}_{d}_p"], STEP_V)
                      for d in DRIVER} for c in CODES}
    fit = []
    for index, shift in enumerate(FIT_SHIFTS):
        for code in CODES:
            fit.append((levels[code], shift, *lobes_of(folder, f"fit{index}_{code}")))
    sens = []
    for index in range(len(FIT_SHIFTS)):
        # The core holds 1, so its Q-high lobe is the one that aging shrinks.
        sens.append({n: fm.sensitivity(lobes_of(folder, f"sens{index}_{n}_m")[1],
                                       lobes_of(folder, f"sens{index}_{n}_p")[1], STEP_V)
                     for n in LATCH})
    return {"levels": levels, "level_sens": level_sens, "fit": np.array(fit), "sens": sens,
            "cpu": macro.cpu_seconds(log)}


# ============================================================================
# Session 3: write flips for the fit
# ============================================================================
def write_control(supply, reads, alters, latch):
    """DC sweeps give each fit shift's flip, as in the wm bench. The
    sensitivities come from slow WWL ramps through the flip, which lag the
    DC fold by nearly the same amount in every run, at a fraction of the
    cost of a fine DC sweep."""
    lines = ["set num_threads=1", *reads, "save v(wwl) v(q) v(qb)"]
    ramp = [f"tran {RAMP_STEP_NS:g}n {RAMP_NS:g}n 0 {RAMP_STEP_NS:g}n"]
    for index, shift in enumerate(FIT_SHIFTS):
        lines += [f"let dvt_age = {shift}", *alters,
                  f"dc vwwl 0 {supply:g} {COARSE_V}",
                  f"wrdata flip{index}_coarse.txt v(wwl) v(q) v(qb)",
                  "let held = v(q) - v(qb)",
                  "let first = length(held) - 1",
                  "let k = length(held) - 1",
                  "while k >= 0",
                  "  if held[k] < 0",
                  "    let first = k",
                  "  end",
                  "  let k = k - 1",
                  "end",
                  f"let fine = v(wwl)[first] - {FINE_BELOW_V}",
                  f"let ramp = v(wwl)[first] - {RAMP_BELOW_V}",
                  "let top = v(wwl)[first]",
                  'set fine = "$&fine"',
                  'set ramp = "$&ramp"',
                  'set top = "$&top"',
                  f"dc vwwl $fine $top {FINE_V:g}",
                  f"wrdata flip{index}_nominal.txt v(wwl) v(q) v(qb)",
                  "alter vwwl dc = $ramp"]
        for name, (device, kind) in latch.items():
            for sign, tag in ((1, "p"), (-1, "m")):
                lines += moved(device, kind, "base", sign,
                               ramp + [f"wrdata flip{index}_{name}_{tag}.txt v(wwl) v(q) v(qb)"])
        lines += ["alter vwwl dc = 0"]
    return lines + ["quit"]


def flip_of(folder, name):
    return wm.flip_voltage(*wm.read_sweep(os.path.join(folder, f"{name}.txt")))


def write_session(env, folder, supply):
    # The ramp source adds to VWWL in a transient and is 0 V in a DC sweep.
    top = wm.TOP.replace("{vdd}", f"{supply:g}").replace(
        "VWWL wwl 0 DC 0", f"VWWL wwl_dc 0 DC 0\nVRAMP wwl wwl_dc PWL(0 0 {RAMP_NS:g}n {RAMP_SPAN_V:g})")
    if "VRAMP" not in top:
        raise macro.BenchError("the wm bench's top has no VWWL line to ramp")
    fets = age.load([env["SIGNOFF_NETLIST"]], top)
    reads, alters = age.alter_lines(fets, wm.HOLDS)
    kinds = {f.path: f.kind for f in fets}
    latch = {n: (kit_device(f"xcell.{n}", kinds[f"xcell.{n}"]), kinds[f"xcell.{n}"]) for n in LATCH}
    text = "\n".join([
        "* model bench, write flips of an aged cell",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {macro.STDCELLS}",
        f".include {env['SIGNOFF_NETLIST']}",
        top, *wm.nodesets(supply), ".control",
        *write_control(supply, reads, alters, latch), ".endc", ".end"]) + "\n"
    return read_write(folder, run(folder, "write", text))


def read_write(folder, log):
    """Flip levels and their device sensitivities of a write session."""
    flips, sens = [], []
    for index in range(len(FIT_SHIFTS)):
        coarse = flip_of(folder, f"flip{index}_coarse")
        nominal = flip_of(folder, f"flip{index}_nominal")
        if abs(nominal - coarse) > COARSE_V:
            raise macro.BenchError(f"fine flip {nominal:.4f} V is outside the coarse bracket near {coarse:.4f} V")
        flips.append(nominal)
        sens.append({n: fm.sensitivity(flip_of(folder, f"flip{index}_{n}_m"),
                                       flip_of(folder, f"flip{index}_{n}_p"), STEP_V)
                     for n in LATCH})
    return {"flips": np.array(flips), "sens": sens, "cpu": macro.cpu_seconds(log)}


# ============================================================================
# Model at one supply
# ============================================================================
def interpolate(per_shift, shift):
    """A quantity known at the fit shifts, linear in between."""
    return float(np.interp(shift, FIT_SHIFTS, per_shift))


def level_sigma(cell, code, sigmas):
    terms = [cell["level_sens"][code][d] for d in DRIVER]
    return fm.sigma_rss(terms, [sigmas["driver"][d] for d in DRIVER])


def half_select(cell, code, shift, sigmas):
    """Half-select SNM mean and sigma (mV) at a code's level. The mean is the
    smaller of the two lobes' surfaces; the sigma uses the held lobe's
    sensitivities, taken at the picked code, and the driver's level spread."""
    fit = cell["fit"]
    other = fm.fit_surface(fit[:, 0], fit[:, 1], fit[:, 2], LEVEL_ORDER, SHIFT_ORDER)
    held = fm.fit_surface(fit[:, 0], fit[:, 1], fit[:, 3], LEVEL_ORDER, SHIFT_ORDER)
    level = cell["levels"][code]
    latch = [interpolate([s[n] for s in cell["sens"]], shift) for n in LATCH]
    sigma = fm.sigma_rss(latch + [held.slope_level(level, shift)],
                         [sigmas["latch"][n] for n in LATCH] + [level_sigma(cell, code, sigmas)])
    residual = max(fm.fit_residual(held, fit[:, 0], fit[:, 1], fit[:, 3]),
                   fm.fit_residual(other, fit[:, 0], fit[:, 1], fit[:, 2]))
    return {"level": level, "mean": 1000 * min(held(level, shift), other(level, shift)),
            "sigma": 1000 * sigma, "residual": 1000 * residual}


def write_margin(cell, write, code, shift, sigmas):
    """Write margin mean and sigma (mV): the code's level minus the flip."""
    flip = interpolate(write["flips"], shift)
    latch = [interpolate([s[n] for s in write["sens"]], shift) for n in LATCH]
    sigma = fm.sigma_rss(latch + [1.0], [sigmas["latch"][n] for n in LATCH] + [level_sigma(cell, code, sigmas)])
    return {"mean": 1000 * (cell["levels"][code] - flip), "sigma": 1000 * sigma}


def aging_step(cell, code):
    """Shift that costs the held lobe one code step at `code`, in volts. The
    step is the one to the next code down, or up from code 0."""
    fit = cell["fit"]
    held = fm.fit_surface(fit[:, 0], fit[:, 1], fit[:, 3], LEVEL_ORDER, SHIFT_ORDER)
    lower, upper = (code - 1, code) if code > 0 else (0, 1)
    levels = cell["levels"]
    step = held(levels[lower], COMPARE_SHIFT) - held(levels[upper], COMPARE_SHIFT)
    return fm.step_shift(step, held.slope_shift(levels[code], COMPARE_SHIFT))


def margins_at(pick, cell, write, sigmas):
    """Half-select at the picked code and write at code 0, the lowest level
    that a search can reach, which the write-margin row also takes."""
    return (half_select(cell, pick["code"], COMPARE_SHIFT, sigmas),
            write_margin(cell, write, 0, COMPARE_SHIFT, sigmas))


def failure(hs, wr):
    p_hs = fm.fail_probability(hs["mean"], hs["sigma"], fm.HS_LIMIT_MV)
    p_wm = fm.fail_probability(wr["mean"], wr["sigma"], fm.WM_LIMIT_MV)
    return p_hs, p_wm, fm.bit_failure(p_hs, p_wm)


def slack(hs, wr):
    """Sigmas by which the macro's bit failure beats its budget."""
    return fm.yield_slack(failure(hs, wr)[2], MACRO_BITS, MACRO_YIELD)


def threshold_sigmas(env):
    table = fm.read_mismatch_table(MISMATCH_TABLE)
    cell = device_sizes(env["SIGNOFF_NETLIST"], "bitcell8t")
    driver = device_sizes(env["SIGNOFF_NETLIST"], "wwl_driver")
    return {"latch": {n: fm.sigma_vth(table, *cell[n]) for n in LATCH},
            "driver": {n: fm.sigma_vth(table, *driver[n]) for n in DRIVER}}


def supply_run(env, supply, tag):
    folder = os.path.join(env["SIGNOFF_DIR"], tag)
    os.makedirs(folder, exist_ok=True)
    pick = pick_session(env, folder, supply)
    cell = cell_session(env, folder, supply, pick["code"])
    write = write_session(env, folder, supply)
    return pick, cell, write


def run(folder, name, text):
    macro.spiceinit(folder)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as f:
        f.write(text)
    return macro.run_deck(folder, path)


# ============================================================================
# Bench
# ============================================================================
def main():
    env = macro.environment()
    supply = float(env["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    sigmas = threshold_sigmas(env)

    pick, cell, write = supply_run(env, supply, "corner")
    cpu = pick["cpu"] + cell["cpu"] + write["cpu"]
    if abs(cell["levels"][pick["code"]] - pick["level"]) > 0.001:
        raise macro.BenchError(f"core level {pick['level']:.4f} V in the pick session, "
                               f"{cell['levels'][pick['code']]:.4f} V in the fit session")
    hs, wr = margins_at(pick, cell, write, sigmas)
    p_hs, p_wm, p_bit = failure(hs, wr)

    lines = [f"pick = {pick['pick']}",
             f"code = {pick['code']}",
             f"level_v = {hs['level']:.4f}",
             f"snm_transistor_mv = {1000 * pick['snm']:.2f}",
             f"snm_model_mv = {hs['mean']:.2f}",
             f"hs_error_mv = {abs(hs['mean'] - 1000 * pick['snm']):.2f}",
             f"hs_sigma_model_mv = {hs['sigma']:.2f}",
             f"hs_m4s_model_mv = {hs['mean'] - 4 * hs['sigma']:.2f}",
             f"fit_residual_mv = {hs['residual']:.2f}",
             f"wm_code0_model_mv = {wr['mean']:.2f}",
             f"wm_sigma_model_mv = {wr['sigma']:.2f}",
             f"hs_fail_per_bit = {p_hs:.3e}",
             f"wm_fail_per_bit = {p_wm:.3e}",
             f"yield_16kbit = {fm.yield_bits(p_bit, YIELD_BITS):.8f}"]

    # The aging figures and vmin are the model's own arithmetic. Where it has
    # no answer they are left out with the reason in the log, and their rows
    # show as not measured, so that the agreement row is still judged.
    try:
        growth = aging_step(cell, pick["code"])
        lines += [f"step_shift_mv = {1000 * growth:.1f}",
                  f"search_interval_years = {fm.search_interval(growth) / fm.YEAR_S:.2f}"]
    except fm.ModelError as error:
        print(f"model: no aging step: {error}", file=sys.stderr)

    for code in CODES:
        at_code = half_select(cell, code, COMPARE_SHIFT, sigmas)
        lines += [f"snm_model_code{code}_mv = {at_code['mean']:.2f}",
                  f"hs_sigma_model_code{code}_mv = {at_code['sigma']:.2f}"]

    if corner == VMIN_CORNER:
        slacks = []
        for other in VMIN_SUPPLIES:
            if abs(other - supply) < 1e-6:
                slacks.append(slack(hs, wr))
                continue
            runs = supply_run(env, other, f"vdd_{other:.2f}")
            cpu += sum(r["cpu"] for r in runs)
            slacks.append(slack(*margins_at(runs[0], runs[1], runs[2], sigmas)))
        for other, value in zip(VMIN_SUPPLIES, slacks):
            lines.append(f"slack_{other:.2f}v_sigma = {value:.2f}".replace(".", "p", 1))
        try:
            lines.append(f"vmin_v = {fm.vmin(VMIN_SUPPLIES, slacks):.3f}")
        except fm.ModelError as error:
            print(f"model: no vmin: {error}", file=sys.stderr)

    lines.append(f"cpu_s = {cpu:.1f}")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (macro.BenchError, butterfly.ButterflyError, age.NetlistError, fm.ModelError, OSError) as error:
        sys.exit(f"model: {error}")
