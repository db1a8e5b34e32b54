# ----------------------------------------------------------------------------
# test_leakage_split.py   Standby current split by block and device
# ----------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import leakage_split as split  # noqa: E402
import netlist  # noqa: E402

MACRO = """\
.subckt sram16x16 A Y VDD VSS
XCTL A N VDD VSS control
XIO0 N Y VDD VSS column_io
CWIRE N VSS 10f
.ends sram16x16
"""

DECK = """\
.include /somewhere/cells/sram16x16.spice
XMACRO a y
+ vdd 0 sram16x16
.control
save i(vdd)
tran 0.1n 200n
meas tran i_vdd avg i(vdd) from=150.000n to=200.000n
.endc
"""


def fet(path, kind="pfet"):
    return netlist.Fet(path, f"sky130_fd_pr__{kind}_01v8", "d", "g", "s", "b")


# ============================================================================
# Netlist
# ============================================================================
def test_every_block_gets_its_own_supply():
    text, blocks = split.split_macro(MACRO)
    assert blocks == {"ctl": "control", "io0": "column_io"}
    assert "XCTL A N VDD_ctl VSS_ctl control" in text
    assert "XIO0 N Y VDD_io0 VSS_io0 column_io" in text
    assert text.startswith(".subckt sram16x16_split A Y VDD VSS VDD_ctl VSS_ctl VDD_io0 VSS_io0")
    assert "CWIRE N VSS 10f" in text


def test_block_without_supply_pins_fails():
    with pytest.raises(split.SplitError):
        split.split_macro(MACRO.replace("XIO0 N Y VDD VSS", "XIO0 N Y VSS VDD"))


def test_deck_gets_sources_measures_and_prints():
    blocks = {"ctl": "control", "io0": "column_io"}
    deck = split.split_deck(DECK, "/out/split.spice", blocks, [fet("xmacro.xio0.xop")])
    assert ".include /out/split.spice" in deck
    assert "+ vdd 0 vdd_ctl vss_ctl vdd_io0 vss_io0 sram16x16_split" in deck
    assert "Vvdd_io0 vdd_io0 0 {vdd}" in deck and "Vvss_io0 vss_io0 0 0" in deck
    assert "meas tran i_vdd_io0 avg i(vvdd_io0) from=150.000n to=200.000n" in deck
    assert "@m.xmacro.xio0.xop.msky130_fd_pr__pfet_01v8[id]" in deck


def test_deck_keeps_its_own_saves():
    deck = split.split_deck(DECK.replace("save i(vdd)", "save i(vdd) i(vctl) v(code0)"), "/out/split.spice",
                            {"ctl": "control"}, [])
    assert "save i(vdd) i(vctl) v(code0) i(vvdd_ctl) i(vvss_ctl)" in deck


def test_other_deck_fails():
    with pytest.raises(split.SplitError):
        split.split_deck(DECK.replace("meas tran i_vdd", "meas tran i_other"), "/out/split.spice",
                         {"ctl": "control"}, [])


# ============================================================================
# Results
# ============================================================================
def test_block_currents_are_positive_when_drawn():
    log = ("i_vdd_ctl = -2.000000e-06 from= 1.5e-07 to= 2e-07\n"
           "i_vss_ctl = 1.500000e-06 from= 1.5e-07 to= 2e-07\n")
    assert split.block_currents(log, {"ctl": "control"}) == {"ctl": (2e-06, 1.5e-06)}


def test_missing_block_current_fails():
    with pytest.raises(Exception):
        split.block_currents("i_vdd_ctl = -2e-06\n", {"ctl": "control"})


def device_log(entries):
    lines = []
    for path, values in entries.items():
        for name, value in zip(split.PARAMETERS, values):
            lines.append(f"@m.{path}.msky130_fd_pr__pfet_01v8[{name}] = {value}")
    return "\n".join(lines)


def test_groups_sum_off_devices_largest_first():
    fets = [fet("xmacro.xio0.xsp0a"), fet("xmacro.xio0.xsp0b"), fet("xmacro.xio0.xon"),
            fet("xmacro.xctl.xa")]
    log = device_log({"xmacro.xio0.xsp0a": (-7e-08, -1.9, 1.68e-06, 1.5e-07),
                      "xmacro.xio0.xsp0b": (-8e-08, -1.9, 1.68e-06, 1.5e-07),
                      "xmacro.xio0.xon": (5e-06, 0.01, 1.68e-06, 1.5e-07),
                      "xmacro.xctl.xa": (-1e-09, -1.9, 0.42e-06, 1.5e-07)})
    blocks = {"io0": "column_io", "ctl": "control"}
    rows = split.device_groups(fets, split.device_values(log, fets), blocks)
    assert rows[0][:5] == ("column_io", "pfet", 1.68, 0.15, 2)
    assert rows[0][5] == pytest.approx(1.5e-07)
    assert rows[1][0] == "control" and rows[1][5] == pytest.approx(1e-09)
    assert len(rows) == 2


def test_groups_order_follows_current_not_input():
    fets = [fet("xmacro.xctl.xa"), fet("xmacro.xio0.xb")]
    blocks = {"io0": "column_io", "ctl": "control"}
    for small, large in (("xmacro.xctl.xa", "xmacro.xio0.xb"), ("xmacro.xio0.xb", "xmacro.xctl.xa")):
        log = device_log({small: (1e-10, 1.9, 1e-06, 1.5e-07), large: (3e-08, 1.9, 1e-06, 1.5e-07)})
        rows = split.device_groups(fets, split.device_values(log, fets), blocks)
        assert rows[0][5] == pytest.approx(3e-08)
        assert rows[0][0] == blocks[large.split(".")[1][1:]]


def test_device_not_printed_fails():
    fets = [fet("xmacro.xio0.xsp0a"), fet("xmacro.xio0.xsp0b")]
    log = device_log({"xmacro.xio0.xsp0a": (-7e-08, -1.9, 1.68e-06, 1.5e-07)})
    with pytest.raises(split.SplitError):
        split.device_values(log, fets)


def test_garbled_value_fails():
    fets = [fet("xmacro.xio0.xsp0a")]
    log = device_log({"xmacro.xio0.xsp0a": (-7e-08, -1.9, 1.68e-06, 1.5e-07)}).replace("-1.9", "-1.9x")
    with pytest.raises(split.SplitError):
        split.device_values(log, fets)


def test_committed_macro_and_bench_deck_split():
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
    import macro
    path = os.path.join(os.path.dirname(__file__), "..", "cells", "sram16x16.spice")
    text, blocks = split.split_macro(open(path).read())
    assert blocks["tpw"] == "tpw_column" and blocks["ctl"] == "control"
    assert "TRIP VDD_tpw VSS_tpw tpw_column" in text
    instance = split.MACRO_INSTANCE.search(macro.top_text(1, "gates"))
    assert instance and instance.group(1).startswith("XMACRO clk we tm tpw a0")
