# ----------------------------------------------------------------------------
# hs_snm.py   Replica code pick and core half-select SNM
# ----------------------------------------------------------------------------
"""One mismatch sample: the code that the replica row picks, and the core
cell's half-select noise margin at the level of its own driver at that code
less the controller's guard step."""

import math
import os
import re
import sys
from collections import namedtuple

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import age  # noqa: E402
import butterfly  # noqa: E402
import macro  # noqa: E402

DISTURB_NS = 50.0
# The disturbs step at most 1 ns. Against 0.5 ns, 70 samples at tt, ff and sf
# kept their picks and SNMs to 0.01 mV for a sixth less CPU; 2 ns saved no
# more.
DISTURB_STEP_NS = 1.0
# The butterfly is static. Each curve is a transient in which the forced
# node rises from 0 to VDD over RAMP_NS, read at RAMP_POINTS even steps:
# slow enough that no node lags it, which a 200 ns ramp did by up to 28 mV
# at ss, where the subthreshold tails of the cell's curves settle in
# microseconds. Row hs_snm_static holds it within 1 mV of DC sweeps of the
# same points. DC sweeps here cost about 7 s a sample against under 1 s
# for the ramps, since in the HSPICE mode that the kit's models need,
# ngspice solves every DC point from a cold start.
RAMP_NS = 1e6
RAMP_POINTS = 350
# The DC sweep that the static check compares with, in the same steps
CHECK_POINTS = RAMP_POINTS
# Code steps that the controller takes off the replica's pick, floored at
# code 0. It must equal GUARD_STEPS in rtl/level_ctrl.sv.
GUARD_STEPS = 1
# Power-up of the replica row: every supply-following source ramps from 0
# over POWERUP_NS with the replica wordline low, and each replica cell's
# state is read POWERUP_SETTLE_NS later.
POWERUP_NS = 1000.0
POWERUP_SETTLE_NS = 200.0
# A 5 ns step limit gave every cell of 40 sf samples the power-up state that
# 0.25 and 1 ns gave it; at 50 ns, 34 of the 40 came up otherwise.
POWERUP_STEP_NS = 5.0
# The sources that follow the supply, as the top writes them. The enable's
# source follows the supply too through the power-up, so the replica
# wordline stays low.
SUPPLY_SOURCES = {
    "vdd": "VDD vdd 0 {vdd}",
    "vbl": "VBL wbl 0 {vdd}",
    "vcen": "VCEN cen 0 {vdd}",
    "vrbl": "VRBL rbl 0 {vdd}",
}
ENABLE_SOURCE = "VEN en_src 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)"
# The replica reset is high through the power-up, as the controller holds it
# in reset, and low through the search.
RESET_SOURCE = "VRST rrst 0 0"
Point = namedtuple("Point", "vdd temp dvt_age")
SEARCH_KEYS = ("SIGNOFF_SEARCH_VDD", "SIGNOFF_SEARCH_TEMP", "SIGNOFF_SEARCH_DVT_AGE")

TOP = """\
* supply and held bitlines
VDD vdd 0 {vdd}
VBL wbl 0 {vdd}

* replica row on held bitlines, with the detector, reset off
VEN en_src 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)
VRST rrst 0 0
XEN en_src 0 0 vdd vdd en sky130_fd_sc_hd__inv_2
VCLR clr_src 0 PWL(0 0 0.5n 0 0.6n {vdd})
XCLR clr_src 0 0 vdd vdd clr sky130_fd_sc_hd__inv_2
%(replica_legs)s
XRWD en rleg0 rleg1 rleg2 rleg3 rleg4 rleg5 rleg6 rwwl vdd 0 wwl_driver
CRWW rwwl 0 14f
%(replicas)s
XDET %(replica_q)s clr flip vdd 0 flip_detector

* core cell at its own driver's level
VCEN cen 0 {vdd}
%(core_legs)s
XCWD cen cleg0 cleg1 cleg2 cleg3 cleg4 cleg5 cleg6 cwwl vdd 0 wwl_driver
CCWW cwwl 0 14f
XCORE wbl wbl rbl cwwl 0 q qb vdd 0 bitcell8t
VRBL rbl 0 {vdd}

* forcing ramps for the butterfly
VFQ fq 0 PWL(0 0 %(ramp)s {vdd})
VFQB fqb 0 PWL(0 0 %(ramp)s {vdd})
RFQ fq q 1e12
RFQB fqb qb 1e12
"""


def butterfly_lines(forward="forward.txt", backward="backward.txt", q="q", qb="qb"):
    """The two forced curves of a butterfly into `forward` (Q forced) and
    `backward` (QB forced). The rest of the circuit is idle through the
    ramps, so device bypass skips it; interp reads each curve at the even
    steps, where the solver's own first steps are picoseconds apart."""
    step = f"{RAMP_NS / RAMP_POINTS:.6g}n"
    return ["option klu bypass=1 interp",
            "alter rfq = 1", "alter rfqb = 1e12",
            f"tran {step} {RAMP_NS:g}n",
            f"wrdata {forward} v(fq) v({qb})",
            "alter rfq = 1e12", "alter rfqb = 1",
            f"tran {step} {RAMP_NS:g}n",
            f"wrdata {backward} v(fqb) v({q})"]


def check_lines(vdd):
    """The same butterfly as DC sweeps, into dc_forward.txt and
    dc_backward.txt."""
    step = f"{vdd / CHECK_POINTS:.6g}"
    return ["alter rfq = 1", "alter rfqb = 1e12",
            f"dc vfq 0 {vdd:g} {step}",
            "wrdata dc_forward.txt v(fq) v(qb)",
            "alter rfq = 1e12", "alter rfqb = 1",
            f"dc vfqb 0 {vdd:g} {step}",
            "wrdata dc_backward.txt v(fqb) v(q)"]


def static_gap(ramped, swept):
    """The largest difference of one lobe between two butterflies, each
    given as (forward, backward) curves."""
    return max(abs(a - b) for a, b in zip(butterfly.lobes(*ramped), butterfly.lobes(*swept)))


def legs(prefix, code, vdd):
    """Leg i is on where CODE[i] is 0, i.e. for i >= code."""
    return [f"V{prefix}{i} {prefix}{i} 0 {vdd if i >= code else 0}" for i in range(7)]


def top_text(vdd, powerup=False):
    """The bench's circuit. With `powerup`, the supply-following sources
    start at 0 and ramp up, as powerup_lines expects."""
    replicas = [f"XR{c} wbl wbl rwwl rrst rq{c} rqb{c} vdd 0 replica_cell" for c in range(16)]
    text = TOP % {
        "replica_legs": "\n".join(legs("rleg", 7, vdd)),
        "replicas": "\n".join(replicas),
        "replica_q": " ".join(f"rq{c}" for c in range(16)),
        "core_legs": "\n".join(legs("cleg", 7, vdd)),
        "ramp": f"{RAMP_NS}n",
    }
    if powerup:
        ramp = f"PWL(0 0 {POWERUP_NS:g}n {{vdd}})"
        for line in SUPPLY_SOURCES.values():
            text = replace_line(text, line, " ".join(line.split()[:3] + [ramp]))
        text = replace_line(text, ENABLE_SOURCE,
                            f"VEN en_src 0 PWL(0 0 {POWERUP_NS:g}n {{vdd}} {POWERUP_NS + 1:g}n {{vdd}})")
        text = replace_line(text, RESET_SOURCE, f"VRST rrst 0 {ramp}")
    return text


def replace_line(text, old, new):
    lines = text.splitlines()
    if lines.count(old) != 1:
        raise macro.BenchError(f"the top holds {lines.count(old)} lines {old!r}")
    lines[lines.index(old)] = new
    return "\n".join(lines) + "\n"


def powerup_lines(vdd, held, fresh):
    """Control lines that power the replica row up from 0 V, read which value
    each replica cell holds, and age each cell for that value. `held[c]` and
    `fresh[c]` are cell c's aging alters for holding 1 and 0. The transient
    starts from 0 V everywhere (uic); afterwards the sources stand at the
    supply, the enable pulses and the reset is off as in a plain session."""
    stop = POWERUP_NS + POWERUP_SETTLE_NS
    lines = [f"tran {POWERUP_STEP_NS:g}n {stop:g}n 0 {POWERUP_STEP_NS:g}n uic"]
    lines += [f"meas tran up{c} find v(rq{c}) at={stop:g}n" for c in range(16)]
    lines += [f"alter @{name}[pwl] = [ 0 {vdd:g} 1 {vdd:g} ]" for name in SUPPLY_SOURCES]
    lines += [f"alter @ven[pwl] = [ 0 {vdd:g} 1e-09 {vdd:g} 1.1e-09 0 ]",
              "alter @vrst[pwl] = [ 0 0 1 0 ]"]
    lines += ["let ones = 0"]
    for c in range(16):
        lines += [f"if up{c} > half", *(f"  {line}" for line in held[c]), "  let ones = ones + 1",
                  "else", *(f"  {line}" for line in fresh[c]), "end"]
    return lines + ["print ones"]


def probe(low, high):
    """The code that the search disturbs next, with every code up to `low`
    clear and every code from `high` flipped, or None once they meet."""
    if high - low == 1:
        return None
    return 7 if high == 8 else (low + high) // 2


def search(flipped):
    """The codes that the search disturbs, in turn, and its pick, where
    `flipped(code)` gives the outcome of a disturb."""
    low, high, codes = -1, 8, []
    while (code := probe(low, high)) is not None:
        codes.append(code)
        if flipped(code):
            high = code
        else:
            low = code
    return codes, max(low, 0)


def searched(pick):
    """The codes that the search disturbs on its way to `pick`."""
    return search(lambda code: code > pick)[0]


def search_lines(vdd, low=-1, high=8, indent=""):
    """The search as nested if blocks, one disturb on each branch."""
    code = probe(low, high)
    if code is None:
        return [f"{indent}let picked = {max(low, 0)}"]
    disturb = [f"alter vrleg{i} dc = {vdd if i >= code else 0}" for i in range(7)]
    disturb += [f"tran {DISTURB_STEP_NS:g}n {DISTURB_NS + 1:.1f}n",
                f"meas tran flip{code} find v(flip) at={DISTURB_NS + 1:.1f}n",
                f"meas tran wwl{code} find v(rwwl) at={DISTURB_NS:.1f}n",
                f"if flip{code} < half"]
    return [*(indent + line for line in disturb),
            *search_lines(vdd, code, high, indent + "  "),
            f"{indent}else",
            *search_lines(vdd, low, code, indent + "  "),
            f"{indent}end"]


def control(vdd, reads, alters, dvt_age, forced=None, guard=0, temp=None, use=None, check=False,
            powerup=None):
    """The replica search, then the butterfly at its pick less `guard` steps
    (floored at 0), or at `forced` where it is given. The search runs inside
    the session, at `temp` where it is given; with `use`, the butterfly runs
    at that point. With `check`, the butterfly is also taken by DC sweeps.
    With `powerup`, a pair of per-cell alters as powerup_lines takes them,
    the replica row is first powered up and each cell aged for the value it
    came up holding."""
    lines = ["set num_threads=1", *reads]
    if temp is not None:
        lines += [f"option temp={temp:g}"]
    lines += [f"let dvt_age = {dvt_age}", *alters, f"let half = {vdd / 2}"]
    if powerup is not None:
        lines += powerup_lines(vdd, *powerup)

    # Replica search
    # The pick is the highest code whose disturb leaves the detector clear,
    # or 0. Every disturb starts from the .ic state and the flips rise with
    # the code, so code 7 is tried first (where most ss and fs samples stop)
    # and codes 6 to 0 by halves, four disturbs at most. Code 0 is disturbed
    # when the search ends there, for the replica's level.
    lines += search_lines(vdd)
    lines += ["print picked"]

    # Replica legs at the pick
    # The search can end on the disturb above the pick. The butterfly's time
    # steps follow the replica driver too, so its legs go back to the pick's
    # code, where the disturb at the pick leaves them, to keep every SNM.
    if use is None:
        lines += pick_legs(vdd)
    if forced is not None:
        lines += [f"let core = {forced}"]
    elif guard:
        lines += [f"let core = picked - {guard}", "if core < 0", "  let core = 0", "end"]
    else:
        lines += ["let core = picked"]
    if use is not None:
        lines += move_lines(use, alters)
        vdd = use.vdd
    for code in range(8):
        lines += [f"if core = {code}"]
        lines += [f"  alter vcleg{i} dc = {vdd if i >= code else 0}" for i in range(7)]
        lines += ["end"]
    lines += ["print core", "op", "print v(cwwl)", *butterfly_lines()]
    if check:
        lines += check_lines(vdd)
    return lines + ["quit"]


def move_lines(use, alters):
    """Control lines that take a session from its search point to `use`:
    temperature, every source that follows the supply, and the aging shift.
    The shift is added to the delvto values read before the search, so the
    search's own shift is not counted twice."""
    supply = f"{use.vdd:g}"
    ramp = f"{RAMP_NS * 1e-9:g}"
    lines = [f"option temp={use.temp:g}",
             *(f"alter {source} dc = {supply}" for source in ("vdd", "vbl", "vcen", "vrbl")),
             f"alter @ven[pwl] = [ 0 {supply} 1e-09 {supply} 1.1e-09 0 ]",
             f"alter @vclr[pwl] = [ 0 0 5e-10 0 6e-10 {supply} ]",
             f"alter @vfq[pwl] = [ 0 0 {ramp} {supply} ]",
             f"alter @vfqb[pwl] = [ 0 0 {ramp} {supply} ]"]
    return lines + pick_legs(use.vdd) + [f"let dvt_age = {use.dvt_age}", *alters]


def pick_legs(vdd):
    """Control lines that set the replica driver's legs to the pick's code."""
    lines = []
    for code in range(8):
        lines += [f"if picked = {code}"]
        lines += [f"  alter vrleg{i} dc = {vdd if i >= code else 0}" for i in range(7)]
        lines += ["end"]
    return lines


def read_curve(path, forced_first):
    """wrdata columns: time, forced node, time, response."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 4:
        raise macro.BenchError(f"{path}: no sweep data")
    forced, response = data[:, 1], data[:, 3]
    return np.column_stack([forced, response] if forced_first else [response, forced])


def pick_code(flips, vdd):
    """Highest code whose disturb leaves the detector clear; 0 if none."""
    for code in sorted(flips, reverse=True):
        if flips[code] < vdd / 2:
            return code
    return 0


def checked_pick(log, supply):
    """A session's pick, with its flips and its replica level, after a check
    that it disturbed exactly the search's codes and that their flips give
    that pick (its own disturb clear unless it is 0, the next one flipped)."""
    pick = macro.measured(log, ["picked"])["picked"]
    if pick not in range(8):
        raise macro.BenchError(f"session picked {pick:g}, which is no code")
    pick = int(pick)
    codes = searched(pick)
    logged = sorted({int(code) for code in re.findall(r"^\s*flip(\d+)\s*=", log, re.MULTILINE)})
    if logged != sorted(codes):
        raise macro.BenchError(f"session disturbed codes {logged} for pick {pick}, "
                               f"the search disturbs {sorted(codes)}")
    values = macro.measured(log, [f"flip{code}" for code in codes] + [f"wwl{pick}"])
    flips = {code: values[f"flip{code}"] for code in codes}
    if pick_code(flips, supply) != pick:
        raise macro.BenchError(f"session picked code {pick}, the flips say otherwise")
    return pick, flips, values[f"wwl{pick}"]


def guarded(pick):
    """The core's code for a replica pick: GUARD_STEPS lower, at least 0."""
    return max(pick - GUARD_STEPS, 0)


def forced_code():
    """The core's code where a run forces it (SIGNOFF_FORCE_CODE), else None."""
    value = os.environ.get("SIGNOFF_FORCE_CODE")
    if value is None or value == "":
        return None
    try:
        code = float(value)
    except ValueError:
        code = -1.0
    if code not in range(8):
        raise macro.BenchError(f"SIGNOFF_FORCE_CODE is not a code 0 to 7: {value!r}")
    return int(code)


def setting(name):
    value = os.environ.get(name)
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise macro.BenchError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise macro.BenchError(f"{name} is not finite: {value!r}")
    return number


def search_point():
    """The point at which the replica searches where a run sets one apart
    from the use point (SIGNOFF_SEARCH_VDD, _TEMP and _DVT_AGE, all three or
    none), else None."""
    given = [key for key in SEARCH_KEYS if os.environ.get(key)]
    if not given:
        return None
    if len(given) != len(SEARCH_KEYS):
        missing = [key for key in SEARCH_KEYS if key not in given]
        raise macro.BenchError(f"search point incomplete: {', '.join(missing)} not set")
    vdd, temp, dvt_age = (setting(key) for key in SEARCH_KEYS)
    if vdd <= 0:
        raise macro.BenchError(f"SIGNOFF_SEARCH_VDD is not a supply: {vdd:g}")
    return Point(vdd, temp, dvt_age)


def deck_text(env, top, supply, dvt_age, title, forced=None, guard=0, temp=None, use=None,
              check=False, powerup=False):
    """Deck of one session searching at `supply`, with `top` as its circuit.
    With `powerup`, each replica cell is aged for the value that it holds
    after the session's own power-up, which `top` must ramp."""
    fets = age.load([env["SIGNOFF_NETLIST"]], top)
    # Replicas are rewritten to 0 before a disturb. The core cell holds 1,
    # the value its aging weakened.
    if not powerup:
        holds = [(f"rq{c}", 0) for c in range(16)] + [("q", 1)]
        reads, alters = age.alter_lines(fets, holds)
        ic = [f".ic v(rq{c})=0 v(rqb{c})={supply:g}" for c in range(16)]
        cells = None
    else:
        # The power-up starts with every node at 0 V, so the rewrite's .ic
        # holds Q alone, and QB settles from it in each disturb's operating
        # point.
        reads, alters = age.alter_lines(fets, [("q", 1)])
        held, fresh = [], []
        for c in range(16):
            for value, alters_of in ((1, held), (0, fresh)):
                cell_reads, cell_alters = age.alter_lines(fets, [(f"rq{c}", value)],
                                                          prefix=f"up{value}base{c}_")
                reads += cell_reads
                alters_of.append(cell_alters)
        ic = [f".ic v(rq{c})=0" for c in range(16)]
        cells = (held, fresh)
    return "\n".join([
        f"* {title}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {macro.STDCELLS}",
        f".include {env['SIGNOFF_NETLIST']}",
        top, *ic, ".control",
        *control(supply, reads, alters, dvt_age, forced, guard, temp, use, check, cells),
        ".endc", ".end"]) + "\n"


def session(env, vdd, dvt_age, name, forced=None, search=None, temp=None, check=False,
            powerup=False):
    """One ngspice session: the replica pick and the core butterfly at the
    guarded pick. With `search`, the pick runs there and the butterfly at
    `vdd`, `temp` and `dvt_age`, with the same mismatch draw. With `check`,
    the butterfly is also taken by DC sweeps. With `powerup`, the replica
    cells are aged for the values they power up holding."""
    folder = env["SIGNOFF_DIR"]
    title = "hs_snm bench, replica pick and core butterfly"
    if search is None:
        text = deck_text(env, top_text(vdd, powerup), vdd, dvt_age, title, forced, GUARD_STEPS,
                         check=check, powerup=powerup)
        supply = vdd
    else:
        if temp is None:
            raise macro.BenchError("a search point needs the use temperature")
        if powerup:
            raise macro.BenchError("the power-up aging has no second point")
        # Sources start at the search supply; the session moves them.
        top = top_text(vdd).replace("{vdd}", f"{search.vdd:g}")
        text = deck_text(env, top, search.vdd, search.dvt_age, title + " at two points", forced,
                         GUARD_STEPS, search.temp, Point(vdd, temp, dvt_age), check)
        supply = search.vdd
    macro.spiceinit(folder)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as f:
        f.write(text)
    log = macro.run_deck(folder, path)

    code, _, level = checked_pick(log, supply)
    values = {"level": level, **macro.measured(log, ["core"] + (["ones"] if powerup else []))}
    core = guarded(code) if forced is None else forced
    if values["core"] != core:
        raise macro.BenchError(f"session set the core to code {values['core']:g}, not {core}")
    return log, code, values


def ramp_scale():
    """How many times slower than RAMP_NS the butterfly's ramps run
    (SIGNOFF_RAMP_SCALE, 1 where unset), for the rate check."""
    if not os.environ.get("SIGNOFF_RAMP_SCALE"):
        return 1.0
    scale = setting("SIGNOFF_RAMP_SCALE")
    if scale <= 0:
        raise macro.BenchError(f"SIGNOFF_RAMP_SCALE is not a positive factor: {scale:g}")
    return scale


def curves(folder, forward, backward):
    """(forward, backward) curves of a butterfly from its two wrdata files."""
    return (read_curve(os.path.join(folder, forward), True),
            read_curve(os.path.join(folder, backward), False))


def main():
    global RAMP_NS
    env = macro.environment()
    vdd = float(env["SIGNOFF_VDD"])
    dvt_age = macro.aging_shift()
    folder = env["SIGNOFF_DIR"]
    forced = forced_code()
    search = search_point()
    temp = setting("SIGNOFF_TEMP") if search is not None else None
    check = macro.switch("SIGNOFF_STATIC_CHECK")
    powerup = macro.switch("SIGNOFF_POWERUP_AGE")
    RAMP_NS *= ramp_scale()
    log, pick, values = session(env, vdd, dvt_age, "hs_snm", forced, search, temp, check, powerup)
    forward, backward = ramped = curves(folder, "forward.txt", "backward.txt")
    core_level = macro.measured(log, ["v(cwwl)"])["v(cwwl)"]

    print(f"cpu_s = {macro.cpu_seconds(log):.2f}")
    print(f"pick = {pick}")
    print(f"code = {int(values['core'])}")
    print(f"replica_level_v = {values['level']:.4f}")
    print(f"core_level_v = {core_level:.4f}")
    if powerup:
        print(f"replica_ones = {int(values['ones'])}")
    q_low, q_high = butterfly.lobes(forward, backward)
    print(f"snm_mv = {1000 * min(q_low, q_high):.2f}")
    print(f"lobe_q0_mv = {1000 * q_low:.2f}")
    print(f"lobe_q1_mv = {1000 * q_high:.2f}")
    if check:
        swept = curves(folder, "dc_forward.txt", "dc_backward.txt")
        print(f"static_snm_mv = {1000 * butterfly.snm(*swept):.2f}")
        print(f"static_gap_mv = {1000 * static_gap(ramped, swept):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (macro.BenchError, butterfly.ButterflyError, age.NetlistError, OSError) as error:
        sys.exit(f"hs_snm: {error}")
