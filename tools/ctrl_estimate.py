# ----------------------------------------------------------------------------
# ctrl_estimate.py   Controller leakage and power from kit Liberty
# ----------------------------------------------------------------------------
"""Estimate of the level-search controller's supply current.

Under d_cosim the controller draws nothing from VDD, so the leakage and
power benches add this estimate: the synthesized cells' Liberty leakage, and
the switched input capacitance of every cell pin at a stated activity.
"""

import os
import re
import subprocess
import tempfile

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
LIBERTY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib")
CLOCK_ACTIVITY = 1.0   # clock pins switch every cycle
DATA_ACTIVITY = 0.1    # other pins, a search at most every few cycles


class EstimateError(Exception):
    pass


def synthesize(liberty):
    """Cell counts of level_ctrl mapped onto sky130_fd_sc_hd."""
    script = (f"read_slang {ROOT}/rtl/level_ctrl.sv; synth -top level_ctrl; "
              f"dfflibmap -liberty {liberty}; abc -liberty {liberty}; opt_clean; stat")
    with tempfile.TemporaryDirectory() as folder:
        result = subprocess.run(["yosys", "-q", "-p", script, "-l", f"{folder}/log"],
                                capture_output=True, text=True, env={**os.environ, "TMPDIR": "/tmp"})
        log = open(f"{folder}/log").read() if os.path.exists(f"{folder}/log") else ""
    if result.returncode != 0:
        raise EstimateError("yosys failed: " + (result.stderr or log)[-500:])
    return cell_counts(log)


def cell_counts(stat_text):
    counts = {}
    for match in re.finditer(r"^\s*(\d+)?\s*(sky130_fd_sc_hd__\w+)\s*(\d+)?\s*$", stat_text, re.M):
        before, name, after = match.groups()
        number = after or before
        if number is None:
            raise EstimateError(f"no count for {name}")
        counts[name] = counts.get(name, 0) + int(number)
    if not counts:
        raise EstimateError("no mapped cells in the synthesis report")
    return counts


def liberty_cells(text):
    """Leakage (nW) and input pin capacitances (pF) of each cell."""
    cells = {}
    for block in re.split(r"\n\s*cell\s*\(", text)[1:]:
        name = re.match(r'\s*"?([\w]+)"?\s*\)', block)
        leakage = re.search(r"cell_leakage_power\s*:\s*([-0-9.eE+]+)", block)
        if not name or not leakage:
            raise EstimateError("a Liberty cell without a name or leakage")
        pins = []
        for pin in re.finditer(r'pin\s*\(\s*"?(\w+)"?\s*\)\s*\{(.*?)\n\s{8}\}', block, re.S):
            body = pin.group(2)
            if re.search(r'direction\s*:\s*"?input', body):
                cap = re.search(r"\n\s*capacitance\s*:\s*([0-9.eE+-]+)", body)
                clock = re.search(r'clock\s*:\s*"?true', body)
                if cap:
                    pins.append((float(cap.group(1)), bool(clock)))
        cells[name.group(1)] = (float(leakage.group(1)), pins)
    if not cells:
        raise EstimateError("no cells in the Liberty text")
    return cells


def estimate(counts, cells, vdd, frequency_hz):
    """Leakage current (uA) and power (uW) of the mapped cells."""
    leakage_nw = 0.0
    switched_pf = 0.0
    for name, number in counts.items():
        if name not in cells:
            raise EstimateError(f"{name} is not in the Liberty file")
        leak, pins = cells[name]
        leakage_nw += number * leak
        for cap, clock in pins:
            switched_pf += number * cap * (CLOCK_ACTIVITY if clock else DATA_ACTIVITY)
    leakage_ua = leakage_nw / vdd / 1000
    dynamic_uw = switched_pf * 1e-12 * vdd ** 2 * frequency_hz * 1e6
    return leakage_ua, leakage_nw / 1000 + dynamic_uw


def controller(corner_lib, vdd, frequency_hz=0.0):
    path = LIBERTY.format(corner_lib)
    if not os.path.exists(path):
        raise EstimateError(f"{path} is missing")
    counts = synthesize(path)
    return estimate(counts, liberty_cells(open(path).read()), vdd, frequency_hz)
