# ----------------------------------------------------------------------------
# hs_snm.py   Replica code pick and core half-select SNM
# ----------------------------------------------------------------------------
"""One mismatch sample: the code that the replica row picks, and the core
cell's half-select noise margin at the level of its own driver at that code."""

import os
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import age  # noqa: E402
import butterfly  # noqa: E402
import macro  # noqa: E402

DISTURB_NS = 50.0
# The butterfly's curves come from slow ramps on a forced node, which
# converge in far fewer iterations than a DC sweep of the same points.
RAMP_NS = 200.0
RAMP_STEP_NS = 2.0

TOP = """\
* supply and held bitlines
VDD vdd 0 {vdd}
VBL wbl 0 {vdd}

* replica row on held bitlines, with the detector
VEN en_src 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)
XEN en_src 0 0 vdd vdd en sky130_fd_sc_hd__inv_2
VCLR clr_src 0 PWL(0 0 0.5n 0 0.6n {vdd})
XCLR clr_src 0 0 vdd vdd clr sky130_fd_sc_hd__inv_2
%(replica_legs)s
XRWD en rleg0 rleg1 rleg2 rleg3 rleg4 rleg5 rleg6 rwwl vdd 0 wwl_driver
CRWW rwwl 0 14f
%(replicas)s
XDET %(replica_q)s clr flip vdd 0 flip_detector

* core cell at its own driver's level
VCEN cen 0 {vdd}
%(core_legs)s
XCWD cen cleg0 cleg1 cleg2 cleg3 cleg4 cleg5 cleg6 cwwl vdd 0 wwl_driver
CCWW cwwl 0 14f
XCORE wbl wbl rbl cwwl 0 q qb vdd 0 bitcell8t
VRBL rbl 0 {vdd}

* forcing ramps for the butterfly
VFQ fq 0 PWL(0 0 %(ramp)s {vdd})
VFQB fqb 0 PWL(0 0 %(ramp)s {vdd})
RFQ fq q 1e12
RFQB fqb qb 1e12
"""


def legs(prefix, code, vdd):
    """Leg i is on where CODE[i] is 0, i.e. for i >= code."""
    return [f"V{prefix}{i} {prefix}{i} 0 {vdd if i >= code else 0}" for i in range(7)]


def top_text(vdd):
    replicas = [f"XR{c} wbl wbl rwwl rq{c} rqb{c} vdd 0 replica_cell" for c in range(16)]
    return TOP % {
        "replica_legs": "\n".join(legs("rleg", 7, vdd)),
        "replicas": "\n".join(replicas),
        "replica_q": " ".join(f"rq{c}" for c in range(16)),
        "core_legs": "\n".join(legs("cleg", 7, vdd)),
        "ramp": f"{RAMP_NS}n",
    }


def control(vdd, reads, alters, dvt_age, forced=None):
    """Disturb at codes 7, 6, ... until the detector stays clear, then the
    butterfly at that code, or at `forced` where it is given. The search
    runs inside the session."""
    lines = ["set num_threads=1", *reads, f"let dvt_age = {dvt_age}", *alters,
             "let picked = -1", f"let half = {vdd / 2}"]
    for code in range(7, -1, -1):
        lines += ["if picked < 0"]
        lines += [f"  alter vrleg{i} dc = {vdd if i >= code else 0}" for i in range(7)]
        lines += [f"  tran 0.5n {DISTURB_NS + 1:.1f}n",
                  f"  meas tran flip{code} find v(flip) at={DISTURB_NS + 1:.1f}n",
                  f"  meas tran wwl{code} find v(rwwl) at={DISTURB_NS:.1f}n",
                  f"  if flip{code} < half",
                  f"    let picked = {code}",
                  "  end",
                  "end"]
    lines += ["if picked < 0", "  let picked = 0", "end", "print picked",
              f"let core = {forced}" if forced is not None else "let core = picked"]
    for code in range(8):
        lines += [f"if core = {code}"]
        lines += [f"  alter vcleg{i} dc = {vdd if i >= code else 0}" for i in range(7)]
        lines += ["end"]
    lines += ["op", "print v(cwwl)",
              "alter rfq = 1", "alter rfqb = 1e12",
              f"tran {RAMP_STEP_NS}n {RAMP_NS}n",
              "wrdata forward.txt v(fq) v(qb)",
              "alter rfq = 1e12", "alter rfqb = 1",
              f"tran {RAMP_STEP_NS}n {RAMP_NS}n",
              "wrdata backward.txt v(fqb) v(q)",
              "quit"]
    return lines


def read_curve(path, forced_first):
    """wrdata columns: time, forced node, time, response."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 4:
        raise macro.BenchError(f"{path}: no sweep data")
    forced, response = data[:, 1], data[:, 3]
    return np.column_stack([forced, response] if forced_first else [response, forced])


def pick_code(flips, vdd):
    """Highest code whose disturb leaves the detector clear; 0 if none."""
    for code in sorted(flips, reverse=True):
        if flips[code] < vdd / 2:
            return code
    return 0


def forced_code():
    """The core's code where a run forces it (SIGNOFF_FORCE_CODE), else None."""
    value = os.environ.get("SIGNOFF_FORCE_CODE")
    if value is None or value == "":
        return None
    try:
        code = float(value)
    except ValueError:
        code = -1.0
    if code not in range(8):
        raise macro.BenchError(f"SIGNOFF_FORCE_CODE is not a code 0 to 7: {value!r}")
    return int(code)


def deck_text(env, top, supply, dvt_age, title, forced=None):
    """Deck of one session at `supply`, with `top` as its circuit."""
    fets = age.load([env["SIGNOFF_NETLIST"]], top)
    # Replicas are rewritten to 0 before a disturb. The core cell holds 1,
    # the value its aging weakened.
    holds = [(f"rq{c}", 0) for c in range(16)] + [("q", 1)]
    reads, alters = age.alter_lines(fets, holds)
    ic = [f".ic v(rq{c})=0 v(rqb{c})={supply:g}" for c in range(16)]
    return "\n".join([
        f"* {title}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {macro.STDCELLS}",
        f".include {env['SIGNOFF_NETLIST']}",
        top, *ic, ".control", *control(supply, reads, alters, dvt_age, forced), ".endc", ".end"]) + "\n"


def session(env, vdd, dvt_age, name, forced=None):
    """One ngspice session: the replica pick and the core butterfly."""
    folder = env["SIGNOFF_DIR"]
    text = deck_text(env, top_text(vdd), vdd, dvt_age, "hs_snm bench, replica pick and core butterfly", forced)
    macro.spiceinit(folder)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as f:
        f.write(text)
    log = macro.run_deck(folder, path)

    code = int(macro.measured(log, ["picked"])["picked"])
    names = [f"flip{c}" for c in range(code, 8)] + [f"wwl{code}"]
    values = macro.measured(log, names)
    if code != pick_code({c: values[f"flip{c}"] for c in range(code, 8)}, vdd):
        raise macro.BenchError(f"session picked code {code}, the flips say otherwise")
    return log, code, values


def main():
    env = macro.environment()
    vdd = float(env["SIGNOFF_VDD"])
    dvt_age = macro.aging_shift()
    folder = env["SIGNOFF_DIR"]
    forced = forced_code()
    log, code, values = session(env, vdd, dvt_age, "hs_snm", forced)
    forward = read_curve(os.path.join(folder, "forward.txt"), True)
    backward = read_curve(os.path.join(folder, "backward.txt"), False)
    core_level = macro.measured(log, ["v(cwwl)"])["v(cwwl)"]

    print(f"cpu_s = {macro.cpu_seconds(log):.2f}")
    print(f"code = {code}")
    if forced is not None:
        print(f"core_code = {forced}")
    print(f"replica_level_v = {values[f'wwl{code}']:.4f}")
    print(f"core_level_v = {core_level:.4f}")
    print(f"snm_mv = {1000 * butterfly.snm(forward, backward):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (macro.BenchError, butterfly.ButterflyError, age.NetlistError, OSError) as error:
        sys.exit(f"hs_snm: {error}")
