# ----------------------------------------------------------------------------
# row.py   Checkerboard write and read of the drawn row
# ----------------------------------------------------------------------------
"""One corner and code: the extracted row16 writes a checkerboard word by word
through the column I/O and reads it back, then does the same with its inverse."""

import math
import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import age  # noqa: E402
import macro  # noqa: E402

COLUMNS = 16
BITS    = 4
GROUPS  = 4
PERIOD_NS = 50.0
EDGE_NS   = 0.1
COLUMN_IO = os.path.join(ROOT, "cells", "column_io.spice")

# A read level between these fractions of VDD is neither bit.
LOW_FRACTION  = 0.3
HIGH_FRACTION = 0.7

# The other fifteen rows of a column: their pass gates or read devices, off,
# as one kit device of fifteen times the width, and the bitline wire that the
# macro's array estimates for a whole column.
OTHER_ROWS = 15
CELL_DEVICE = {"w": 0.84, "ad": 0.2436, "pd": 2.26}
BITLINE_WIRE_FF = 13


def column(bit, group):
    """Bit b of word g sits in column 4b + g."""
    return GROUPS * bit + group


def checkerboard(col, inverse=False):
    return (col + int(inverse)) % 2


# ============================================================================
# Read-back decoding
# ============================================================================
def count_errors(volts, expected, vdd):
    """Bits read wrong. A level between LOW_FRACTION and HIGH_FRACTION of VDD
    counts as an error, since the latch did not settle on either bit."""
    try:
        vdd = float(vdd)
        volts = [float(v) for v in volts]
    except (TypeError, ValueError) as error:
        raise macro.BenchError(f"read levels are not numbers: {error}") from None
    expected = list(expected)
    if not volts:
        raise macro.BenchError("no read levels")
    if len(volts) != len(expected):
        raise macro.BenchError(f"{len(volts)} read levels for {len(expected)} expected bits")
    if not math.isfinite(vdd) or vdd <= 0:
        raise macro.BenchError(f"bad supply {vdd}")
    if any(bit not in (0, 1) for bit in expected):
        raise macro.BenchError("expected bits must be 0 or 1")
    if not all(math.isfinite(v) for v in volts):
        raise macro.BenchError("a read level is not finite")

    errors = 0
    for level, bit in zip(volts, expected):
        if level >= HIGH_FRACTION * vdd:
            read = 1
        elif level <= LOW_FRACTION * vdd:
            read = 0
        else:
            read = None
        errors += read != bit
    return errors


# ============================================================================
# Stimulus
# ============================================================================
def schedule(inverse, code):
    """Levels of every bench input at each cycle: one idle cycle, a write of
    each word, then a read of each word."""
    cycles = [{"write": None, "read": None}]
    cycles += [{"write": g, "read": None} for g in range(GROUPS)]
    cycles += [{"write": None, "read": g} for g in range(GROUPS)]

    # (time, level) steps; sources feed kit inverters, so they carry the complement
    steps = {name: [] for name in inputs()}
    for k, cycle in enumerate(cycles):
        start = k * PERIOD_NS
        high = start + PERIOD_NS / 2
        end = start + PERIOD_NS
        write, read = cycle["write"], cycle["read"]

        steps["pch_n"] += [(start, 0), (high, 1)]
        for bit in range(BITS):
            value = checkerboard(column(bit, write), inverse) if write is not None else 0
            steps[f"d{bit}"].append((start + 2.0, value))
        for group in range(GROUPS):
            steps[f"rsel{group}"].append((start + 2.0, int(read == group)))
            if write == group:
                steps[f"wsel{group}"] += [(high + 0.5, 1), (end - 1.0, 0)]
        if write is not None:
            steps["wen"] += [(high + 0.5, 1), (end - 1.5, 0)]
        if read is not None:
            steps["ren"] += [(high + 0.5, 1), (end - 1.5, 0)]
            steps["qen"] += [(high + 0.5, 1), (end - 1.0, 0)]
    # CODE bit i is high for i < code, and its leg is on where it is low
    for index in range(7):
        steps[f"legon{index}"].append((0.0, int(index >= code)))
    return cycles, steps


def inputs():
    return (["pch_n", "wen", "ren", "qen"] + [f"wsel{g}" for g in range(GROUPS)]
            + [f"rsel{g}" for g in range(GROUPS)] + [f"d{b}" for b in range(BITS)]
            + [f"legon{i}" for i in range(7)])


def pwl(step_list, vdd):
    """PWL text of the inverted level, starting low unless told otherwise."""
    level = 0
    points = []
    if step_list and step_list[0][0] == 0.0:
        level = step_list[0][1]
        step_list = step_list[1:]
    points.append((0.0, level))
    for time, new in step_list:
        if new != level:
            points += [(time, level), (time + EDGE_NS, new)]
            level = new
    return " ".join(f"{t:.3f}n {vdd * (1 - v):.4g}" for t, v in points)


def sample_ns(index):
    """Late in a read cycle, after QEN has closed the Q latch."""
    return (index + 1) * PERIOD_NS - 0.3


# ============================================================================
# Deck
# ============================================================================
ROW_PORTS = ([f"wbl{c} wblb{c}" for c in range(COLUMNS)] + [f"rbl{c}" for c in range(COLUMNS)]
             + ["wen ren"] + [f"legon{i}" for i in range(7)] + ["wwl rwl"]
             + [f"q{c}" for c in range(COLUMNS)] + [f"qb{c}" for c in range(COLUMNS)] + ["vdd 0"])
ROW_LINE = "XROW " + " ".join(ROW_PORTS) + " row16"


def top_text(steps, vdd):
    lines = ["* supply", "VDD vdd 0 {vdd}", "", "* inputs through kit inverters"]
    for name in inputs():
        lines.append(f"V{name} {name}_src 0 PWL({pwl(steps[name], vdd)})")
        lines.append(f"XI{name} {name}_src 0 0 vdd vdd {name} sky130_fd_sc_hd__inv_2")

    lines += ["", "* drawn row", ROW_LINE, "", "* column I/O of each bit, Q into a kit gate"]
    for bit in range(BITS):
        nets = []
        for group in range(GROUPS):
            c = column(bit, group)
            nets.append(f"wbl{c} wblb{c}")
        nets += [f"rbl{column(bit, g)}" for g in range(GROUPS)]
        nets += [f"wsel{g}" for g in range(GROUPS)] + [f"rsel{g}" for g in range(GROUPS)]
        nets += [f"d{bit} pch_n qen qout{bit} vdd 0"]
        lines.append(f"XIO{bit} " + " ".join(nets) + " column_io")
        lines.append(f"XQL{bit} qout{bit} 0 0 vdd vdd qload{bit} sky130_fd_sc_hd__inv_1")

    width = OTHER_ROWS * CELL_DEVICE["w"]
    area = OTHER_ROWS * CELL_DEVICE["ad"]
    perimeter = OTHER_ROWS * CELL_DEVICE["pd"]
    lines += ["", "* the other rows of each column"]
    for c in range(COLUMNS):
        for line in (f"wbl{c}", f"wblb{c}", f"rbl{c}"):
            lines.append(f"XL{line} {line} 0 0 0 sky130_fd_pr__nfet_01v8 W={width:.2f} L=0.15 "
                         f"ad={area:.4f} as={area:.4f} pd={perimeter:.2f} ps={perimeter:.2f}")
            lines.append(f"CW{line} {line} 0 {BITLINE_WIRE_FF}f")
    return "\n".join(lines) + "\n"


def deck(env, inverse, code, dvt_age):
    vdd = float(env["SIGNOFF_VDD"])
    cycles, steps = schedule(inverse, code)
    fets = age.load([env["SIGNOFF_NETLIST"]], ROW_LINE)
    holds = [(f"q{c}", checkerboard(c, inverse)) for c in range(COLUMNS)]
    reads, alters = age.alter_lines(fets, holds)

    initial = []
    for c in range(COLUMNS):
        start = 1 - checkerboard(c, inverse)
        initial.append(f".ic v(q{c})={vdd * start:.4g} v(qb{c})={vdd * (1 - start):.4g}")

    measures = []
    for index, cycle in enumerate(cycles):
        if cycle["read"] is not None:
            for bit in range(BITS):
                measures.append(f"meas tran read{cycle['read']}_{bit} find v(qout{bit}) at={sample_ns(index):.3f}n")
    first_write = next(i for i, c in enumerate(cycles) if c["write"] is not None)
    measures.append(f"meas tran wwl_level max v(wwl) from={first_write * PERIOD_NS:.3f}n "
                    f"to={(first_write + 1) * PERIOD_NS:.3f}n")
    stop = len(cycles) * PERIOD_NS
    saves = [f"v(qout{b})" for b in range(BITS)] + ["v(wwl)"]

    text = "\n".join([
        f"* row bench, {'inverse' if inverse else 'checkerboard'}, code {code}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {macro.STDCELLS}",
        f".include {COLUMN_IO}",
        f".include {env['SIGNOFF_NETLIST']}",
        top_text(steps, vdd).replace("{vdd}", str(vdd)),
        *initial,
        ".option klu",
        ".control",
        "set num_threads=1",
        *reads,
        f"let dvt_age = {dvt_age}",
        *alters,
        "save " + " ".join(saves),
        f"tran 0.05n {stop:.3f}n 0 0.5n",
        *measures,
        ".endc",
        ".end"])
    return text + "\n", cycles


def code_setting():
    value = os.environ.get("SIGNOFF_CODE")
    if value is None or value.strip() == "":
        raise macro.BenchError("SIGNOFF_CODE is not set")
    try:
        code = int(float(value))
    except ValueError:
        raise macro.BenchError(f"SIGNOFF_CODE is not a number: {value!r}") from None
    if code != float(value) or not 0 <= code <= 7:
        raise macro.BenchError(f"SIGNOFF_CODE must be a whole code from 0 to 7, not {value!r}")
    return code


def main():
    env = macro.environment()
    vdd = float(env["SIGNOFF_VDD"])
    dvt_age = macro.aging_shift()
    code = code_setting()
    folder = env["SIGNOFF_DIR"]
    macro.spiceinit(folder)

    errors, bits, cpu, level = 0, 0, 0.0, None
    for inverse in (False, True):
        text, cycles = deck(env, inverse, code, dvt_age)
        name = "row_inverse" if inverse else "row_checkerboard"
        path = os.path.join(folder, f"{name}.sp")
        with open(path, "w") as f:
            f.write(text)
        log = macro.run_deck(folder, path)

        names = [f"read{g}_{b}" for g in range(GROUPS) for b in range(BITS)]
        values = macro.measured(log, names + ["wwl_level"])
        volts = [values[n] for n in names]
        expected = [checkerboard(column(b, g), inverse) for g in range(GROUPS) for b in range(BITS)]
        errors += count_errors(volts, expected, vdd)
        bits += len(expected)
        cpu += macro.cpu_seconds(log)
        if level is None:
            level = values["wwl_level"]

    print(f"cpu_s = {cpu:.2f}")
    print(f"wwl_level_v = {level:.4f}")
    print(f"bits = {bits}")
    print(f"errors = {errors}")


if __name__ == "__main__":
    try:
        main()
    except (macro.BenchError, age.NetlistError, OSError) as error:
        sys.exit(f"row: {error}")
