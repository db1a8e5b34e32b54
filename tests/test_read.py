# ----------------------------------------------------------------------------
# test_read.py   Read schedule and worst access of the read bench
# ----------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import macro  # noqa: E402
import read  # noqa: E402
from macro import BenchError  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


def delays(rise, fall):
    values = {f"t_rise{b}": r for b, r in enumerate(rise)}
    values.update({f"t_fall{b}": f for b, f in enumerate(fall)})
    return values


def test_schedule_moves_every_bit():
    cycles = read.schedule()
    assert [c.check for c in cycles[1:]] == [0x0, 0xF, 0x0]
    assert all(c.we == 0 and c.tm == 0 for c in cycles)


def test_worst_known_answer():
    rise, fall = read.worst(delays([1.2e-9, 1.3e-9, 1.1e-9, 1.0e-9], [2.4e-9, 2.2e-9, 2.3e-9, 2.1e-9]))
    assert rise == pytest.approx(1.3)
    assert fall == pytest.approx(2.4)


def test_worst_keeps_edges_apart_in_both_orders():
    rise, fall = read.worst(delays([3.0e-9] * 4, [1.0e-9] * 4))
    assert (rise, fall) == (pytest.approx(3.0), pytest.approx(1.0))
    rise, fall = read.worst(delays([1.0e-9] * 4, [3.0e-9] * 4))
    assert (rise, fall) == (pytest.approx(1.0), pytest.approx(3.0))


def test_delay_outside_the_cycle_fails():
    with pytest.raises(BenchError):
        read.worst(delays([-1e-10] + [1e-9] * 3, [1e-9] * 4))
    with pytest.raises(BenchError):
        read.worst(delays([1e-9] * 4, [60e-9] + [1e-9] * 3))


def test_no_delays_fails():
    with pytest.raises(BenchError):
        read.worst({})


def test_measures_name_both_edges():
    lines, names = read.measures(1.4)
    assert len(names) == 8
    assert any("rise=1" in line and "v(q0)" in line and "td=149.000n" in line for line in lines)
    assert any("fall=1" in line and "v(q3)" in line and "td=199.000n" in line for line in lines)


def test_missing_edge_fails():
    values = delays([1e-9] * 4, [1e-9] * 4)
    del values["t_fall2"]
    with pytest.raises(BenchError):
        read.worst(values)


# ============================================================================
# View of the drawn row
# ============================================================================
EXTRACTED = """\
* row16, extracted by Magic
.subckt row16 WBL0 Q0 QB0 VDD VSS
X0 QB0 Q0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1344 pd=1.16 as=0.2898 ps=2.37 w=0.84 l=0.8
X1 Q0 QB0 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1302 pd=1.46 as=0.084 ps=0.82 w=0.42 l=0.15
C0 WBL0 VSS 1.2f
.ends
"""

SCHEMATIC = """\
.subckt bitcell8t WBL WBLB RBL WWL RWL Q QB VDD VSS
XPD0 Q QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.80
.ends bitcell8t
.subckt row16 WBL0 Q0 QB0 VDD VSS
XC0 WBL0 WBL0 RBL0 WWL RWL Q0 QB0 VDD VSS bitcell8t
.ends row16
"""


def test_drawn_row_view_either_way(tmp_path):
    extracted = tmp_path / "extracted.spice"
    schematic = tmp_path / "schematic.spice"
    extracted.write_text(EXTRACTED)
    schematic.write_text(SCHEMATIC)
    assert macro.drawn_row_view(str(extracted)) == "extracted"
    assert macro.drawn_row_view(str(schematic)) == "schematic"
    assert macro.drawn_row_view(os.path.join(ROOT, "cells", "row16.spice")) == "schematic"


def test_drawn_row_view_that_fails(tmp_path):
    missing = tmp_path / "none.spice"
    with pytest.raises(OSError):
        macro.drawn_row_view(str(missing))
    missing.write_text(SCHEMATIC.replace("row16", "row8"))
    with pytest.raises(macro.BenchError, match="no row16"):
        macro.drawn_row_view(str(missing))
    # wire capacitance and core cells together are neither view
    mixed = tmp_path / "mixed.spice"
    mixed.write_text(SCHEMATIC.replace("bitcell8t\n.ends row16", "bitcell8t\nC0 WBL0 VSS 1f\n.ends row16"))
    with pytest.raises(macro.BenchError, match="neither"):
        macro.drawn_row_view(str(mixed))
