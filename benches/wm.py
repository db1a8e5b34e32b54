# ----------------------------------------------------------------------------
# wm.py   Write margin of an aged cell at code 0
# ----------------------------------------------------------------------------
"""One mismatch sample: the code-0 level of a core driver, and the write
wordline voltage at which the column's write driver flips an aged cell."""

import os
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import age  # noqa: E402
import macro  # noqa: E402

COARSE_V = 0.02
FINE_V = 0.001
# The fine sweep starts this far below the first coarse flip, so that it
# begins on the held branch well clear of the fold.
BACKOFF_V = 0.04

# The cell holds 1 and is aged for 0, the value written into it. Aging for
# the held 1 instead would weaken the devices that resist the write.
HOLDS = [("q", 0)]

TOP = """\
* supply
VDD vdd 0 {vdd}

* code-0 driver, every leg on
VEN en 0 {vdd}
VLEG legon 0 {vdd}
XDRV en legon legon legon legon legon legon legon level vdd 0 wwl_driver
CLEV level 0 14f

* column 0 selected, D = 0
VWSEL wsel 0 {vdd}
VD d 0 0

* precharge off, other selects and latch enable low, read bitlines held
VPCH pch_n 0 {vdd}
VOFF off 0 0
VRBL rbl 0 {vdd}

* column I/O and its Q load
XIO wbl wblb wbl1 wblb1 wbl2 wblb2 wbl3 wblb3 rbl rbl rbl rbl
+ wsel off off off off off off off d pch_n off dout vdd 0 column_io
XOUT dout 0 0 vdd vdd dout_load sky130_fd_sc_hd__inv_1

* cell under test on the swept wordline
VWWL wwl 0 DC 0
XCELL wbl wblb rbl wwl 0 q qb vdd 0 bitcell8t
"""


class FlipError(macro.BenchError):
    pass


def nodesets(vdd):
    """The cell holds 1 and the idle columns sit at their precharge level."""
    lines = [f".nodeset v(q)={vdd} v(qb)=0"]
    lines += [f".nodeset v(wbl{j})={vdd} v(wblb{j})={vdd}" for j in range(1, 4)]
    return lines


def control(vdd, reads, alters, dvt_age):
    """A coarse DC sweep brackets the flip and a fine one resolves it. A
    transient ramp lags the fold by about 11 mV at 200 ns and converges only
    slowly with ramp time, so both sweeps are DC."""
    return ["set num_threads=1", *reads, f"let dvt_age = {dvt_age}", *alters,
            "save v(wwl) v(q) v(qb) v(level)",

            f"dc vwwl 0 {vdd} {COARSE_V}",
            "wrdata coarse.txt v(wwl) v(q) v(qb)",
            "let code0_level = v(level)[0]",
            "print code0_level",

            "* first coarse point past the flip",
            "let held = v(q) - v(qb)",
            "let first = -1",
            "let k = 0",
            "while k < length(held)",
            "  if first < 0 and held[k] < 0",
            "    let first = k",
            "  end",
            "  let k = k + 1",
            "end",
            "if first < 0",
            "  let first = length(held) - 1",
            "end",
            f"let fine_start = v(wwl)[first] - {BACKOFF_V}",
            "let fine_stop = v(wwl)[first]",

            f"dc vwwl $&fine_start $&fine_stop {FINE_V}",
            "wrdata fine.txt v(wwl) v(q) v(qb)",
            "quit"]


def flip_voltage(wwl, q, qb):
    """WWL at which Q first falls below QB, linear between samples.

    The cell must start with Q above QB and end written, with WWL never
    falling along the sweep.
    """
    try:
        arrays = [np.asarray(a, dtype=float) for a in (wwl, q, qb)]
    except (TypeError, ValueError) as error:
        raise FlipError(f"sweep is not numeric: {error}")
    if any(a.ndim != 1 for a in arrays) or len({a.size for a in arrays}) != 1:
        raise FlipError("WWL, Q and QB must be 1-D and of equal length")
    wwl, q, qb = arrays
    if wwl.size < 3:
        raise FlipError(f"{wwl.size} sweep points, at least 3 needed")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise FlipError("sweep holds NaN or infinity")
    if np.any(np.diff(wwl) < 0):
        raise FlipError("WWL falls along the sweep")

    difference = q - qb
    if difference[0] <= 0:
        raise FlipError("Q is not above QB at the start of the sweep")
    below = np.nonzero(difference <= 0)[0]
    if below.size == 0:
        raise FlipError(f"no flip with WWL up to {wwl[-1]:.3f} V")
    if difference[-1] > 0:
        raise FlipError("Q fell below QB and recovered, so the write did not hold")

    i = below[0]
    fraction = difference[i - 1] / (difference[i - 1] - difference[i])
    return wwl[i - 1] + fraction * (wwl[i] - wwl[i - 1])


def full_margin_mv(vdd, flip):
    """Write margin at full level, which the two-phase write's second phase
    gives. The driver's code-7 level is VDD at every corner."""
    if not (np.isfinite(vdd) and np.isfinite(flip)) or vdd <= 0:
        raise macro.BenchError(f"no full-level margin for VDD {vdd} V and flip {flip} V")
    return 1000 * (vdd - flip)


def read_sweep(path):
    """wrdata columns: sweep and value for each of WWL, Q and QB."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 6:
        raise macro.BenchError(f"{path}: no sweep data")
    return data[:, 1], data[:, 3], data[:, 5]


def main():
    env = macro.environment()
    vdd = float(env["SIGNOFF_VDD"])
    dvt_age = macro.aging_shift()
    folder = env["SIGNOFF_DIR"]

    fets = age.load([env["SIGNOFF_NETLIST"]], TOP)
    reads, alters = age.alter_lines(fets, HOLDS)
    text = "\n".join([
        "* wm bench, code-0 level and write flip of an aged cell",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {macro.STDCELLS}",
        f".include {env['SIGNOFF_NETLIST']}",
        TOP, *nodesets(vdd), ".control", *control(vdd, reads, alters, dvt_age),
        ".endc", ".end"]) + "\n"
    macro.spiceinit(folder)
    path = os.path.join(folder, "wm.sp")
    with open(path, "w") as f:
        f.write(text)
    log = macro.run_deck(folder, path)

    level = macro.measured(log, ["code0_level"])["code0_level"]
    coarse = read_sweep(os.path.join(folder, "coarse.txt"))
    fine = read_sweep(os.path.join(folder, "fine.txt"))
    try:
        bracket = flip_voltage(*coarse)
    except FlipError as error:
        raise FlipError(f"write failed at code 0: {error}")
    flip = flip_voltage(*fine)

    # same held branch in both sweeps
    start = np.interp(fine[0][0], coarse[0], coarse[1])
    if abs(fine[1][0] - start) > 0.01:
        raise macro.BenchError(f"fine sweep starts at Q = {fine[1][0]:.3f} V, the coarse one had {start:.3f} V")
    if abs(flip - bracket) > COARSE_V:
        raise macro.BenchError(f"fine flip {flip:.4f} V is outside the coarse bracket near {bracket:.4f} V")

    print(f"cpu_s = {macro.cpu_seconds(log):.2f}")
    print(f"code0_level_v = {level:.4f}")
    print(f"flip_wwl_v = {flip:.4f}")
    print(f"margin_mv = {1000 * (level - flip):.2f}")
    print(f"full_margin_mv = {full_margin_mv(vdd, flip):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (macro.BenchError, age.NetlistError, OSError) as error:
        sys.exit(f"wm: {error}")
