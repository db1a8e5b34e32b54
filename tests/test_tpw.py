# ----------------------------------------------------------------------------
# test_tpw.py   Two-phase write bench: settings, decks and figures
# ----------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import macro  # noqa: E402
import tpw  # noqa: E402

VDD = 1.95


def log_text(tripped=1, t_clk=1.05e-9, t_trip=2.44e-9, line=0.3105, t_wwl=1.49e-9):
    lines = [f"tripped = {tripped}", f"t_clk = {t_clk}", f"t_wwl = {t_wwl}",
             "line_end = 1.0e-05", "v(wwl) = 1.95"]
    if tripped:
        lines += [f"t_trip = {t_trip}", f"line_trip = {line}"]
    return "\n".join(lines) + "\n"


def test_line_level_unset_is_trip_mode(monkeypatch):
    monkeypatch.delenv("SIGNOFF_BL_V", raising=False)
    assert tpw.line_level() is None
    monkeypatch.setenv("SIGNOFF_BL_V", "")
    assert tpw.line_level() is None


def test_line_level_read_and_checked(monkeypatch):
    monkeypatch.setenv("SIGNOFF_BL_V", "0.4")
    assert tpw.line_level() == 0.4
    for bad in ("-0.1", "low", "nan"):
        monkeypatch.setenv("SIGNOFF_BL_V", bad)
        with pytest.raises(macro.BenchError):
            tpw.line_level()


def test_phase_code(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CODE", "6")
    assert tpw.phase_code() == 6
    monkeypatch.setenv("SIGNOFF_CODE", "6.0")
    assert tpw.phase_code() == 6
    for bad in ("8", "-1", "2.5", "six"):
        monkeypatch.setenv("SIGNOFF_CODE", bad)
        with pytest.raises(macro.BenchError):
            tpw.phase_code()
    monkeypatch.delenv("SIGNOFF_CODE")
    with pytest.raises(macro.BenchError):
        tpw.phase_code()


def test_legs_follow_the_code():
    # Leg i is on where CODE[i] is 0, i.e. for i >= code.
    top = tpw.trip_top(VDD, 6)
    assert "VLEG5 leg5 0 0\n" in top
    assert "VLEG6 leg6 0 1.95\n" in top
    top = tpw.trip_top(VDD, 0)
    assert all(f"VLEG{i} leg{i} 0 1.95\n" in top for i in range(7))


def test_line_wire_estimates():
    top = tpw.trip_top(VDD, 3)
    assert "CCOL wbl0 0 2.82e-14" in top
    assert "CLA linea 0 3.008e-14" in top
    assert "CWA wwla 0 2.13e-14" in top


def test_full_level_only_after_a_trip():
    lines = tpw.trip_control(VDD, [], [], 0.05)
    start = lines.index("if tripped > 0")
    other = lines.index("else", start)
    end = lines.index("end", other)
    assert lines[start + 1] == "  alter vhold dc = line_trip"
    assert [f"  alter vleg{i} dc = 0" for i in range(7)] == lines[start + 2:other]
    assert lines[other + 1:end] == ["  alter vhold dc = 1.95"]


def test_trip_figures_known_answer():
    figures = tpw.trip_figures(log_text(), 1.0279)
    assert figures["tripped"] == 1
    assert figures["trip_ns"] == pytest.approx(1.39)
    assert figures["line_v"] == pytest.approx(0.3105)
    assert figures["wwl_start_ns"] == pytest.approx(0.44)
    assert figures["snm_mv"] == pytest.approx(1027.9)


def test_trip_figures_without_a_trip():
    figures = tpw.trip_figures(log_text(tripped=0), 0.0512)
    assert figures["tripped"] == 0
    assert "trip_ns" not in figures and "line_v" not in figures
    assert figures["snm_mv"] == pytest.approx(51.2)


def test_trip_figures_bad_logs_fail():
    with pytest.raises(macro.BenchError):
        tpw.trip_figures(log_text().replace("line_trip", "line_tr"), 1.0)
    with pytest.raises(macro.BenchError):
        tpw.trip_figures(log_text(tripped=2), 1.0)
    with pytest.raises(macro.BenchError):
        tpw.trip_figures(log_text(t_trip=1.0e-9), 1.0)
    with pytest.raises(macro.BenchError):
        tpw.trip_figures("", 1.0)


LIBRARY = """\
* cells
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__inv_20 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=6500000u l=150000u
.ends
"""


def test_kit_cells_takes_the_named_cell_only():
    text = tpw.kit_cells(LIBRARY, ["sky130_fd_sc_hd__inv_2"])
    assert text.startswith(".subckt sky130_fd_sc_hd__inv_2 A")
    assert "inv_20" not in text and text.rstrip().endswith(".ends")


def test_kit_cells_missing_cell_fails():
    with pytest.raises(macro.BenchError):
        tpw.kit_cells(LIBRARY, ["sky130_fd_sc_hd__and2_4"])
    with pytest.raises(macro.BenchError):
        tpw.kit_cells("", ["sky130_fd_sc_hd__inv_2"])


def test_start_state_guesses_only_the_cells_that_matter():
    state = tpw.trip_states(VDD)
    assert state == {"q0": 0.0, "qb0": VDD, "xtpw.xta.hold": 0.0, "xtpw.xtb.hold": 0.0}
