#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tables.py   gm/ID, delay and mismatch tables from ngspice
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"

CORNERS = {
    "tt": (1.80, 27),
    "ss": (1.40, 0),
    "ff": (1.95, 85),
    "fs": (1.40, 0),
    "sf": (1.40, 85),
}
DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}

LENGTHS = (0.15, 0.30, 0.50, 1.00)
TABLE_WIDTH = 1.0
VGS_STEP = 0.01
VDS_DELTA = 0.01

MISMATCH_SIZES = (
    ("nfet", 0.42, 0.15),
    ("nfet", 0.84, 0.15),
    ("nfet", 0.42, 0.30),
    ("nfet", 0.84, 0.30),
    ("nfet", 1.26, 0.15),
    ("nfet", 0.84, 0.50),
    ("nfet", 0.84, 1.00),
    ("pfet", 0.42, 0.15),
    ("pfet", 0.42, 0.30),
    ("nfet", 0.84, 0.80),
    ("pfet", 2.00, 0.15),
)
MISMATCH_STEP = 0.005

# Threshold by constant current, 100 nA per square
THRESHOLD_CURRENT = 100e-9

# FO4 inverter, sizes of the kit's inv_1
INVERTER_NFET = 0.65
INVERTER_PFET = 1.00
FANOUT = 4


class TableError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Device cards
# ----------------------------------------------------------------------------

def device(name, drain, gate, source, bulk, kind, width, length):
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return (f"X{name} {drain} {gate} {source} {bulk} {DEVICES[kind]} W={width:g} L={length:g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def header(corner, mismatch=False, seed=1):
    vdd, temp = CORNERS[corner]
    lines = [f"* {corner} {vdd:g} V {temp:g} C", f".lib {LIBRARY} {corner}"]
    # The section sets MC_MM_SWITCH=0 itself, so the switch must follow the .lib line.
    if mismatch:
        lines.append(".param MC_MM_SWITCH=1")
    lines += [f".option seed={seed}", f".temp {temp}", f"vsupply vdd 0 {vdd:g}"]
    return lines


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def gmid_deck(corner):
    """Three copies of each device at VDS = VDD/2 and +/- VDS_DELTA; nfet gates on gn, pfet gates at vdd - vsg."""
    vdd, _ = CORNERS[corner]
    lines = header(corner) + ["vgn gn 0 0", "vsg vdd gp 0"]
    columns = {"nfet": [], "pfet": []}
    for index, length in enumerate(LENGTHS):
        for shift, label in ((-VDS_DELTA, "lo"), (0.0, "mid"), (VDS_DELTA, "hi")):
            vds = vdd / 2 + shift
            node = f"dn{index}{label}"
            lines.append(f"vn{index}{label} {node} 0 {vds:.6g}")
            lines.append(device(f"n{index}{label}", node, "gn", "0", "0", "nfet", TABLE_WIDTH, length))
            columns["nfet"].append(f"i(vn{index}{label})")
            node = f"dp{index}{label}"
            lines.append(f"vp{index}{label} {node} 0 {vdd - vds:.6g}")
            lines.append(device(f"p{index}{label}", node, "gp", "vdd", "vdd", "pfet", TABLE_WIDTH, length))
            columns["pfet"].append(f"i(vp{index}{label})")
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        f"dc vgn 0 {vdd:g} {VGS_STEP:g}",
        f"wrdata nfet.txt {' '.join(columns['nfet'])}",
        f"dc vsg 0 {vdd:g} {VGS_STEP:g}",
        f"wrdata pfet.txt {' '.join(columns['pfet'])}",
    ]
    lines += delay_control(vdd)
    lines += [".endc"]
    lines += delay_netlist(vdd)
    return "\n".join(lines + [".end"]) + "\n"


def inverter(name, node_in, node_out):
    return [device(f"{name}n", node_out, node_in, "0", "0", "nfet", INVERTER_NFET, 0.15),
            device(f"{name}p", node_out, node_in, "vdd", "vdd", "pfet", INVERTER_PFET, 0.15)]


def delay_netlist(vdd):
    """in -> a (FO4) -> b (FO4, the stage measured) -> c (FO4); every copy outside the path is a load."""
    lines = [f"vin in 0 pulse(0 {vdd:g} 0.2n 0.1n 0.1n 1.9n 4n)"]
    lines += inverter("a", "in", "n1")
    lines += inverter("b", "n1", "n2")
    lines += inverter("c", "n2", "n3")
    for load in range(FANOUT - 1):
        lines += inverter(f"la{load}", "n1", f"la{load}out")
        lines += inverter(f"lb{load}", "n2", f"lb{load}out")
    for load in range(FANOUT):
        lines += inverter(f"lc{load}", "n3", f"lc{load}out")
    return lines


def delay_control(vdd):
    half = vdd / 2
    return [
        "tran 2p 6n",
        f"meas tran fo4_fall trig v(n1) val={half:g} rise=1 targ v(n2) val={half:g} fall=1",
        f"meas tran fo4_rise trig v(n1) val={half:g} fall=1 targ v(n2) val={half:g} rise=1",
        'echo "fo4_result $&fo4_fall $&fo4_rise"',
    ]


def mismatch_deck(corner, samples, seed):
    vdd, _ = CORNERS[corner]
    lines = header(corner, mismatch=True, seed=seed) + ["vgn gn 0 0", "vsg vdd gp 0"]
    control = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    files = {"nfet": [], "pfet": []}
    for group, (kind, width, length) in enumerate(MISMATCH_SIZES):
        names = []
        for sample in range(samples):
            node = f"d{group}s{sample}"
            source = f"v{group}s{sample}"
            gate, rail = ("gn", "0") if kind == "nfet" else ("gp", "vdd")
            lines.append(f"{source} {node} 0 {vdd / 2:.6g}")
            lines.append(device(f"m{group}s{sample}", node, gate, rail, rail, kind, width, length))
            names.append(f"i({source})")
        files[kind].append((group, names))
    for kind, sweep in (("nfet", "vgn"), ("pfet", "vsg")):
        control.append(f"dc {sweep} 0 {vdd:g} {MISMATCH_STEP:g}")
        for group, names in files[kind]:
            control.append(f"wrdata mismatch{group}.txt {' '.join(names)}")
    lines += control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Parsing and extraction
# ----------------------------------------------------------------------------

def read_table(text, columns=None):
    """Columns of an ngspice wrdata file (single scale, names in the first line) as {name: array}."""
    lines = [line.split() for line in text.strip().split("\n") if line.strip()]
    if len(lines) < 3:
        raise TableError("table has no data rows")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise TableError(f"table holds a word that is no number: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise TableError(f"table rows do not match its {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise TableError("table holds a value that is not finite")
    table = {name.lower(): rows[:, index] for index, name in enumerate(names)}
    missing = [name for name in (columns or []) if name.lower() not in table]
    if missing:
        raise TableError(f"table lacks {', '.join(missing)}")
    return table


def drain_current(source_current, kind):
    """Positive drain current from the current into the drain source's + terminal."""
    current = -source_current if kind == "nfet" else source_current
    if current[-1] <= 0 or current[-1] <= current[0]:
        raise TableError(f"{kind} current does not rise with gate drive (sign or connection)")
    return current


def gm_over_id(vgs, current):
    """gm/ID (1/V) from a swept drain current."""
    if np.any(np.diff(vgs) <= 0):
        raise TableError("gate sweep is not increasing")
    gm = np.gradient(current, vgs)
    return gm, gm / current


def threshold(vgs, current, width, length):
    """Gate voltage at THRESHOLD_CURRENT per square, interpolated on log current."""
    target = np.log(THRESHOLD_CURRENT * width / length)
    logs = np.log(np.maximum(current, 1e-18))
    above = np.nonzero(logs >= target)[0]
    if len(above) == 0 or above[0] == 0:
        raise TableError("threshold current lies outside the sweep")
    upper = above[0]
    lower = upper - 1
    return vgs[lower] + (target - logs[lower]) * (vgs[upper] - vgs[lower]) / (logs[upper] - logs[lower])


def mismatch_sigma(vgs, currents, width, length, vgs_on):
    """Sigma of the threshold and of the on current at vgs_on referred to the gate, both in volts."""
    if currents.shape[0] < 3:
        raise TableError("too few mismatch samples")
    thresholds = np.array([threshold(vgs, current, width, length) for current in currents])
    index = int(np.argmin(np.abs(vgs - vgs_on)))
    gm = np.array([np.gradient(current, vgs)[index] for current in currents])
    on = currents[:, index]
    return {
        "vth_mean_v": float(np.mean(thresholds)),
        "vth_sigma_v": float(np.std(thresholds, ddof=1)),
        "ion_mean_a": float(np.mean(on)),
        "ion_sigma_rel": float(np.std(on, ddof=1) / np.mean(on)),
        "vgs_on_sigma_v": float(np.std(on, ddof=1) / np.mean(gm)),
    }


def read_delays(text):
    """(fall, rise) delays from the fo4_result line of the log."""
    for line in text.split("\n"):
        words = line.split()
        if words[:1] == ["fo4_result"]:
            try:
                fall, rise = float(words[1]), float(words[2])
            except (IndexError, ValueError):
                raise TableError(f"unreadable delay line: {line.strip()}") from None
            if not (0 < fall < 1e-9 and 0 < rise < 1e-9):
                raise TableError(f"delay out of range: {line.strip()}")
            return fall, rise
    raise TableError("no delay line in the log")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_ngspice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise TableError(f"ngspice did not run in {folder}: {error}") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.split("\n") if line.lstrip().lower().startswith(("error", "fatal"))
              or "simulation(s) aborted" in line]
    if done.returncode != 0 or errors:
        raise TableError(f"ngspice failed in {folder}: {(errors or ['exit code %d' % done.returncode])[0].strip()}")
    return log


def read_file(path, columns):
    if not path.exists():
        raise TableError(f"ngspice wrote no {path}")
    return read_table(path.read_text(), columns)


def corner_tables(work, corner):
    vdd, temp = CORNERS[corner]
    folder = work / f"gmid_{corner}"
    log = run_ngspice(folder, gmid_deck(corner))
    rows = []
    for kind in DEVICES:
        prefix = "vn" if kind == "nfet" else "vp"
        names = [f"i({prefix}{index}{label})" for index in range(len(LENGTHS)) for label in ("lo", "mid", "hi")]
        table = read_file(folder / f"{kind}.txt", names)
        vgs = table["v-sweep"]
        for index, length in enumerate(LENGTHS):
            low, middle, high = (drain_current(table[f"i({prefix}{index}{label})"], kind) for label in ("lo", "mid", "hi"))
            gm, ratio = gm_over_id(vgs, middle)
            gds = (high - low) / (2 * VDS_DELTA)
            for point in range(len(vgs)):
                rows.append((corner, vdd, temp, kind, length, vgs[point], middle[point] / TABLE_WIDTH,
                             ratio[point], gm[point] / TABLE_WIDTH, gds[point] / TABLE_WIDTH))
    fall, rise = read_delays(log)
    return rows, (corner, vdd, temp, fall, rise, (fall + rise) / 2)


def mismatch_table(work, corner, samples, seed):
    vdd, temp = CORNERS[corner]
    folder = work / f"mismatch_{corner}"
    run_ngspice(folder, mismatch_deck(corner, samples, seed))
    rows = []
    for group, (kind, width, length) in enumerate(MISMATCH_SIZES):
        names = [f"i(v{group}s{sample})" for sample in range(samples)]
        table = read_file(folder / f"mismatch{group}.txt", names)
        currents = np.array([drain_current(table[name], kind) for name in names])
        result = mismatch_sigma(table["v-sweep"], currents, width, length, vdd)
        rows.append((corner, vdd, temp, kind, width, length, samples, seed, result))
    return rows


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def write_csv(path, names, rows, formats):
    with open(path, "w") as handle:
        handle.write(",".join(names) + "\n")
        for row in rows:
            handle.write(",".join(format(value, spec) for value, spec in zip(row, formats)) + "\n")


def summary(gmid_rows, delay_rows, mismatch_rows):
    lines = ["corner  device  L_um  Vth_cc_V  ID/W@VDD_uA/um  gm/ID@1uA/um_1/V"]
    table = {}
    for row in gmid_rows:
        table.setdefault(row[:5], []).append(row)
    for key, rows in table.items():
        corner, vdd, _, kind, length = key
        vgs = np.array([row[5] for row in rows])
        current = np.array([row[6] for row in rows])
        ratio = np.array([row[7] for row in rows])
        vth = threshold(vgs, current, TABLE_WIDTH, length)
        at_one = np.interp(np.log(1e-6), np.log(np.maximum(current, 1e-18)), ratio)
        lines.append(f"{corner:6}  {kind:6}  {length:4.2f}  {vth:8.3f}  {current[-1] * 1e6:14.1f}  {at_one:16.1f}")
    lines.append("")
    lines.append("corner  FO4_fall_ps  FO4_rise_ps")
    lines += [f"{row[0]:6}  {row[3] * 1e12:11.1f}  {row[4] * 1e12:11.1f}" for row in delay_rows]
    lines.append("")
    lines.append("corner  device  W_um  L_um  sigma_Vth_mV  sigma_Vgs_on_mV  sigma_Ion_pct")
    for corner, _, _, kind, width, length, _, _, result in mismatch_rows:
        lines.append(f"{corner:6}  {kind:6}  {width:4.2f}  {length:4.2f}  {result['vth_sigma_v'] * 1e3:12.1f}  "
                     f"{result['vgs_on_sigma_v'] * 1e3:15.1f}  {result['ion_sigma_rel'] * 100:13.2f}")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="gm/ID, delay and mismatch tables of the kit's 1.8 V devices")
    parser.add_argument("output", nargs="?", default="build/tables", help="folder for the CSV files")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--samples", type=int, default=40, help="mismatch samples per size")
    parser.add_argument("--seed", type=int, default=1, help="mismatch seed")
    parser.add_argument("--mismatch-corners", default="tt", help="comma-separated corners of the mismatch table")
    options = parser.parse_args(arguments)

    output = Path(options.output)
    work = output / "spice"
    work.mkdir(parents=True, exist_ok=True)
    mismatch_corners = [name for name in options.mismatch_corners.split(",") if name]
    unknown = [name for name in mismatch_corners if name not in CORNERS]
    if unknown or options.samples < 3 or not 1 <= options.jobs <= 2:
        parser.error("corners are tt ss ff fs sf, samples at least 3, jobs 1 or 2")

    try:
        with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
            corner_runs = [pool.submit(corner_tables, work, corner) for corner in CORNERS]
            mismatch_runs = [pool.submit(mismatch_table, work, corner, options.samples, options.seed)
                             for corner in mismatch_corners]
            gmid_rows, delay_rows, mismatch_rows = [], [], []
            for job in corner_runs:
                rows, delay = job.result()
                gmid_rows += rows
                delay_rows.append(delay)
            for job in mismatch_runs:
                mismatch_rows += job.result()
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1

    write_csv(output / "gmid.csv",
              ["corner", "vdd_v", "temp_c", "device", "l_um", "vgs_v", "id_per_w_a_um", "gm_over_id_1_v",
               "gm_per_w_s_um", "gds_per_w_s_um"],
              gmid_rows, ["s", "g", "g", "s", "g", ".4f", ".6e", ".5g", ".6e", ".6e"])
    write_csv(output / "delay.csv", ["corner", "vdd_v", "temp_c", "fo4_fall_s", "fo4_rise_s", "fo4_mean_s"],
              delay_rows, ["s", "g", "g", ".5e", ".5e", ".5e"])
    write_csv(output / "mismatch.csv",
              ["corner", "vdd_v", "temp_c", "device", "w_um", "l_um", "samples", "seed", "vth_mean_v",
               "vth_sigma_v", "ion_mean_a", "ion_sigma_rel", "vgs_on_sigma_v"],
              [row[:8] + tuple(row[8].values()) for row in mismatch_rows],
              ["s", "g", "g", "s", "g", "g", "d", "d", ".5f", ".5f", ".5e", ".5f", ".5f"])
    print(summary(gmid_rows, delay_rows, mismatch_rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
