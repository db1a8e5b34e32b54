# ----------------------------------------------------------------------------
# replica_powerup.py   Replica row state after a supply ramp, one sample
# ----------------------------------------------------------------------------
"""One mismatch sample: the replica row of the hs_snm bench, with its driver,
detector and the core cell, powered up from 0 V over a 1 us ramp with the
replica wordline low and RR_RESET following the supply, as the controller
holds it in reset. Prints how many of the 16 replica cells hold 1 once the
ramp has settled, and the highest replica Q.

A cell that powers up holding 0 is aged for 0, the value that every search
disturbs, so with no cell at 1 the sample ages as the hs_snm bench ages it
and that bench's margin holds for it."""

import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.dirname(__file__))
import hs_snm  # noqa: E402
import macro  # noqa: E402
import monitor  # noqa: E402

CELLS = range(16)


def control(vdd):
    """The power-up transient alone, from 0 V everywhere (uic), with each
    replica Q read once the ramp has settled."""
    stop = hs_snm.POWERUP_NS + hs_snm.POWERUP_SETTLE_NS
    step = hs_snm.POWERUP_STEP_NS
    return ["set num_threads=1",
            f"tran {step:g}n {stop:g}n 0 {step:g}n uic",
            *[f"meas tran up{c} find v(rq{c}) at={stop:g}n" for c in CELLS],
            "quit"]


def deck_text(env, vdd):
    return "\n".join([
        "* replica_powerup bench, the hs_snm bench's replica row from 0 V",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {macro.STDCELLS}",
        f".include {env['SIGNOFF_NETLIST']}",
        hs_snm.top_text(vdd, powerup=True),
        ".control", *control(vdd), ".endc", ".end"]) + "\n"


def levels(log):
    """Each replica cell's Q after the power-up, in cell order."""
    names = [f"up{c}" for c in CELLS]
    values = macro.measured(log, names)
    return [values[name] for name in names]


def summary(q, vdd):
    """(cells holding 1, highest Q) of the replica's levels `q`. A cell that
    has not settled to either value fails."""
    names = [f"rq{c}" for c in range(len(q))]
    states = monitor.powerup_states(dict(zip(names, q)), names, vdd)
    return sum(states), max(q)


def main():
    env = macro.environment()
    vdd = float(env["SIGNOFF_VDD"])
    log = macro.run(env, deck_text(env, vdd), "replica_powerup")
    ones, q_max = summary(levels(log), vdd)
    print(f"cpu_s = {macro.cpu_seconds(log):.2f}")
    print(f"replica_ones = {ones}")
    print(f"replica_q_max_v = {q_max:.4f}")
    print(f"replica_q_max_frac = {q_max / vdd:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (macro.BenchError, OSError) as error:
        sys.exit(f"replica_powerup: {error}")
