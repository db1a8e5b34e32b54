# ----------------------------------------------------------------------------
# test_replica_powerup.py   Power-up transient and the replica's state read
# ----------------------------------------------------------------------------

import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import replica_powerup  # noqa: E402
from macro import BenchError  # noqa: E402

VDD = 1.4


def log_of(levels):
    return "\n".join(f"up{c}                =  {v:.6e}" for c, v in enumerate(levels)) + "\n"


def test_control_is_the_power_up_alone():
    lines = replica_powerup.control(VDD)
    assert lines[1] == "tran 5n 1200n 0 5n uic"
    assert lines.count("quit") == 1
    assert [line for line in lines if line.startswith("meas")][15] == \
        "meas tran up15 find v(rq15) at=1200n"
    assert not any(line.startswith(("alter", "dc ")) for line in lines)


def test_deck_ramps_the_reset_with_the_supply():
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"}
    text = replica_powerup.deck_text(env, VDD)
    assert "VRST rrst 0 PWL(0 0 1000n {vdd})" in text
    assert "VDD vdd 0 PWL(0 0 1000n {vdd})" in text
    assert "VRST rrst 0 0\n" not in text


def test_levels_in_cell_order():
    levels = [0.001 * c for c in range(16)]
    assert replica_powerup.levels(log_of(levels)) == pytest.approx(levels)


def test_levels_missing_cell_fails():
    text = log_of([0.0] * 16).replace("up7 ", "upx ")
    with pytest.raises(BenchError):
        replica_powerup.levels(text)


def test_summary_known_answer():
    q = [0.0] * 16
    q[3] = 1.39
    assert replica_powerup.summary(q, VDD) == (1, 1.39)
    assert replica_powerup.summary([0.0] * 16, VDD) == (0, 0.0)


def test_summary_highest_in_either_order():
    q = [0.0] * 14 + [0.05, 0.02]
    assert replica_powerup.summary(q, VDD)[1] == 0.05
    assert replica_powerup.summary(q[::-1], VDD)[1] == 0.05


def test_summary_unsettled_cell_fails():
    q = [0.0] * 16
    q[9] = 0.7
    with pytest.raises(BenchError):
        replica_powerup.summary(q, VDD)
