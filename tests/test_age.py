# ----------------------------------------------------------------------------
# test_age.py   Holding-device search and aging shift
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import tempfile

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import age  # noqa: E402
import kit  # noqa: E402
from netlist import NetlistError, flatten, read_subckts  # noqa: E402

CELL = os.path.join(ROOT, "cells", "bitcell8t.spice")
TOP = """\
XA wbl wblb rbl wwl rwl qa qba vdd 0 bitcell8t
XB wbl wblb rbl wwl rwl qb qbb vdd 0 bitcell8t
"""


def fets():
    return age.load([CELL], TOP)


# ============================================================================
# Device search
# ============================================================================
def test_holding_zero_and_one():
    found = fets()
    down, up = age.holding_devices(found, "qa", 0)
    assert (down.path, up.path) == ("xa.xpd0", "xa.xpu1")
    down, up = age.holding_devices(found, "qb", 1)
    assert (down.path, up.path) == ("xb.xpd1", "xb.xpu0")


def test_either_storage_node_names_the_same_cell():
    found = fets()
    assert [f.path for f in age.holding_devices(found, "qa", 1)] == \
           [f.path for f in age.holding_devices(found, "qba", 0)]


def test_alter_signs_and_order():
    reads, alters = age.alter_lines(fets(), [("qa", 0), ("qb", 1)])
    assert len(reads) == len(alters) == 4
    assert alters[0] == "alter @m.xa.xpd0.msky130_fd_pr__nfet_01v8[delvto] = agebase0 + dvt_age"
    assert alters[1] == "alter @m.xa.xpu1.msky130_fd_pr__pfet_01v8[delvto] = agebase1 - dvt_age"
    assert alters[2].startswith("alter @m.xb.xpd1.") and alters[2].endswith("+ dvt_age")
    assert alters[3].startswith("alter @m.xb.xpu0.") and alters[3].endswith("- dvt_age")


def test_node_without_latch_fails():
    with pytest.raises(NetlistError):
        age.holding_devices(fets(), "wbl", 0)


def test_threshold_variants_and_passives():
    text = """\
.subckt bias OUT VDD VSS
XP1 OUT OUT VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8
XN1 OUT VDD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20
XR1 VDD OUT VSS sky130_fd_pr__res_high_po W=0.35 L=19.4
XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
.ends bias
"""
    found = flatten(read_subckts(text), [["XB", "out", "vdd", "0", "bias"]])
    assert [(f.path, f.kind, f.drain) for f in found] == [("xb.xp1", "pfet", "out"), ("xb.xn1", "nfet", "out")]
    assert found[0].device == "m.xb.xp1.msky130_fd_pr__pfet_01v8_lvt"
    with pytest.raises(NetlistError):
        flatten(read_subckts(text.replace("res_high_po", "nokit_resistor")), [["XB", "out", "vdd", "0", "bias"]])


def test_garbled_netlist_fails():
    with pytest.raises(NetlistError):
        read_subckts(".subckt half A B\nXM1 A B 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15\n")
    with pytest.raises(NetlistError):
        flatten(read_subckts(open(CELL).read()), [["XA", "only", "bitcell8t"]])
    with pytest.raises(FileNotFoundError):
        age.load([CELL + ".missing"], TOP)


# ============================================================================
# Shift in ngspice at ss, two seeds
# ============================================================================
DVT = 0.05


def delvto_run(seed, folder):
    found = fets()
    reads, alters = age.alter_lines(found, [("qa", 0), ("qb", 1)])
    prints = []
    for index, fet in enumerate(found):
        prints.append(f"let before{index} = @{fet.device}[delvto]")
    after = [f"print @{fet.device}[delvto] - before{index}" for index, fet in enumerate(found)]
    base = [f"print before{index}" for index in range(len(found))]
    deck = "\n".join([
        "* aging shift test", kit.header("ss", mismatch=True, seed=seed),
        f".include {CELL}", "VDD vdd 0 1.4", TOP,
        ".control", *prints, *reads, f"let dvt_age = {DVT}", *alters,
        *base, *after, "quit", ".endc", ".end"])
    path = os.path.join(folder, f"age{seed}.sp")
    with open(path, "w") as f:
        f.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(kit.SPICEINIT)
    log = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True).stdout
    values = [float(v) for v in re.findall(r"=\s*([-+0-9.eE]+)\s*$", log, re.M)]
    assert len(values) == 2 * len(found), log[-2000:]
    return found, values[:len(found)], values[len(found):]


def test_shift_is_exact_and_draws_differ():
    with tempfile.TemporaryDirectory() as folder:
        found, base1, shift1 = delvto_run(1, folder)
        _, base2, shift2 = delvto_run(2, folder)
    holding = {"xa.xpd0": DVT, "xa.xpu1": -DVT, "xb.xpd1": DVT, "xb.xpu0": -DVT}
    for fet, moved in zip(found, shift1):
        assert moved == pytest.approx(holding.get(fet.path, 0.0), abs=1e-9), fet.path
    assert shift1 == pytest.approx(shift2, abs=1e-9)
    assert max(abs(a - b) for a, b in zip(base1, base2)) > 1e-3


def test_prefixes_keep_two_calls_apart():
    first, _ = age.alter_lines(fets(), [("qa", 0)])
    second, alters = age.alter_lines(fets(), [("qa", 1)], prefix="heldbase")
    assert first[0].startswith("let agebase0 =") and second[0].startswith("let heldbase0 =")
    assert alters[0].endswith("= heldbase0 + dvt_age")
