# ----------------------------------------------------------------------------
# macro.py   Whole-macro deck writer shared by the macro benches
# ----------------------------------------------------------------------------
"""Deck text for the whole macro with its controller, inputs and loads."""

import os
import re
import resource
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import age  # noqa: E402
from netlist import logical_lines  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
STDCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
LIBRARY = os.path.join(ROOT, "build", "cosim", "level_ctrl.so")
EDGE_NS = 0.1
# Levels above the listed leaf blocks, included as they stand. row16 is a
# listed block, extracted from its layout, so it comes with SIGNOFF_NETLIST.
UPPER = ["replica_row", "array", "sram16x16"]
# The controller's netlist for each way of running it
CONTROLLER_CELLS = {"cosim": ["level_ctrl_cosim"], "gates": ["level_ctrl_gates"], "held": []}
GATES = os.path.join(ROOT, "cells", "level_ctrl_gates.spice")
# The controller's reset is released two edges after POR_N rises, and a
# search needs an edge with TM low after that, so three idle cycles lead
# every search.
LEAD_CYCLES = 3
INPUTS = ["CLK", "WE", "TM", "TPW"] + [f"A{i}" for i in range(6)] + [f"D{i}" for i in range(4)]


class BenchError(Exception):
    pass


def drawn_row_view(path, cell="row16"):
    """How the netlist holds the drawn row: "extracted" where it is flat kit
    devices with wire capacitance, "schematic" where it places core cells."""
    with open(path) as f:
        text = f.read()
    inside = found = False
    capacitors = kit = cells = 0
    for line in logical_lines(text):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            inside = len(tokens) > 1 and tokens[1].lower() == cell
            found = found or inside
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            capacitors += 1
        elif inside and head.startswith("x"):
            names = [t.lower() for t in tokens if "=" not in t]
            kit += any(n.startswith("sky130_fd_pr__") for n in names)
            cells += names[-1] == "bitcell8t"
    if not found:
        raise BenchError(f"{path} holds no {cell}")
    if capacitors and kit and not cells:
        return "extracted"
    if cells and not capacitors:
        return "schematic"
    raise BenchError(f"{cell} in {path} is neither drawn nor schematic: {capacitors} capacitors, "
                     f"{kit} kit devices, {cells} core cells")


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise BenchError("missing " + ", ".join(missing))
    env = {n: os.environ[n] for n in names}
    # Runs without mismatch have no seed; the controller's power-up draw then
    # takes seed 1.
    env["SIGNOFF_SEED"] = os.environ.get("SIGNOFF_SEED") or "1"
    return env


# ============================================================================
# Stimulus
# ============================================================================
class Cycle:
    def __init__(self, we=0, tm=0, address=0, data=0, check=None, period=None, tpw=0):
        self.we, self.tm, self.address, self.data, self.tpw = we, tm, address, data, tpw
        self.check = check  # expected Q word of a read, or None
        self.period = period  # ns, where it differs from the bench's clock


def pin_levels(cycle):
    levels = {"WE": cycle.we, "TM": cycle.tm, "TPW": cycle.tpw}
    levels.update({f"A{i}": (cycle.address >> i) & 1 for i in range(6)})
    levels.update({f"D{i}": (cycle.data >> i) & 1 for i in range(4)})
    return levels


def waveforms(cycles, period_ns, vdd, clock=True):
    """PWL points of every input. Inputs move at each falling edge of CLK, as
    the input latches open, so each is held for the whole high phase and no
    longer: the hold that the datasheet gives. Against a move 2 ns later this
    also merges the two bursts of activity of a cycle, which took a tenth off
    the time points of a 30-cycle pattern deck at tt."""
    points = {name: [(0.0, 0)] for name in INPUTS}
    for cycle, (change, rise, fall) in zip(cycles, cycle_times(cycles, period_ns)):
        if clock:
            points["CLK"] += [(rise, 0), (rise + EDGE_NS, 1), (fall, 1), (fall + EDGE_NS, 0)]
        for name, level in pin_levels(cycle).items():
            last = points[name][-1][1]
            if level != last:
                points[name] += [(change, last), (change + EDGE_NS, level)]
    # Each source drives a kit inverter, so it carries the complement.
    return {name: " ".join(f"{t:.3f}n {vdd * (1 - level):.4g}" for t, level in pts)
            for name, pts in points.items()}


def cycle_times(cycles, period_ns):
    """(input change, rising edge, falling edge) of each cycle in ns. A cycle
    is a low phase, from the falling edge at which its inputs move, and a
    high phase, each half of its own period or of `period_ns`. The first
    cycle's inputs move half its period after the start."""
    times, start = [], None
    for cycle in cycles:
        length = cycle.period or period_ns
        if length <= 0:
            raise BenchError(f"cycle period {length} ns is not positive")
        if start is None:
            start = length / 2
        times.append((start, start + length / 2, start + length))
        start += length
    return times


def end_ns(cycles, period_ns):
    return (len(cycles) + 1) * period_ns


def sample_ns(index, period_ns):
    """Late in the cycle, after the Q latch has closed."""
    return (index + 1) * period_ns + 0.9 * period_ns


def read_measures(cycles, period_ns):
    """Measures of Q late in every cycle that checks a read, named
    q{cycle}_{bit}."""
    measures, names = [], []
    for k, cycle in enumerate(cycles):
        if cycle.check is None:
            continue
        t = sample_ns(k, period_ns)
        for bit in range(4):
            name = f"q{k}_{bit}"
            measures.append(f"meas tran {name} find v(q{bit}) at={t:.3f}n")
            names.append(name)
    return measures, names


def read_words(values, cycles, vdd):
    """(cycle, address, expected word, read word) of every checked read,
    from the read_measures values."""
    words = []
    for k, cycle in enumerate(cycles):
        if cycle.check is None:
            continue
        word = 0
        for bit in range(4):
            name = f"q{k}_{bit}"
            if name not in values:
                raise BenchError(f"no measure {name}")
            word |= int(values[name] > vdd / 2) << bit
        words.append((k, cycle.address, cycle.check, word))
    return words


def read_errors(values, cycles, vdd):
    """Bits checked and bits read wrong, from the read_measures values."""
    words = read_words(values, cycles, vdd)
    return 4 * len(words), sum(bin((expected ^ read) & 15).count("1") for _, _, expected, read in words)


# ============================================================================
# Deck
# ============================================================================
def aging_shift():
    """The bench's aging shift in volts, which signoff passes as a parameter."""
    value = os.environ.get("SIGNOFF_DVT_AGE")
    if not value:
        raise BenchError("SIGNOFF_DVT_AGE is not set")
    try:
        return float(value)
    except ValueError:
        raise BenchError(f"SIGNOFF_DVT_AGE is not a number: {value!r}") from None


def switch(name):
    """A run's 0 or 1 setting, as signoff passes it in `name`; 0 where unset."""
    value = os.environ.get(name)
    if value is None:
        return 0
    try:
        number = float(value)
    except ValueError:
        raise BenchError(f"{name} is not 0 or 1: {value!r}") from None
    if number not in (0.0, 1.0):
        raise BenchError(f"{name} is not 0 or 1: {value!r}")
    return int(number)


def cell_states(vdd, start, aged_for=None):
    """Initial voltages of every core, replica and timing-cell storage node
    and of the flip detector's latch, and the (node, value) pairs to age.
    `start` and `aged_for` map (row, column) to a cell's value; replicas
    start at 0 and are aged for 0, the timing cells hold 0 always, and the
    detector starts clear."""
    initial, holds = {}, []
    for row in range(16):
        for column in range(16):
            q, qb = cell_nodes(row, column)
            value = start(row, column)
            initial[q], initial[qb] = vdd * value, vdd * (1 - value)
            if aged_for:
                holds.append((q, aged_for(row, column)))
    for column in range(16):
        q, qb = replica_nodes(column)
        initial[q], initial[qb] = 0.0, vdd
        if aged_for:
            holds.append((q, 0))
    for q in timing_nodes():
        if aged_for:
            holds.append((q, 0))
    initial.update(timing_state(vdd))
    initial.update(detector_state(vdd))
    return initial, holds


def detector_state(vdd):
    """The flip detector's latch clear. Left to the operating point, the
    leakage deck's latch can settle at its balance point, and with the clock
    stopped nothing moves it off (80 uA through its two gates at ff)."""
    return {"xmacro.xdet.flip_i": 0.0, "xmacro.xdet.flip_n": vdd}


# The power-on reset's delay capacitor just below its Schmitt trigger's
# upper level at 1.4 V, by process: POR_N then rises about 150 ns into the
# transient.
POR_DELAY_NEAR_END_V = {"tt": 0.930, "ss": 0.983, "ff": 0.873, "fs": 1.000, "sf": 0.855}


def por_state(vdd, released=True, process=None):
    """Initial voltages of the power-on reset's nodes: released, or in reset
    with its delay about to end (at 1.4 V)."""
    high = ["rst_b", "low_b", "dly", "sense", "por_n"]
    low = ["rst", "rst_d", "low", "sense_b", "start"]
    if not released:
        high, low = ["rst", "rst_d", "low_b", "sense"], ["rst_b", "low", "sense_b", "start", "por_n"]
    state = {node: vdd for node in high}
    state.update({node: 0.0 for node in low})
    state.update({"pbias": vdd - 0.45, "nbias": 0.55, "refg": 0.77, "refx": 0.09})
    if not released:
        process = process or os.environ.get("SIGNOFF_PROCESS", "")
        if process not in POR_DELAY_NEAR_END_V:
            raise BenchError(f"no reset delay state for process {process!r}")
        state["dly"] = POR_DELAY_NEAR_END_V[process]
    # POR_N is a pin of the reset, so it is set at the macro's level.
    return {("por_n" if node == "por_n" else f"xmacro.xpor.{node}"): volts for node, volts in state.items()}


def cell_nodes(row, column):
    return f"xmacro.xarr.q{row}_{column}", f"xmacro.xarr.qb{row}_{column}"


def replica_nodes(column):
    return f"xmacro.rq{column}", f"xmacro.rqb{column}"


def timing_nodes():
    """Held nodes of the two timing cells, whose QB is tied to VDD."""
    return ["xmacro.xtpw.xta.hold", "xmacro.xtpw.xtb.hold"]


def timing_state(vdd):
    """The timing columns idle, as every deck starts with CLK low: cells at
    0, lines precharged, wordlines and TRIP low. With the held nodes alone
    set, the leakage deck's operating point took 330 iterations and four
    times the CPU of a deck without the columns; with the whole state set it
    took as few as that deck."""
    state = {node: 0.0 for node in timing_nodes()}
    state.update({"xmacro.tlinea": vdd, "xmacro.tlineb": vdd, "xmacro.twwla": 0.0, "xmacro.twwlb": 0.0,
                  "xmacro.trip": 0.0, "xmacro.xtpw.trip_n": vdd, "xmacro.xtpw.donea": 0.0,
                  "xmacro.xtpw.doneb": 0.0, "xmacro.xtpw.en": 0.0, "xmacro.xtpw.en_n": vdd})
    return state


TOP = """\
* supplies, the macro's apart from the bench's drivers and loads
VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}

* inputs through kit inverters
%(drivers)s

%(controller)s

* macro
XMACRO clk we tm tpw a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3
+ code0 code1 code2 code3 code4 code5 code6 flip rr_en rr_write det_clr por_n tm_hold rr_reset vdd 0 sram16x16

* output loads
%(loads)s
"""


CONTROLLER = """\
* controller
XCTL clk tm flip por_n code0 code1 code2 code3 code4 code5 code6 rr_en rr_write det_clr tm_hold rr_reset
+ vdd 0 level_ctrl_cosim
+ seed="+verilator+seed+%d"
"""

# The controller's synthesized cells have a supply of their own, so that its
# current can be told from the macro's. VCTL is at the macro's VDD.
GATES_CONTROLLER = """\
* controller on kit cells
VCTL vctl 0 {vdd}
XCTL clk tm flip por_n code0 code1 code2 code3 code4 code5 code6 rr_en rr_write det_clr tm_hold rr_reset
+ vctl 0 level_ctrl_gates
"""

# The controller's outputs held through the same kit buffers that follow its
# bridges: code 7, replica controls and access hold low, replica reset high.
HELD_CONTROLLER = "\n".join(
    ["* controller outputs held, code 7"]
    + [f"VH{pin} {pin}_held 0 {level}\nXH{pin} {pin}_held 0 0 vdd vdd {pin} sky130_fd_sc_hd__buf_2"
       for pin, level in [(f"code{i}", "{vdd}") for i in range(7)]
       + [("rr_en", "0"), ("rr_write", "0"), ("det_clr", "0"), ("tm_hold", "0"),
          ("rr_reset", "{vdd}")]]) + "\n"


def top_text(seed, controller="cosim"):
    drivers = []
    for name in INPUTS:
        drivers.append(f"V{name} {name.lower()}_src 0 PWL(%({name})s)")
        drivers.append(f"XI{name} {name.lower()}_src 0 0 vbench vbench {name.lower()} sky130_fd_sc_hd__inv_2")
    loads = [f"XL{pin} {pin} 0 0 vbench vbench {pin}_load sky130_fd_sc_hd__inv_1"
             for pin in [f"q{i}" for i in range(4)] + [f"code{i}" for i in range(7)]]
    text = {"cosim": CONTROLLER % seed, "gates": GATES_CONTROLLER, "held": HELD_CONTROLLER}
    if controller not in text:
        raise BenchError(f"unknown controller {controller!r}")
    return TOP % {"drivers": "\n".join(drivers), "loads": "\n".join(loads),
                  "controller": text[controller]}


def deck(env, cycles, period_ns, initial, holds, dvt_age, measures, saves, title,
         clock=True, controller="cosim", tmax_ns=5.0):
    """Full deck text. `initial` maps node to volts for .ic, `holds` lists
    (storage node, value) pairs that are aged by `dvt_age`."""
    vdd = float(env["SIGNOFF_VDD"])
    top = top_text(int(env["SIGNOFF_SEED"]), controller)
    netlists = [env["SIGNOFF_NETLIST"]] + [os.path.join(ROOT, "cells", f"{u}.spice")
                                           for u in UPPER + CONTROLLER_CELLS[controller]]
    reads, alters = [], []
    if holds:
        fets = age.load(netlists, top % {n: "0" for n in INPUTS})
        reads, alters = age.alter_lines(fets, holds)
    stop = end_ns(cycles, period_ns)
    ic = [f".ic v({node})={volts:.4g}" for node, volts in initial.items()]
    lines = [f"* {title}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {STDCELLS}",
             *[f".include {n}" for n in netlists],
             f".param dvt_age={dvt_age}",
             # KLU ran a transient of the bare array 2.5 times faster than
             # the default sparse solver. The looser reltol took a further
             # quarter off the macro's transient; the benches judge logic
             # levels and averaged currents.
             ".option klu bypass=1 reltol=2e-3",
             top % waveforms(cycles, period_ns, vdd, clock),
             *ic,
             "",
             ".control",
             "set num_threads=1",
             # With an XSPICE device in the circuit ngspice drops trtol to 1
             # unless xtrtol is set. 7 is its usual value; a short macro run
             # at 10 took half the time points of one at 1.
             "set xtrtol=7",
             *(["shell ln -sf %s level_ctrl.so" % LIBRARY] if controller == "cosim" else []),
             *reads,
             f"let dvt_age = {dvt_age}",
             *alters,
             "save " + " ".join(saves),
             f"tran 0.1n {stop:.3f}n 0 {tmax_ns:g}n",
             *measures,
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\n")


ERRORS = re.compile(r"^(Error|.*\bfailed\b|.*could not|.*singular|.*timestep too small)", re.I)


def run(env, text, name):
    folder = env["SIGNOFF_DIR"]
    if "level_ctrl_cosim" in text and not os.path.exists(LIBRARY):
        raise BenchError(f"{LIBRARY} is missing: run make cosim")
    spiceinit(folder)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as f:
        f.write(text)
    return run_deck(folder, path)


def run_deck(folder, path):
    """Runs ngspice on a deck; the log gains a last line with its CPU time."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    log = result.stdout + result.stderr + f"\nngspice CPU time (seconds) = {cpu:.2f}\n"
    with open(path[:-3] + ".log", "w") as f:
        f.write(log)
    bad = [line for line in log.splitlines() if ERRORS.match(line.strip())]
    if result.returncode != 0 or bad:
        raise BenchError(f"ngspice failed ({result.returncode}): " + "; ".join(bad[:5]))
    return log


def measured(log, names):
    """Values of named measures; every name must be present."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([\w()]+)\s*=\s*([-+0-9.eE]+)", line)
        if match and match.group(1).lower() in names:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [n for n in names if n not in values]
    if missing:
        raise BenchError(f"{len(missing)} measures missing, first {missing[0]}")
    return values


def supply_measure(start_ns, stop_ns, source="vdd"):
    """Control line averaging one supply's current over a window."""
    return f"meas tran i_{source} avg i({source}) from={start_ns:.3f}n to={stop_ns:.3f}n"


def supply_current(log, source="vdd"):
    """Average current drawn from a supply, in amperes. ngspice gives a
    source's current flowing into its positive node, so a drawn current
    reads negative."""
    return -measured(log, [f"i_{source}"])[f"i_{source}"]


def controller_devices():
    """Transistor count of the controller's kit-cell netlist."""
    try:
        with open(GATES) as f:
            text = f.read()
    except OSError as error:
        raise BenchError(f"{GATES}: {error}") from None
    match = re.search(r"^\* (\d+) cells, (\d+) transistors", text, re.M)
    if not match or int(match.group(2)) == 0:
        raise BenchError(f"{GATES} states no transistor count")
    return int(match.group(2))


def cpu_seconds(log):
    match = re.search(r"ngspice CPU time \(seconds\) = ([0-9.]+)", log)
    if not match:
        raise BenchError("no CPU time in the log")
    return float(match.group(1))
