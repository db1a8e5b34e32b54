# ----------------------------------------------------------------------------
# test_ctrl_estimate.py   Liberty leakage and power estimate
# ----------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import ctrl_estimate as estimate  # noqa: E402

LIBERTY = """
library (test) {
    cell ("inv_test") {
        cell_leakage_power : 2.0;
        pin ("A") {
            capacitance : 0.002;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
        }
    }
    cell ("flop_test") {
        cell_leakage_power : 10.0;
        pin ("CLK") {
            capacitance : 0.004;
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            capacitance : 0.001;
            direction : "input";
        }
    }
}
"""


def test_known_leakage_and_power():
    cells = estimate.liberty_cells(LIBERTY)
    counts = {"inv_test": 3, "flop_test": 2}
    leakage_ua, power_uw = estimate.estimate(counts, cells, 2.0, 1e7)
    # 3 * 2 nW + 2 * 10 nW = 26 nW at 2 V
    assert leakage_ua == pytest.approx(0.013)
    # switched: 2 * 4 fF at 1, (3 * 2 + 2 * 1) fF at 0.1 -> 8.8 fF
    assert power_uw == pytest.approx(0.026 + 8.8e-15 * 4 * 1e7 * 1e6)


def test_counts_from_report_in_either_layout():
    new = "     4   sky130_fd_sc_hd__dfxtp_1\n     1   sky130_fd_sc_hd__nand2_1\n"
    old = "     sky130_fd_sc_hd__dfxtp_1        4\n     sky130_fd_sc_hd__nand2_1        1\n"
    expected = {"sky130_fd_sc_hd__dfxtp_1": 4, "sky130_fd_sc_hd__nand2_1": 1}
    assert estimate.cell_counts(new) == expected
    assert estimate.cell_counts(old) == expected


def test_missing_or_garbled_input_fails():
    cells = estimate.liberty_cells(LIBERTY)
    with pytest.raises(estimate.EstimateError):
        estimate.estimate({"nokit_cell": 1}, cells, 1.8, 0)
    with pytest.raises(estimate.EstimateError):
        estimate.cell_counts("no cells here")
    with pytest.raises(estimate.EstimateError):
        estimate.liberty_cells('library (x) { cell ("broken") { area : 1; } }')
