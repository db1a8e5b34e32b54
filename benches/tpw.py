# ----------------------------------------------------------------------------
# tpw.py   Half-select in the two-phase write's second phase
# ----------------------------------------------------------------------------
"""One mismatch sample: the half-selected core cell's noise margin at full
WWL, with the bitline on its 0 side at a fixed level (held mode) or at the
level its own discharge reaches when the timing columns trip."""

import os
import re
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import age  # noqa: E402
import butterfly  # noqa: E402
import hs_snm  # noqa: E402
import macro  # noqa: E402


# The core cell holds 1, so its QB side is the 0 side and WBLB the line
# that falls.
HOLDS = [("q", 1)]

# Trip mode: CLK rises at START_NS, and the session runs to the middle of a
# 20 MHz write phase, where phase II must have started.
START_NS = 1.0
WRITE_NS = 12.5
TRAN_MAX_NS = 0.1
STEP_NS = 0.02
# The drawn row's WBL0 carries 1.88 fF of wire, taken from its extraction.
# The column's 15 other rows add their share as one capacitor; the timing
# lines get all 16 rows' and their wordlines the row's 21.3 fF.
ROW_LINE_F = 1.88e-15
ROW_WWL_F = 21.3e-15
# The half-selected cell is column 0, the far end of the row from its
# drivers, and holds 0, so WBL0 is its 0 side.
TRIP_HOLDS = [("q0", 0), ("xtpw.xta.hold", 0), ("xtpw.xtb.hold", 0)]

TRIP_TOP = """\
* supply, clock through a kit inverter
VDD vdd 0 {vdd}
VCLK clk_src 0 PWL(0 {vdd} %(start)s {vdd} %(edge)s 0)
XICLK clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

* write phase and precharge, through the control block's gates
XWPH 0 clk vdd 0 0 vdd vdd wph sky130_fd_sc_hd__and3b_2
XCLH clk 0 0 0 vdd vdd clkh sky130_fd_sc_hd__or2_1
XPCH clkh vdd 0 0 vdd vdd pch_n sky130_fd_sc_hd__and2_4
CPCH pch_n 0 25f

* level legs at the code, on where the code bit is 0
%(legs)s

* selected row through the decoder's gates, drawn
XPW wph vdd vdd pw_n vdd 0 row_decoder_nand3
XWEN pw_n 0 wen vdd 0 row_decoder_nor2
XROW %(row_lines)s
+ wen 0 leg0 leg1 leg2 leg3 leg4 leg5 leg6 wwl rwl
+ %(row_q)s
+ %(row_qb)s vdd 0 row16
VHELD held 0 {vdd}

* the half-selected column's other devices on WBL0, merged as in the
* timing columns: 15 idle pass gates, the replica's and a write stack,
* the precharge and the restoring pair, and 15 rows of wire
XLD wbl0 0 vdd 0 sky130_fd_pr__nfet_01v8 W=18.48 L=0.15 ad=5.3592 as=5.3592 pd=46.82 ps=46.82
XPC wbl0 pch_n vdd vdd sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XRP wbl0 vdd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRG vdd wbl0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CCOL wbl0 0 %(column_f)g
VBLB wblb0 0 {vdd}

* timing columns and their wires
XTPW wph vdd leg0 leg1 leg2 leg3 leg4 leg5 leg6 pch_n wwla wwlb linea lineb trip vdd 0 tpw_column
CWA wwla 0 %(wwl_f)g
CWB wwlb 0 %(wwl_f)g
CLA linea 0 %(line_f)g
CLB lineb 0 %(line_f)g

* the 0-side line held for the butterfly
VHOLD hold 0 0
RHOLD hold wbl0 1e12

* forcing ramps for the butterfly
VFQ fq 0 PWL(0 0 %(ramp)s {vdd})
VFQB fqb 0 PWL(0 0 %(ramp)s {vdd})
RFQ fq q0 1e12
RFQB fqb qb0 1e12
"""

HELD_TOP = """\
* supply and bitlines, the 0 side held at its level
VDD vdd 0 {vdd}
VBL wbl 0 {vdd}
VBLB wblb 0 %(line)s
VRBL rbl 0 {vdd}

* core cell at full level
VCEN cen 0 {vdd}
VLEGS legs 0 0
XCWD cen legs legs legs legs legs legs legs cwwl vdd 0 wwl_driver
CCWW cwwl 0 14f
XCORE wbl wblb rbl cwwl 0 q qb vdd 0 bitcell8t

* forcing ramps for the butterfly
VFQ fq 0 PWL(0 0 %(ramp)s {vdd})
VFQB fqb 0 PWL(0 0 %(ramp)s {vdd})
RFQ fq q 1e12
RFQB fqb qb 1e12
"""


def line_level():
    """The 0-side bitline's level in held mode (SIGNOFF_BL_V), else None."""
    value = os.environ.get("SIGNOFF_BL_V")
    if value is None or value == "":
        return None
    level = hs_snm.setting("SIGNOFF_BL_V")
    if level < 0:
        raise macro.BenchError(f"SIGNOFF_BL_V is below ground: {level:g}")
    return level


def held_deck(env, vdd, dvt_age, level):
    top = HELD_TOP % {"line": f"{level:g}", "ramp": f"{hs_snm.RAMP_NS:g}n"}
    fets = age.load([env["SIGNOFF_NETLIST"]], top)
    reads, alters = age.alter_lines(fets, HOLDS)
    control = ["set num_threads=1", *reads, f"let dvt_age = {dvt_age}", *alters,
               "op", "print v(cwwl)", *hs_snm.butterfly_lines(), "quit"]
    return "\n".join([
        "* tpw bench, held 0-side bitline at full level",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        top, ".control", *control, ".endc", ".end"]) + "\n"


# The kit cells of the trip deck. Reading only these, not the whole library,
# took 0.15 s off a session of 1.9 s (six runs each way at sf 1.95 V).
KIT_CELLS = ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__and3b_2", "sky130_fd_sc_hd__or2_1",
             "sky130_fd_sc_hd__and2_4")


def kit_cells(library_text, names):
    """The named subcircuits of the kit's cell library, as they stand there."""
    found = []
    for name in names:
        match = re.search(rf"^\.subckt {re.escape(name)}\s.*?^\.ends\b[^\n]*", library_text,
                          re.S | re.M | re.I)
        if not match:
            raise macro.BenchError(f"the kit's cell library has no {name}")
        found.append(match.group(0))
    return "\n".join(found) + "\n"


def trip_top(vdd, code):
    legs = [f"VLEG{i} leg{i} 0 {vdd if i >= code else 0}" for i in range(7)]
    return TRIP_TOP % {
        "start": f"{START_NS}n", "edge": f"{START_NS + macro.EDGE_NS}n",
        "legs": "\n".join(legs),
        "row_lines": "wbl0 wblb0 " + "held held " * 15 + "rbl " * 16,
        "row_q": " ".join(f"q{c}" for c in range(16)),
        "row_qb": " ".join(f"qb{c}" for c in range(16)),
        "column_f": 15 * ROW_LINE_F, "line_f": 16 * ROW_LINE_F, "wwl_f": ROW_WWL_F,
        "ramp": f"{hs_snm.RAMP_NS:g}n"}


def trip_states(vdd):
    """Start state: the half-selected cell holds 0 and the timing cells
    their tied 0. The row's other cells sit on held lines and are left to
    the operating point, since a guess for them can be the wrong state at
    full level and then drives the operating point into gmin stepping."""
    return {"q0": 0.0, "qb0": vdd, "xtpw.xta.hold": 0.0, "xtpw.xtb.hold": 0.0}


def trip_control(vdd, reads, alters, dvt_age):
    half = vdd / 2
    stop = START_NS + WRITE_NS
    lines = ["set num_threads=1", *reads, f"let dvt_age = {dvt_age}", *alters,
             "save v(clk) v(wwl) v(wbl0) v(trip) v(linea) v(lineb) v(wwla) v(fq) v(fqb) v(q0) v(qb0)",
             f"tran {STEP_NS}n {stop:g}n 0 {TRAN_MAX_NS}n",
             f"meas tran t_clk when v(clk)={half} rise=1",
             f"meas tran t_wwl when v(wwl)={half} rise=1",
             "meas tran trip_max max v(trip)",
             f"meas tran line_end find v(wbl0) at={stop:g}n",
             "let tripped = 0",
             f"if trip_max > {half}",
             "  let tripped = 1",
             f"  meas tran t_trip when v(trip)={half} rise=1",
             f"  meas tran line_trip find v(wbl0) when v(trip)={half} rise=1",
             "  print t_trip line_trip",
             "end",
             "print tripped",
             # Phase II holds the line where the trip left it at full level.
             # Without a trip the write stays at the code with the line
             # still high, the single-phase stress.
             "if tripped > 0",
             "  alter vhold dc = line_trip",
             *[f"  alter vleg{i} dc = 0" for i in range(7)],
             "else",
             f"  alter vhold dc = {vdd}",
             "end",
             "alter rhold = 1",
             "alter @vclk[pwl] = [ 0 0 1e-06 0 ]",
             "op", "print v(wwl) v(wbl0)",
             *hs_snm.butterfly_lines(q="q0", qb="qb0"), "quit"]
    return lines


def trip_deck(env, vdd, dvt_age, code):
    with open(macro.STDCELLS) as f:
        cells = kit_cells(f.read(), KIT_CELLS)
    path = os.path.join(env["SIGNOFF_DIR"], "kit_cells.spice")
    with open(path, "w") as f:
        f.write(cells)
    top = trip_top(vdd, code)
    fets = age.load([env["SIGNOFF_NETLIST"]], top)
    reads, alters = age.alter_lines(fets, TRIP_HOLDS)
    ic = [f".nodeset v({node})={volts:.4g}" for node, volts in trip_states(vdd).items()]
    return "\n".join([
        "* tpw bench, phase I to the timing columns' trip, then full level",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {path}",
        f".include {env['SIGNOFF_NETLIST']}",
        # Most of the circuit is idle through the butterfly's ramps, which
        # device bypass then skips. At 100 iterations some samples' operating
        # points fell back to gmin stepping; at 1,000 none of them did.
        ".option klu bypass=1 itl1=1000",
        top, *ic, ".control", *trip_control(vdd, reads, alters, dvt_age), ".endc", ".end"]) + "\n"


def phase_code():
    """The code of phase I (SIGNOFF_CODE), 0 to 7."""
    code = hs_snm.setting("SIGNOFF_CODE")
    if code not in range(8):
        raise macro.BenchError(f"SIGNOFF_CODE is not a code 0 to 7: {code:g}")
    return int(code)


def trip_figures(log, q_low):
    """Printed figures of a trip-mode session, from its log and the held
    (Q-low) lobe in volts. Times run from CLK's rise."""
    values = macro.measured(log, ["tripped", "t_clk", "t_wwl", "line_end", "v(wwl)"])
    if values["tripped"] not in (0, 1):
        raise macro.BenchError(f"tripped is {values['tripped']:g}, not 0 or 1")
    figures = {"tripped": int(values["tripped"])}
    if figures["tripped"]:
        trip = macro.measured(log, ["t_trip", "line_trip"])
        if trip["t_trip"] <= values["t_clk"]:
            raise macro.BenchError("TRIP rose before CLK")
        figures["trip_ns"] = round(1e9 * (trip["t_trip"] - values["t_clk"]), 3)
        figures["line_v"] = round(trip["line_trip"], 4)
    figures["wwl_start_ns"] = round(1e9 * (values["t_wwl"] - values["t_clk"]), 3)
    figures["line_end_v"] = round(values["line_end"], 4)
    figures["wwl_v"] = round(values["v(wwl)"], 4)
    figures["snm_mv"] = round(1000 * q_low, 2)
    return figures


def main():
    env = macro.environment()
    vdd = float(env["SIGNOFF_VDD"])
    dvt_age = macro.aging_shift()
    folder = env["SIGNOFF_DIR"]
    level = line_level()
    macro.spiceinit(folder)
    path = os.path.join(folder, "tpw.sp")
    if level is None:
        code = phase_code()
        text = trip_deck(env, vdd, dvt_age, code)
    else:
        if level > vdd:
            raise macro.BenchError(f"SIGNOFF_BL_V {level:g} V is above the supply {vdd:g} V")
        text = held_deck(env, vdd, dvt_age, level)
    with open(path, "w") as f:
        f.write(text)
    log = macro.run_deck(folder, path)
    forward = hs_snm.read_curve(os.path.join(folder, "forward.txt"), True)
    backward = hs_snm.read_curve(os.path.join(folder, "backward.txt"), False)
    q_low, q_high = butterfly.bounded_lobes(forward, backward)

    print(f"cpu_s = {macro.cpu_seconds(log):.2f}")
    if level is None:
        print(f"code = {code}")
        for name, value in trip_figures(log, q_low).items():
            print(f"{name} = {value}")
    else:
        wwl = macro.measured(log, ["v(cwwl)"])["v(cwwl)"]
        print(f"wwl_v = {wwl:.4f}")
        print(f"line_v = {level:.4f}")
        print(f"snm_mv = {1000 * q_high:.2f}")
        print(f"other_lobe_mv = {1000 * q_low:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (macro.BenchError, butterfly.ButterflyError, age.NetlistError, OSError) as error:
        sys.exit(f"tpw: {error}")
