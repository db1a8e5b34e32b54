# ----------------------------------------------------------------------------
# kit.py   Model header for the project's own ngspice runs
# ----------------------------------------------------------------------------
"""The kit's continuous models at one corner, with or without mismatch."""

import os

COMBINED = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


def header(process, mismatch=False, seed=1):
    if process not in PROCESSES:
        raise ValueError(f"unknown process corner {process!r}")
    if not os.path.isdir(COMBINED):
        raise FileNotFoundError(f"kit models not found in {COMBINED}")
    lines = [f".param MC_MM_SWITCH={int(mismatch)}",
             ".param MC_PR_SWITCH=0",
             ".param corner_factor=1",
             ".param process_mc_factor=1",
             ".param mismatch_factor=1",
             f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
             f".include {COMBINED}/continuous/parameters_res_nom.spice",
             f".include {COMBINED}/continuous/parameters_cap_nom.spice"]
    lines += [f".include {COMBINED}/continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\n"
