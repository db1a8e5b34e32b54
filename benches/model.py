# ----------------------------------------------------------------------------
# model.py   Failure model fitted and checked at one corner
# ----------------------------------------------------------------------------

import json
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
# The rows are judged at 50 mV, so the fit shifts straddle it and never
# include it. The comparison butterflies run at 50 mV and halfway between two
# codes' levels, a point that no fit run used.
FIT_SHIFTS = (0.0, 0.1)
COMPARE_SHIFT = 0.05
TAIL_SIGMAS = 4
CODES = tuple(range(8))
# Latch sensitivities are taken at these codes and are linear in level
# between them. Against every code, three codes moved no sigma at sf by more
# than 0.01 mV (model bench at sf, static butterflies), for a third of the
# butterflies.
SENS_CODES = (0, 3, 7)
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
REPLICA_CELLS = 16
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
# The replica's trip is swept up to this far above the supply, so that a
# corner whose row clears at code 7 still has a trip level and a spread.
TRIP_ABOVE_V = 0.6
# The moved-device ramps span the nominal trip by this much either way.
TRIP_SPAN_V = 0.06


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


def devices(fets, instance, names):
    """{name: (device, kind)} of the named transistors of one instance."""
    kinds = {f.path: f.kind for f in fets}
    return {n: (kit_device(f"{instance}.{n}", kinds[f"{instance}.{n}"]), kinds[f"{instance}.{n}"])
            for n in names}


def raise_vth(kind):
    """delvto sign that raises |Vth|."""
    return "+" if kind == "nfet" else "-"


# ============================================================================
# Control fragments
# ============================================================================
def legs(prefix, code, supply):
    return [f"alter v{prefix}{i} dc = {supply if i >= code else 0}" for i in range(7)]


def butterfly_lines(name):
    """hs_snm's static butterfly into NAME_f.txt and NAME_b.txt."""
    return hs_snm.butterfly_lines(f"{name}_f.txt", f"{name}_b.txt")


def first_flip(held):
    """Lines that set `first` to the first sweep point at which `held` is
    negative, or to the last point where none is."""
    return [f"let held = {held}",
            "let first = length(held) - 1",
            "let k = length(held) - 1",
            "while k >= 0",
            "  if held[k] < 0",
            "    let first = k",
            "  end",
            "  let k = k - 1",
            "end"]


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

    picked, _, _ = hs_snm.checked_pick(log, supply)
    code = hs_snm.guarded(picked)
    if macro.measured(log, ["core"])["core"] != code:
        raise macro.BenchError(f"session set the core to another code than {code}")
    forward = hs_snm.read_curve(os.path.join(folder, "forward.txt"), True)
    backward = hs_snm.read_curve(os.path.join(folder, "backward.txt"), False)
    level = macro.measured(log, ["v(cwwl)"])["v(cwwl)"]
    return {"code": code, "pick": picked, "level": level, "snm": butterfly.snm(forward, backward),
            "cpu": macro.cpu_seconds(log)}


# ============================================================================
# Session 2: the replica cell's trip
# ============================================================================
REPLICA_TOP = """\
* supply and held bitlines
VDD vdd 0 %(supply)s
VBL wbl 0 %(supply)s

* replica cell holding 0 on a swept wordline, the ramp 0 V in a DC sweep,
* its reset off as in a search
VWWL wwl_dc 0 DC 0
VRAMP wwl wwl_dc PWL(0 0 %(ramp)sn %(span)s)
VRST rst 0 0
XREP wbl wbl wwl rst q qb vdd 0 replica_cell
"""


def replica_control(supply, reads, alters, latch):
    """A coarse DC sweep brackets the level at which the replica cell flips
    from 0 with both bitlines held high, and a fine one resolves it. Each
    latch device is then moved both ways under a slow ramp through that
    level. Past the flip the cell sits near a single state with both nodes
    at mid-supply, where DC sweeps need gmin stepping, so the moved runs are
    ramps. With no flip below the sweep's top the later runs sit at the top
    and are not read."""
    top = supply + TRIP_ABOVE_V
    ramp = [f"tran {RAMP_STEP_NS:g}n {RAMP_NS:g}n 0 {RAMP_STEP_NS:g}n"]
    lines = ["set num_threads=1", *reads, f"let dvt_age = {COMPARE_SHIFT}", *alters,
             "save v(wwl) v(q) v(qb)",
             f"dc vwwl 0 {top:g} {COARSE_V}",
             "wrdata trip_coarse.txt v(wwl) v(q) v(qb)",
             *first_flip("v(qb) - v(q)"),
             f"let fine = v(wwl)[first] - {FINE_BELOW_V}",
             "let top = v(wwl)[first]",
             f"let low = v(wwl)[first] - {TRIP_SPAN_V + COARSE_V}",
             'set fine = "$&fine"',
             'set top = "$&top"',
             'set low = "$&low"',
             f"dc vwwl $fine $top {FINE_V:g}",
             "wrdata trip_nominal.txt v(wwl) v(q) v(qb)",
             "alter vwwl dc = $low",
             *ramp, "wrdata trip_ramp.txt v(wwl) v(q) v(qb)"]
    for name, (device, kind) in latch.items():
        for sign, tag in ((1, "p"), (-1, "m")):
            lines += moved(device, kind, "base", sign,
                           ramp + [f"wrdata trip_{name}_{tag}.txt v(wwl) v(q) v(qb)"])
    return lines + ["quit"]


def trip_of(folder, name):
    """WWL at which the replica's 0 flips: the node that starts high is QB."""
    wwl, q, qb = wm.read_sweep(os.path.join(folder, f"{name}.txt"))
    return wm.flip_voltage(wwl, qb, q)


def replica_session(env, folder, supply):
    top = REPLICA_TOP % {"supply": f"{supply:g}", "ramp": f"{RAMP_NS:g}",
                         "span": f"{2 * TRIP_SPAN_V + COARSE_V:g}"}
    fets = age.load([env["SIGNOFF_NETLIST"]], top)
    reads, alters = age.alter_lines(fets, [("q", 0)])
    latch = devices(fets, "xrep", LATCH)
    text = session_deck(env, "model bench, trip of an aged replica cell", top,
                        replica_control(supply, reads, alters, latch),
                        before=[f".nodeset v(q)=0 v(qb)={supply:g}"])
    return read_replica(folder, run(folder, "replica", text))


def read_replica(folder, log):
    """Trip level and its device sensitivities, or no trip where the cell
    holds up to the sweep's top."""
    wwl, q, qb = wm.read_sweep(os.path.join(folder, "trip_coarse.txt"))
    if q[0] >= qb[0]:
        raise macro.BenchError("the replica cell does not start holding 0")
    if np.all(qb > q):
        return {"trip": None, "sens": None, "top": float(wwl[-1]), "cpu": macro.cpu_seconds(log)}
    coarse = trip_of(folder, "trip_coarse")
    nominal = trip_of(folder, "trip_nominal")
    if abs(nominal - coarse) > COARSE_V:
        raise macro.BenchError(f"fine trip {nominal:.4f} V is outside the coarse bracket near {coarse:.4f} V")
    sens = {n: fm.sensitivity(trip_of(folder, f"trip_{n}_m"), trip_of(folder, f"trip_{n}_p"), STEP_V)
            for n in LATCH}
    return {"trip": nominal, "sens": sens, "ramp_lag": trip_of(folder, "trip_ramp") - nominal,
            "top": float(wwl[-1]), "cpu": macro.cpu_seconds(log)}


# ============================================================================
# Session 3: butterflies and driver levels for the fit
# ============================================================================
# The core cell's Q and QB, forced in turn for its butterfly
FORCING = """\
* forcing ramps for the butterfly
VFQ fq 0 PWL(0 0 %(ramp)sn %(supply)s)
VFQB fqb 0 PWL(0 0 %(ramp)sn %(supply)s)
RFQ fq q 1e12
RFQB fqb qb 1e12
"""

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

""" + FORCING


def cell_control(supply, reads, alters, latch, driver):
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

    # butterflies at every code and fit shift, sensitivities at some codes
    for index, shift in enumerate(FIT_SHIFTS):
        lines += [f"let dvt_age = {shift}", *alters]
        for code in CODES:
            lines += legs("cleg", code, supply)
            lines += butterfly_lines(f"fit{index}_{code}")
            if code not in SENS_CODES:
                continue
            for name, (device, kind) in latch.items():
                for sign, tag in ((1, "p"), (-1, "m")):
                    lines += moved(device, kind, "base", sign,
                                   butterfly_lines(f"sens{index}_{code}_{name}_{tag}"))
    return lines + ["quit"]


def curves_of(folder, name):
    return (hs_snm.read_curve(os.path.join(folder, f"{name}_f.txt"), True),
            hs_snm.read_curve(os.path.join(folder, f"{name}_b.txt"), False))


def lobes_of(folder, name):
    return butterfly.lobes(*curves_of(folder, name))


def cell_session(env, folder, supply):
    top = CELL_TOP % {"supply": f"{supply:g}", "ramp": f"{hs_snm.RAMP_NS:g}",
                      "legs": "\n".join(f"Vcleg{i} cleg{i} 0 0" for i in range(7))}
    fets = age.load([env["SIGNOFF_NETLIST"]], top)
    reads, alters = age.alter_lines(fets, [("q", 1)])
    latch = devices(fets, "xcore", LATCH)
    driver = devices(fets, "xcwd", DRIVER)
    text = session_deck(env, "model bench, fit butterflies and driver levels", top,
                        cell_control(supply, reads, alters, latch, driver))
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
    # The core holds 1, so its Q-high lobe is the one that aging shrinks.
    sens = [{code: {n: fm.sensitivity(lobes_of(folder, f"sens{index}_{code}_{n}_m")[1],
                                      lobes_of(folder, f"sens{index}_{code}_{n}_p")[1], STEP_V)
                    for n in LATCH} for code in SENS_CODES}
            for index in range(len(FIT_SHIFTS))]
    return {"levels": levels, "level_sens": level_sens, "fit": np.array(fit), "sens": sens,
            "cpu": macro.cpu_seconds(log)}


# ============================================================================
# Session 4: write flips for the fit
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
                  *first_flip("v(q) - v(qb)"),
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
    latch = devices(fets, "xcell", LATCH)
    text = session_deck(env, "model bench, write flips of an aged cell", top,
                        write_control(supply, reads, alters, latch),
                        includes=[macro.STDCELLS], before=wm.nodesets(supply))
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
# Session 5: comparison butterflies
# ============================================================================
COMPARE_TOP = """\
* supply and held bitlines
VDD vdd 0 %(supply)s
VBL wbl 0 %(supply)s
VRBL rbl 0 %(supply)s

* core cell on a wordline set between two codes' levels
VWWL cwwl 0 DC %(level)s
XCORE wbl wbl rbl cwwl 0 q qb vdd 0 bitcell8t

""" + FORCING


def compare_control(supply, reads, alters, latch, tail):
    """The nominal butterfly at the comparison level, then the butterfly at
    the model's tail point: every latch threshold and the level moved as
    `tail` gives."""
    lines = ["set num_threads=1", *reads, f"let dvt_age = {COMPARE_SHIFT}", *alters,
             *butterfly_lines("compare_nominal")]
    for name, (device, kind) in latch.items():
        # The move is in |Vth|, which a pfet's delvto lowers.
        lines += [f"let base = @{device}[delvto]",
                  f"alter @{device}[delvto] = base {raise_vth(kind)} {tail['latch'][name]:.6f}"]
    return lines + [f"alter vwwl dc = {tail['level']:.6f}",
                    *butterfly_lines("compare_tail"), "quit"]


def compare_session(env, folder, supply, level, tail):
    top = COMPARE_TOP % {"supply": f"{supply:g}", "level": f"{level:.6f}", "ramp": f"{hs_snm.RAMP_NS:g}"}
    fets = age.load([env["SIGNOFF_NETLIST"]], top)
    reads, alters = age.alter_lines(fets, [("q", 1)])
    latch = devices(fets, "xcore", LATCH)
    text = session_deck(env, "model bench, core butterflies at a point that no fit used", top,
                        compare_control(supply, reads, alters, latch, tail))
    log = run(folder, "compare", text)
    return {"nominal": butterfly.snm(*curves_of(folder, "compare_nominal")),
            "tail": butterfly.snm(*curves_of(folder, "compare_tail")),
            "cpu": macro.cpu_seconds(log)}


# ============================================================================
# Model at one supply
# ============================================================================
def interpolate(per_shift, shift):
    """A quantity known at the fit shifts, linear in between."""
    return float(np.interp(shift, FIT_SHIFTS, per_shift))


def surfaces(cell):
    """The held (Q-high) and the other lobe's fitted surfaces."""
    fit = cell["fit"]
    return (fm.fit_surface(fit[:, 0], fit[:, 1], fit[:, 3], LEVEL_ORDER, SHIFT_ORDER),
            fm.fit_surface(fit[:, 0], fit[:, 1], fit[:, 2], LEVEL_ORDER, SHIFT_ORDER))


def level_sigma(cell, code, sigmas):
    terms = [cell["level_sens"][code][d] for d in DRIVER]
    return fm.sigma_rss(terms, [sigmas["driver"][d] for d in DRIVER])


def latch_at_level(cell, level, shift):
    """Held-lobe sensitivities to each latch threshold at a level, linear in
    level between the codes that have them and in shift between fit shifts."""
    known = sorted(cell["sens"][0])
    levels = cell["levels"][known]
    return [interpolate([float(np.interp(level, levels, [s[c][n] for c in known])) for s in cell["sens"]], shift)
            for n in LATCH]


def latch_sensitivities(cell, code, shift):
    return latch_at_level(cell, cell["levels"][code], shift)


def half_select(cell, code, shift, sigmas):
    """Half-select SNM mean and sigma (mV) at a code's level. The mean is the
    smaller of the two lobes' surfaces; the sigma uses the held lobe's
    sensitivities at that code and the driver's level spread."""
    held, other = surfaces(cell)
    level = cell["levels"][code]
    sigma = fm.sigma_rss(latch_sensitivities(cell, code, shift) + [held.slope_level(level, shift)],
                         [sigmas["latch"][n] for n in LATCH] + [level_sigma(cell, code, sigmas)])
    fit = cell["fit"]
    residual = max(fm.fit_residual(held, fit[:, 0], fit[:, 1], fit[:, 3]),
                   fm.fit_residual(other, fit[:, 0], fit[:, 1], fit[:, 2]))
    return {"level": level, "mean": 1000 * min(held(level, shift), other(level, shift)),
            "sigma": 1000 * sigma, "residual": 1000 * residual}


def trip_sigma(replica, sigmas):
    return fm.sigma_rss([replica["sens"][n] for n in LATCH], [sigmas["replica"][n] for n in LATCH])


def nominal_pick(cell, replica):
    """Highest code whose level is below the nominal replica's trip."""
    if replica["trip"] is None:
        return CODES[-1]
    below = [c for c in CODES if cell["levels"][c] < replica["trip"]]
    return max(below) if below else 0


def code_probabilities(cell, replica, sigmas):
    """P(pick) of a row of REPLICA_CELLS mismatched replicas on one driver,
    and P(code) once the controller takes its guard step."""
    levels = np.asarray(cell["levels"])
    spread = [level_sigma(cell, c, sigmas) for c in CODES]
    trip = replica["trip"]
    pick = fm.pick_probabilities(levels, spread, trip, trip_sigma(replica, sigmas) if trip is not None else None,
                                 REPLICA_CELLS)
    return pick, fm.guarded_probabilities(pick, hs_snm.GUARD_STEPS)


def half_select_picks(cell, replica, shift, sigmas):
    """Half-select SNM over the codes that mismatched replica rows pick: the
    mean and sigma of the mixture, and its failure probability."""
    _, weights = code_probabilities(cell, replica, sigmas)
    parts = [half_select(cell, c, shift, sigmas) for c in CODES]
    means = [p["mean"] for p in parts]
    spreads = [p["sigma"] for p in parts]
    mean, sigma = fm.mixture(means, spreads, weights)
    return {"mean": mean, "sigma": sigma, "weights": weights,
            "p_fail": fm.mixture_fail_probability(means, spreads, weights, fm.HS_LIMIT_MV)}


def write_margin(cell, write, code, shift, sigmas):
    """Write margin mean and sigma (mV): the code's level minus the flip."""
    flip = interpolate(write["flips"], shift)
    latch = [interpolate([s[n] for s in write["sens"]], shift) for n in LATCH]
    sigma = fm.sigma_rss(latch + [1.0], [sigmas["latch"][n] for n in LATCH] + [level_sigma(cell, code, sigmas)])
    return {"mean": 1000 * (cell["levels"][code] - flip), "sigma": 1000 * sigma}


def aging_step(cell, code):
    """Shift that costs the held lobe one code step at `code`, in volts. The
    step is the one to the next code down, or up from code 0."""
    held, _ = surfaces(cell)
    lower, upper = (code - 1, code) if code > 0 else (0, 1)
    levels = cell["levels"]
    step = held(levels[lower], COMPARE_SHIFT) - held(levels[upper], COMPARE_SHIFT)
    return fm.step_shift(step, held.slope_shift(levels[code], COMPARE_SHIFT))


# ============================================================================
# Comparison point
# ============================================================================
def compare_level(cell, code):
    """Halfway between the code's level and the next one up (6 and 7 at
    code 7): a level that no fit run used."""
    lower = min(code, CODES[-2])
    return 0.5 * (cell["levels"][lower] + cell["levels"][lower + 1])


def at_level(cell, per_code, level):
    """A quantity known at each code's level, linear in level between."""
    return float(np.interp(level, cell["levels"], per_code))


def tail_point(cell, level, shift, sigmas):
    """The most likely point at which the held lobe falls TAIL_SIGMAS model
    sigmas below its mean, for the latch thresholds and the level:

        d_i = -k sigma_i^2 s_i / sigma_M,   sigma_M^2 = sum (s_i sigma_i)^2

    Moves are in |Vth| and volts of level; the model puts the lobe there at
    mean - k sigma_M."""
    held, _ = surfaces(cell)
    slopes = latch_at_level(cell, level, shift)
    spread = at_level(cell, [level_sigma(cell, c, sigmas) for c in CODES], level)
    slopes.append(held.slope_level(level, shift))
    spreads = [sigmas["latch"][n] for n in LATCH] + [spread]
    sigma = fm.sigma_rss(slopes, spreads)
    if sigma <= 0:
        raise fm.ModelError("the held lobe has no spread at the comparison level")
    moves = [-TAIL_SIGMAS * s ** 2 * k / sigma for k, s in zip(slopes, spreads)]
    return {"latch": dict(zip(LATCH, moves[:-1])), "level": level + moves[-1], "sigma_mv": 1000 * sigma}


def tail_model(cell, level, shift, point):
    """The model's held lobe (mV) at a moved point: the surface at `level`
    plus each sensitivity times its move."""
    held, _ = surfaces(cell)
    slopes = latch_at_level(cell, level, shift)
    value = held(level, shift) + held.slope_level(level, shift) * (point["level"] - level)
    value += sum(k * point["latch"][n] for k, n in zip(slopes, LATCH))
    return 1000 * float(value)


# ============================================================================
# Failure and slack
# ============================================================================
def failure(hs, wr):
    """Half-select, write and bit failure. A half-select over several codes
    carries its own probability."""
    p_hs = hs["p_fail"] if "p_fail" in hs else fm.fail_probability(hs["mean"], hs["sigma"], fm.HS_LIMIT_MV)
    p_wm = fm.fail_probability(wr["mean"], wr["sigma"], fm.WM_LIMIT_MV)
    return p_hs, p_wm, fm.bit_failure(p_hs, p_wm)


def slack(hs, wr):
    """Sigmas by which the macro's bit failure beats its budget."""
    return fm.yield_slack(failure(hs, wr)[2], MACRO_BITS, MACRO_YIELD)


def margins(data, sigmas):
    """Half-select over the replica's picks, and write at code 0, the lowest
    level that a search can reach, which the write-margin row also takes."""
    return (half_select_picks(data["cell"], data["replica"], COMPARE_SHIFT, sigmas),
            write_margin(data["cell"], data["write"], 0, COMPARE_SHIFT, sigmas))


def margins_two_phase(data, sigmas):
    """As `margins` for the two-phase write: the half-select of phase I, at
    the replica's picks, and the write at full level, where phase II ends
    it."""
    return (half_select_picks(data["cell"], data["replica"], COMPARE_SHIFT, sigmas),
            write_margin(data["cell"], data["write"], CODES[-1], COMPARE_SHIFT, sigmas))


def threshold_sigmas(env):
    table = fm.read_mismatch_table(MISMATCH_TABLE)
    cell = device_sizes(env["SIGNOFF_NETLIST"], "bitcell8t")
    replica = device_sizes(env["SIGNOFF_NETLIST"], "replica_cell")
    driver = device_sizes(env["SIGNOFF_NETLIST"], "wwl_driver")
    return {"latch": {n: fm.sigma_vth(table, *cell[n]) for n in LATCH},
            "replica": {n: fm.sigma_vth(table, *replica[n]) for n in LATCH},
            "driver": {n: fm.sigma_vth(table, *driver[n]) for n in DRIVER}}


# ============================================================================
# Runs
# ============================================================================
def supply_run(env, supply, tag):
    folder = os.path.join(env["SIGNOFF_DIR"], tag)
    os.makedirs(folder, exist_ok=True)
    data = {"supply": supply,
            "pick": pick_session(env, folder, supply),
            "replica": replica_session(env, folder, supply),
            "cell": cell_session(env, folder, supply),
            "write": write_session(env, folder, supply)}
    pick, cell = data["pick"], data["cell"]
    if abs(cell["levels"][pick["code"]] - pick["level"]) > 0.001:
        raise macro.BenchError(f"core level {pick['level']:.4f} V in the pick session, "
                               f"{cell['levels'][pick['code']]:.4f} V in the fit session at {supply:g} V")
    return data


def compare_run(env, data, sigmas):
    """The comparison butterflies at the nominal pick's code, kept in `data`."""
    cell = data["cell"]
    level = compare_level(cell, data["pick"]["code"])
    point = tail_point(cell, level, COMPARE_SHIFT, sigmas)
    folder = os.path.join(env["SIGNOFF_DIR"], "corner")
    data["compare"] = {"level": level, "point": point,
                       **compare_session(env, folder, data["supply"], level, point)}


def session_deck(env, title, top, control, includes=(), before=()):
    """A session's deck: the kit's models, `includes`, the netlist, the
    circuit, lines such as nodesets, and the control lines."""
    return "\n".join([f"* {title}", f".include {env['SIGNOFF_HEADER']}",
                      *(f".include {path}" for path in includes),
                      f".include {env['SIGNOFF_NETLIST']}",
                      top, *before, ".control", *control, ".endc", ".end"]) + "\n"


def run(folder, name, text):
    macro.spiceinit(folder)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as f:
        f.write(text)
    return macro.run_deck(folder, path)


# ============================================================================
# Figures
# ============================================================================
def figures(data, sigmas):
    """The bench's printed lines from one supply's sessions."""
    pick, replica, cell, compare = (data[k] for k in ("pick", "replica", "cell", "compare"))
    nominal = half_select(cell, pick["code"], COMPARE_SHIFT, sigmas)
    hs, wr = margins(data, sigmas)
    p_hs, p_wm, p_bit = failure(hs, wr)
    held, other = surfaces(cell)
    level = compare["level"]
    model_compare = 1000 * min(held(level, COMPARE_SHIFT), other(level, COMPARE_SHIFT))
    model_tail = tail_model(cell, level, COMPARE_SHIFT, compare["point"])

    lines = [f"pick = {pick['pick']}",
             f"pick_model = {nominal_pick(cell, replica)}",
             f"code = {pick['code']}"]
    if replica["trip"] is not None:
        lines += [f"replica_trip_v = {replica['trip']:.4f}",
                  f"replica_ramp_lag_mv = {1000 * replica['ramp_lag']:.2f}",
                  f"replica_trip_sigma_mv = {1000 * trip_sigma(replica, sigmas):.2f}"]
    lines += [f"share_code{c} = {w:.4f}" for c, w in zip(CODES, hs["weights"]) if w >= 1e-4]
    lines += [f"level_v = {nominal['level']:.4f}",
              f"snm_transistor_mv = {1000 * pick['snm']:.2f}",
              f"snm_model_mv = {nominal['mean']:.2f}",
              f"hs_sigma_model_mv = {nominal['sigma']:.2f}",
              f"compare_level_v = {level:.4f}",
              f"snm_transistor_compare_mv = {1000 * compare['nominal']:.2f}",
              f"snm_model_compare_mv = {model_compare:.2f}",
              f"hs_error_mv = {abs(model_compare - 1000 * compare['nominal']):.2f}",
              f"snm_transistor_tail_mv = {1000 * compare['tail']:.2f}",
              f"snm_model_tail_mv = {model_tail:.2f}",
              f"hs_tail_error_mv = {abs(model_tail - 1000 * compare['tail']):.2f}",
              f"hs_mean_picks_mv = {hs['mean']:.2f}",
              f"hs_sigma_picks_mv = {hs['sigma']:.2f}",
              f"hs_m4s_model_mv = {hs['mean'] - 4 * hs['sigma']:.2f}",
              f"fit_residual_mv = {nominal['residual']:.2f}",
              f"wm_code0_model_mv = {wr['mean']:.2f}",
              f"wm_sigma_model_mv = {wr['sigma']:.2f}",
              f"hs_fail_per_bit = {p_hs:.3e}",
              f"wm_fail_per_bit = {p_wm:.3e}",
              f"yield_16kbit = {fm.yield_bits(p_bit, YIELD_BITS):.8f}"]

    # The aging figures are the model's own arithmetic. Where it has no
    # answer they are left out with the reason in the log, and their rows
    # show as not measured, so that the agreement rows are still judged.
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
    return lines


# ============================================================================
# Kept data
# ============================================================================
# A supply's sessions are kept as JSON, so that the model's arithmetic can be
# checked again without ngspice.
def to_json(value):
    if isinstance(value, dict):
        return {str(k): to_json(v) for k, v in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [to_json(v) for v in value]
    if isinstance(value, (np.floating, np.integer)):
        return value.item()
    return value


def from_json(data):
    """Arrays and code keys as the model functions take them."""
    cell, write = data["cell"], data["write"]
    cell["levels"] = np.array(cell["levels"], dtype=float)
    cell["fit"] = np.array(cell["fit"], dtype=float)
    cell["level_sens"] = {int(c): v for c, v in cell["level_sens"].items()}
    cell["sens"] = [{int(c): v for c, v in per_shift.items()} for per_shift in cell["sens"]]
    write["flips"] = np.array(write["flips"], dtype=float)
    return data


def save(path, data, sigmas, corner):
    note = f"written by benches/model.py at corner {corner}, {data['supply']:g} V; make model_cases copies it"
    with open(path, "w") as f:
        json.dump(to_json({"generated": note, **data, "sigmas": sigmas}), f, indent=1)


def load(path):
    try:
        with open(path) as f:
            data = json.load(f)
        return from_json(data), data["sigmas"]
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise macro.BenchError(f"{path}: unreadable model data ({error})") from None


# ============================================================================
# Bench
# ============================================================================
def main():
    env = macro.environment()
    supply = float(env["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    sigmas = threshold_sigmas(env)

    data = supply_run(env, supply, "corner")
    compare_run(env, data, sigmas)
    save(os.path.join(env["SIGNOFF_DIR"], "model_data.json"), data, sigmas, corner)
    cpu = sum(data[k]["cpu"] for k in ("pick", "replica", "cell", "write", "compare"))
    lines = figures(data, sigmas)

    if corner == VMIN_CORNER:
        slacks, two_phase = [], []
        for other in VMIN_SUPPLIES:
            at = data if abs(other - supply) < 1e-6 else supply_run(env, other, f"vdd_{other:.2f}")
            if at is not data:
                cpu += sum(at[k]["cpu"] for k in ("pick", "replica", "cell", "write"))
            slacks.append(slack(*margins(at, sigmas)))
            two_phase.append(slack(*margins_two_phase(at, sigmas)))
        for other, value, tpw in zip(VMIN_SUPPLIES, slacks, two_phase):
            lines.append(f"slack_{other:.2f}v_sigma = {value:.2f}".replace(".", "p", 1))
            lines.append(f"slack_tpw_{other:.2f}v_sigma = {tpw:.2f}".replace(".", "p", 1))
        for name, values in (("vmin_v", slacks), ("vmin_tpw_v", two_phase)):
            try:
                lines.append(f"{name} = {fm.vmin(VMIN_SUPPLIES, values):.3f}")
            except fm.ModelError as error:
                print(f"model: no {name}: {error}", file=sys.stderr)

    lines.append(f"cpu_s = {cpu:.1f}")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (macro.BenchError, butterfly.ButterflyError, age.NetlistError, fm.ModelError, OSError) as error:
        sys.exit(f"model: {error}")
