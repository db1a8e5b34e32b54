# ----------------------------------------------------------------------------
# monitor.py   Replica level search on transistors, three shifts
# ----------------------------------------------------------------------------
"""Prints the settling and aging response of the replica level search."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
import macro  # noqa: E402
from macro import Cycle  # noqa: E402

ROOT = macro.ROOT
sys.path.insert(0, os.path.join(ROOT, "tools"))
import age  # noqa: E402
import hs_snm  # noqa: E402

PERIOD_NS = 50.0
SEARCH_EDGES = 17
SHIFTS = [0.0, 0.025, 0.05]
STARTS = ["ramp", "flipped"]
COLUMNS = range(16)
RAMP_NS = 20.0
LEAD_CYCLES = macro.LEAD_CYCLES
LEAD_PERIOD_NS = 25.0
# One device stands for the 16 core pass gates on a bitline (0.84/0.15 each,
# storage node at 0), its width and junctions summed. Against 16 separate
# devices the bitline and replica levels agree within a millivolt at tt, for a
# 16th of the device evaluations.
PASS_GATES = "sky130_fd_pr__nfet_01v8 W=13.44 L=0.15 ad=3.8976 as=3.8976 pd=36.16 ps=36.16"
# Pins between these fractions of VDD at a sampling instant are neither level.
LOW_PIN, HIGH_PIN = 0.2, 0.8
# The search decides a flip, so each search is run again with tight numerics
# and must end at the same code. The tight run has no device bypass and a
# 0.1 ns step limit through the whole run, disturbs included, and costs about
# seven loose runs of the same length. Only the flipped start is run tight:
# from the rewrite at edge 1 on, the ramp start runs the same search from the
# same replica state.
NUMERICS = {
    "loose": {"options": "klu bypass=1", "tmax_ns": 10.0, "starts": STARTS},
    "tight": {"options": "klu bypass=0 reltol=1e-4", "tmax_ns": 0.1, "starts": ["flipped"]},
}


# ============================================================================
# Code, settling and aging response
# ============================================================================
def decode(pins, vdd):
    """Integer code of the seven CODE pin voltages, CODE0 first."""
    pins = list(pins)
    if len(pins) != 7 or any(v is None or not math.isfinite(v) for v in pins):
        raise macro.BenchError(f"CODE pins missing: {pins}")
    if any(LOW_PIN * vdd < v < HIGH_PIN * vdd for v in pins):
        raise macro.BenchError(f"CODE pins between levels: {pins}")
    bits = [int(v > vdd / 2) for v in pins]
    ones = sum(bits)
    if bits != [1] * ones + [0] * (7 - ones):
        raise macro.BenchError(f"CODE pins are not a thermometer code: {bits}")
    return ones


def settle_edge(codes):
    """Last edge at which the code changed. codes[n] is the code after edge
    n, codes[0] the one before the search; the search loads its start code at
    edge 1, so a code that never moves is final there."""
    if len(codes) < 2 or any(c is None for c in codes):
        raise macro.BenchError(f"codes missing: {codes}")
    changes = [n for n in range(1, len(codes)) if codes[n] != codes[n - 1]]
    return max(changes, default=1)


def code_rises(codes):
    """Steps up of the final code, codes in order of rising shift."""
    if len(codes) < 2 or any(c is None for c in codes):
        raise macro.BenchError(f"codes missing: {codes}")
    return sum(1 for low, high in zip(codes, codes[1:]) if high > low)


def code_fall(finals, fresh, aged):
    """Fewest steps by which the final code falls from the fresh shift to the
    aged one, over both starts. `finals` maps (start, shift) to a run."""
    starts = sorted({start for start, _ in finals})
    if not starts or any((s, a) not in finals for s in starts for a in (fresh, aged)):
        raise macro.BenchError("runs missing for the code fall")
    return min(finals[s, fresh]["final"] - finals[s, aged]["final"] for s in starts)


def idle_q_max(runs):
    """Highest replica Q outside a search: just before edge 1 of every run,
    and at the end of each run whose search ended at least a period before.
    A search ends at the edge that samples its last rewrite's disturb, two
    edges after the rewrite; a tight run cut short may still be in it."""
    levels = []
    for run in runs:
        levels += run["first"]["replica"]
        if max(run["rewrites"], default=0) + 2 <= run["edges"]:
            levels += run["idle"]
    if not levels or any(q is None or not math.isfinite(q) for q in levels):
        raise macro.BenchError("replica levels outside the search missing")
    return max(levels)


def numerics_steps(runs):
    """Largest difference between the loose and tight final codes of the same
    start and shift. `runs` maps (numerics, start, shift) to a run. The guard
    step makes the code after the edge that ends a search equal to the code
    after one more step, so two runs whose rewrites differ up to the tight
    run's last edge count as at least one step apart."""
    pairs = {(s, a) for n, s, a in runs if n == "tight"}
    if not pairs or any(("loose", s, a) not in runs for s, a in pairs):
        raise macro.BenchError("a tight search has no loose twin")
    worst = 0
    for start, shift in pairs:
        loose, tight = runs["loose", start, shift], runs["tight", start, shift]
        steps = abs(loose["final"] - tight["final"])
        if [n for n in loose["rewrites"] if n <= tight["edges"]] != tight["rewrites"]:
            steps = max(steps, 1)
        worst = max(worst, steps)
    return worst


# ============================================================================
# Deck
# ============================================================================
def edge_ns(n):
    """Rising edge n of the search; edge 1 is the first with TM high and
    edge 0 the last of the lead."""
    if not 0 <= n <= SEARCH_EDGES + 1:
        raise macro.BenchError(f"the schedule has no search edge {n}")
    return EDGES[LEAD_CYCLES - 1 + n]


def schedule():
    # The lead runs at the fastest clock of the datasheet. It only releases
    # the controller's reset and arms the search, and in the tight reruns,
    # whose step limit covers the whole run, it cost a third of the points.
    cycles = [Cycle(period=LEAD_PERIOD_NS) for _ in range(LEAD_CYCLES)]
    cycles += [Cycle(tm=1) for _ in range(SEARCH_EDGES)]
    cycles += [Cycle()]
    return cycles


EDGES = [rise for _, rise, _ in macro.cycle_times(schedule(), PERIOD_NS)]


def top_text(seed, supply, waves):
    """Replica row, detector, control, column I/O and the core's bitline load."""
    bitlines = " ".join(f"wbl{c} wblb{c}" for c in COLUMNS)
    lines = ["* supply", f"VDD vdd 0 {supply}", "", "* inputs through kit inverters"]
    for name in macro.INPUTS:
        lines.append(f"V{name} {name.lower()}_src 0 PWL({waves[name]})")
        lines.append(f"XI{name} {name.lower()}_src 0 0 vdd vdd {name.lower()} sky130_fd_sc_hd__inv_2")
    lines += [
        "",
        "* controller",
        "* Its reset input is tied to the supply, so on the ramp start it is",
        "* released as the supply rises. The power-on reset itself has its own bench.",
        "XCTL clk tm flip vdd code0 code1 code2 code3 code4 code5 code6 rr_en rr_write det_clr tm_hold rr_reset",
        "+ vdd 0",
        f'+ level_ctrl_cosim seed="+verilator+seed+{seed}"',
        "",
        "* control",
        "* The deck holds no timing columns of the two-phase write, so TRIP is",
        "* tied low and every leg follows its CODE bit.",
        "XCON clk we tm a0 a1 a2 a3 a4 a5 d0 d1 d2 d3",
        "+ code0 code1 code2 code3 code4 code5 code6 rr_en rr_write det_clr tm_hold",
        "+ a2l a2b a3l a3b a4l a4b a5l a5b wph rph pch_n qen",
        "+ wsel0 wsel1 wsel2 wsel3 rsel0 rsel1 rsel2 rsel3 dl0 dl1 dl2 dl3",
        "+ legon0 legon1 legon2 legon3 legon4 legon5 legon6",
        "+ rwwl_en rleg0 rleg1 rleg2 rleg3 rleg4 rleg5 rleg6 dclr tpw tpwl 0 vdd 0 control",
        "",
        "* replica row and detector",
        f"XREP {bitlines}",
        "+ rwwl_en rleg0 rleg1 rleg2 rleg3 rleg4 rleg5 rleg6 rwwl rr_reset",
        "+ " + " ".join(f"rq{c}" for c in COLUMNS),
        "+ " + " ".join(f"rqb{c}" for c in COLUMNS) + " vdd 0 replica_row",
        "XDET " + " ".join(f"rq{c}" for c in COLUMNS) + " dclr flip vdd 0 flip_detector",
        "",
        "* column I/O, bit b on columns 4b to 4b+3",
    ]
    for bit in range(4):
        group = [4 * bit + j for j in range(4)]
        lines.append(f"XIO{bit} " + " ".join(f"wbl{c} wblb{c}" for c in group) + " "
                     + " ".join(f"rbl{c}" for c in group))
        lines.append(f"+ wsel0 wsel1 wsel2 wsel3 rsel0 rsel1 rsel2 rsel3 dl{bit} pch_n qen q{bit} vdd 0 column_io")
    lines += ["", "* core pass gates on the bitlines, wordlines low"]
    for c in COLUMNS:
        for line in (f"wbl{c}", f"wblb{c}"):
            lines.append(f"XP{line} {line} 0 0 0 {PASS_GATES}")
    lines += ["", "* wires"]
    for c in COLUMNS:
        lines += [f"CWB{c} wbl{c} 0 13f", f"CWBB{c} wblb{c} 0 13f", f"CRB{c} rbl{c} 0 13f"]
    lines += ["CPCH pch_n 0 25f", "CQEN qen 0 10f", "CRWW rwwl 0 14f", "CRRS rr_reset 0 14f"]
    lines += [f"CWS{j} wsel{j} 0 12f" for j in range(4)] + [f"CRS{j} rsel{j} 0 12f" for j in range(4)]
    lines += [f"CLG{i} legon{i} 0 15f" for i in range(7)]
    lines += ["", "* output loads"]
    lines += [f"XL{pin} {pin} 0 0 vdd vdd {pin}_load sky130_fd_sc_hd__inv_1"
              for pin in [f"q{i}" for i in range(4)] + [f"code{i}" for i in range(7)]]
    return "\n".join(lines) + "\n"


def flipped_state(vdd):
    """Replica cells flipped and FLIP set."""
    initial = {}
    for c in COLUMNS:
        initial[f"rq{c}"], initial[f"rqb{c}"] = vdd, 0.0
    initial.update({"xdet.flip_i": vdd, "xdet.flip_n": 0.0})
    return initial


# ============================================================================
# Measures
# ============================================================================
class Probe:
    """Names of the measures of one transient, one shift."""

    def __init__(self, tag, edges=SEARCH_EDGES):
        self.tag = tag
        self.edges = edges

    def code(self, bit, n):
        return f"{self.tag}_code{bit}_{n}"

    def write(self, n):
        return f"{self.tag}_write_{n}"

    def replica(self, c, n):
        return f"{self.tag}_rq{c}_{n}"

    def bitline(self, c, n):
        return f"{self.tag}_wbl{c}_{n}"

    def flip(self, n):
        return f"{self.tag}_flip_{n}"

    def idle(self, c):
        return f"{self.tag}_idle{c}"

    def lines(self):
        """Replica Q and FLIP just before edge 1; code after every edge;
        rewrite flag and replica Q late in the high phase; WBL at mid-disturb
        (the next rising edge); FLIP just before the edge that samples it;
        replica Q just before the transient ends, a period after edge
        `edges`."""
        measures, names = [], []

        def find(name, node, t):
            measures.append(f"meas tran {name} find v({node}) at={t:.3f}n")
            names.append(name)

        for c in COLUMNS:
            find(self.replica(c, 0), f"rq{c}", edge_ns(1) - 1.0)
        find(self.flip(0), "flip", edge_ns(1) - 1.0)
        for n in range(self.edges + 1):
            for bit in range(7):
                find(self.code(bit, n), f"code{bit}", edge_ns(n + 1) - 0.1 * PERIOD_NS)
        for n in range(1, self.edges + 1):
            find(self.write(n), "rr_write", edge_ns(n) + 0.25 * PERIOD_NS)
            for c in COLUMNS:
                find(self.replica(c, n), f"rq{c}", edge_ns(n) + 0.45 * PERIOD_NS)
        for n in range(1, self.edges - 1):
            for c in COLUMNS:
                find(self.bitline(c, n), f"wbl{c}", edge_ns(n + 1))
            find(self.flip(n), "flip", edge_ns(n + 2) - 1.0)
        for c in COLUMNS:
            find(self.idle(c), f"rq{c}", edge_ns(self.edges) + PERIOD_NS - 1.0)
        return measures, names


def saves():
    nodes = [f"code{i}" for i in range(7)] + ["rr_write", "flip"]
    nodes += [f"rq{c}" for c in COLUMNS] + [f"wbl{c}" for c in COLUMNS]
    return [f"v({n})" for n in nodes]


def control(reads, alters, dvt_age, measures, stop_ns, tmax_ns):
    # The A devices drop trtol to 1 for the whole circuit, which costs half
    # again as many time points; the default of 7 is restored.
    # The session ends without quit: with the d_cosim library loaded, quit
    # frees a model string twice and the abort loses the buffered measures.
    return ["set num_threads=1",
            "set xtrtol=7",
            f"shell ln -sf {macro.LIBRARY} level_ctrl.so",
            *reads,
            f"let dvt_age = {dvt_age}",
            *alters,
            "save " + " ".join(saves()),
            f"tran 0.1n {stop_ns:.3f}n 0 {tmax_ns}n",
            *measures]


def netlists(env):
    return [env["SIGNOFF_NETLIST"]] + [os.path.join(ROOT, "cells", f"{u}.spice")
                                       for u in ("replica_row", "level_ctrl_cosim")]


def deck_text(env, start, dvt_age, vdd, numerics="loose", edges=SEARCH_EDGES, states=None):
    """One session for each start and shift. The controller's outputs are
    stale in a second transient of a session and reset crashes it, so no
    session runs more than one. The transient ends a period after edge
    `edges`. Each replica cell c is aged for holding states[c], 0 where
    `states` is not given: the value it is rewritten to."""
    cycles = schedule()
    waves = macro.waveforms(cycles, PERIOD_NS, vdd)
    supply = f"PWL(0 0 {RAMP_NS}n {vdd})" if start == "ramp" else f"{vdd}"
    top = top_text(int(env["SIGNOFF_SEED"]), supply, waves)
    fets = age.load(netlists(env), top)
    states = states or [0] * len(COLUMNS)
    reads, alters = age.alter_lines(fets, [(f"rq{c}", states[c]) for c in COLUMNS])
    setting = NUMERICS[numerics]
    probe = Probe(f"{start}{round(1000 * dvt_age)}{'' if numerics == 'loose' else numerics}", edges)
    measures, names = probe.lines()
    lines = control(reads, alters, dvt_age, measures, edge_ns(edges) + PERIOD_NS,
                    setting["tmax_ns"])
    initial = flipped_state(vdd) if start == "flipped" else {}
    text = "\n".join([
        f"* monitor bench, {start} start, {1000 * dvt_age:.0f} mV",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {macro.STDCELLS}",
        *[f".include {n}" for n in netlists(env)],
        top,
        *[f".ic v({node})={volts:.4g}" for node, volts in initial.items()],
        "* KLU and device bypass take two fifths off each run; the sampled levels",
        "* stay within a millivolt.",
        f".option {setting['options']}",
        "",
        ".control", *lines, ".endc", ".end"]) + "\n"
    return text, probe, names


def powerup_text(env, vdd):
    """The same circuit from 0 V: supply and inputs ramp up together over
    the hs_snm bench's power-up time with every input low, so the clock
    stays low, the write-bitline precharge is on and the replica wordline
    is low. Each replica's Q is read once the ramp has settled."""
    ramp = f"0 0 {hs_snm.POWERUP_NS:g}n {vdd}"
    top = top_text(int(env["SIGNOFF_SEED"]), f"PWL({ramp})", {name: ramp for name in macro.INPUTS})
    stop = hs_snm.POWERUP_NS + hs_snm.POWERUP_SETTLE_NS
    names = [f"up{c}" for c in COLUMNS]
    lines = ["set num_threads=1",
             "set xtrtol=7",
             f"shell ln -sf {macro.LIBRARY} level_ctrl.so",
             "save " + " ".join(f"v(rq{c})" for c in COLUMNS),
             f"tran 0.1n {stop:g}n 0 {hs_snm.POWERUP_STEP_NS:g}n",
             *[f"meas tran up{c} find v(rq{c}) at={stop:g}n" for c in COLUMNS]]
    text = "\n".join([
        "* monitor bench, power-up",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {macro.STDCELLS}",
        *[f".include {n}" for n in netlists(env)],
        top,
        ".option klu bypass=1",
        "",
        ".control", *lines, ".endc", ".end"]) + "\n"
    return text, names


def powerup_states(values, names, vdd):
    """The value each replica cell holds after the power-up."""
    states = []
    for name in names:
        level = values.get(name)
        if level is None or not math.isfinite(level):
            raise macro.BenchError(f"replica {name} not read after the power-up")
        if LOW_PIN * vdd < level < HIGH_PIN * vdd:
            raise macro.BenchError(f"replica {name} at {level:.3f} V after the power-up")
        states.append(int(level > vdd / 2))
    return states


# ============================================================================
# Evaluation
# ============================================================================
def evaluate(values, probe, vdd):
    """Codes, rewrites and disturbs of one transient. A run cut short of the
    whole search may still be searching at its last edge; its final code is
    then the one after that edge, below the code it would end at."""
    codes = [decode([values[probe.code(bit, n)] for bit in range(7)], vdd)
             for n in range(probe.edges + 1)]
    if codes[1] != 7 or values[probe.write(1)] < vdd / 2:
        raise macro.BenchError(f"{probe.tag}: no search started at edge 1 (code {codes[1]})")
    rewrites = [n for n in range(1, probe.edges + 1) if values[probe.write(n)] > vdd / 2]
    late = [n for n in rewrites if n > probe.edges - 2]
    if late and probe.edges == SEARCH_EDGES:
        raise macro.BenchError(f"{probe.tag}: rewrite at edge {late[0]}, its disturb runs past the search")
    steps = []
    for n in rewrites:
        if n in late:
            continue
        steps.append({
            "edge": n,
            "code": codes[n],
            "replica": [values[probe.replica(c, n)] for c in COLUMNS],
            "bitline": min(values[probe.bitline(c, n)] for c in COLUMNS),
            "flip": int(values[probe.flip(n)] > vdd / 2),
        })
    first = {"replica": [values[probe.replica(c, 0)] for c in COLUMNS],
             "flip": int(values[probe.flip(0)] > vdd / 2)}
    return {"codes": codes, "final": codes[-1], "settle": settle_edge(codes), "steps": steps,
            "first": first, "rewrites": rewrites, "edges": probe.edges,
            "idle": [values[probe.idle(c)] for c in COLUMNS]}


def report(start, dvt_age, run):
    print(f"{start} start, {1000 * dvt_age:.0f} mV: final code {run['final']}, "
          f"settled at edge {run['settle']}, codes by edge {run['codes']}")
    print(f"  edge  1 as it arrives: flip {run['first']['flip']}, replica q (V) "
          + " ".join(f"{q:.3f}" for q in run["first"]["replica"]))
    for step in run["steps"]:
        print(f"  edge {step['edge']:2d} code {step['code']}: flip {step['flip']}, "
              f"wbl mid-disturb {step['bitline']:.4f} V, replica q after rewrite (V) "
              + " ".join(f"{q:.3f}" for q in step["replica"]))
    print("  at the end: replica q (V) " + " ".join(f"{q:.3f}" for q in run["idle"]))


def main():
    env = macro.environment()
    vdd = float(env["SIGNOFF_VDD"])
    if not os.path.exists(macro.LIBRARY):
        raise macro.BenchError(f"{macro.LIBRARY} is missing: run make cosim")
    folder = env["SIGNOFF_DIR"]
    macro.spiceinit(folder)

    runs, decks, cpu = {}, {}, 0.0
    for numerics, setting in NUMERICS.items():
        for start in setting["starts"]:
            for dvt_age in SHIFTS:
                # A tight run stops a period after the edge at which the loose
                # run settled: the edge whose FLIP ended the search and
                # applied the guard step, or the step to code 0. Its rewrites
                # show whether it ended there too.
                edges = SEARCH_EDGES
                if numerics == "tight":
                    edges = runs["loose", start, dvt_age]["settle"]
                text, probe, names = deck_text(env, start, dvt_age, vdd, numerics, edges)
                path = os.path.join(folder, f"monitor_{probe.tag}.sp")
                with open(path, "w") as f:
                    f.write(text)
                log = macro.run_deck(folder, path)
                cpu += macro.cpu_seconds(log)
                runs[numerics, start, dvt_age] = evaluate(macro.measured(log, names), probe, vdd)
                decks[text] = runs[numerics, start, dvt_age]
                print(f"{numerics} numerics, ", end="")
                report(start, dvt_age, runs[numerics, start, dvt_age])

    # Searches with each replica cell aged in the state it powers up in. A
    # deck that equals one already run is not run again: where every cell
    # comes up holding 0, these are the flipped-start runs.
    text, names = powerup_text(env, vdd)
    path = os.path.join(folder, "monitor_powerup.sp")
    with open(path, "w") as f:
        f.write(text)
    log = macro.run_deck(folder, path)
    cpu += macro.cpu_seconds(log)
    states = powerup_states(macro.measured(log, names), names, vdd)
    print("replica states after the power-up: " + " ".join(str(s) for s in states))
    powerup = {}
    for dvt_age in SHIFTS:
        text, probe, names = deck_text(env, "flipped", dvt_age, vdd, states=states)
        if text not in decks:
            path = os.path.join(folder, f"monitor_powerup_{probe.tag}.sp")
            with open(path, "w") as f:
                f.write(text)
            log = macro.run_deck(folder, path)
            cpu += macro.cpu_seconds(log)
            decks[text] = evaluate(macro.measured(log, names), probe, vdd)
        powerup[dvt_age] = decks[text]
        print("aged as powered up, ", end="")
        report("flipped", dvt_age, powerup[dvt_age])

    # The code that the replica row, its driver and the detector pick for the
    # same corner and shift, disturbed code by code as in hs_snm, and the
    # code that the controller's guard band makes of it
    replica, picks = {}, {}
    for dvt_age in SHIFTS:
        log, replica[dvt_age], _ = hs_snm.session(env, vdd, dvt_age, f"pick{1000 * dvt_age:.0f}")
        picks[dvt_age] = hs_snm.guarded(replica[dvt_age])
        cpu += macro.cpu_seconds(log)

    loose = {(s, a): runs["loose", s, a] for s in STARTS for a in SHIFTS}
    steps = [step for run in runs.values() for step in run["steps"]]
    print(f"cpu_s = {cpu:.1f}")
    print(f"settle_cycles = {max(run['settle'] for run in runs.values())}")
    print(f"code_rises = {sum(code_rises([loose[s, a]['final'] for a in SHIFTS]) for s in STARTS)}")
    for dvt_age in SHIFTS:
        print(f"code_{1000 * dvt_age:.0f}mv = {loose['flipped', dvt_age]['final']}")
    print(f"code_fall_steps = {code_fall(loose, SHIFTS[0], SHIFTS[-1])}")
    print(f"powerup_ones = {sum(states)}")
    idle = idle_q_max(runs.values())
    print(f"idle_q_max_v = {idle:.4f}")
    print(f"idle_q_max_frac = {idle / vdd:.4f}")
    for dvt_age in SHIFTS:
        print(f"powerup_code_{1000 * dvt_age:.0f}mv = {powerup[dvt_age]['final']}")
    print(f"powerup_code_rises = {code_rises([powerup[a]['final'] for a in SHIFTS])}")
    print(f"numerics_code_steps = {numerics_steps(runs)}")
    print(f"rewrite_q_max_v = {max(max(step['replica']) for step in steps):.4f}")
    print(f"rewrite_q_max_frac = {max(max(step['replica']) for step in steps) / vdd:.4f}")
    print(f"wbl_mid_disturb_v = {min(step['bitline'] for step in steps):.4f}")
    print(f"wbl_mid_disturb_frac = {min(step['bitline'] for step in steps) / vdd:.4f}")
    for dvt_age in SHIFTS:
        print(f"replica_pick_{1000 * dvt_age:.0f}mv = {replica[dvt_age]}")
        print(f"pick_{1000 * dvt_age:.0f}mv = {picks[dvt_age]}")
    print(f"code_agreement_steps = "
          f"{max(abs(loose[s, a]['final'] - picks[a]) for s in STARTS for a in SHIFTS)}")


if __name__ == "__main__":
    try:
        main()
    except (macro.BenchError, age.NetlistError, OSError) as error:
        sys.exit(f"monitor: {error}")
