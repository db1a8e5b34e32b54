# ----------------------------------------------------------------------------
# plots.py   Datasheet plots from a whole sign-off run
# ----------------------------------------------------------------------------
"""Draws the WWL level ladder per corner and one hs_snm butterfly from the
run folders that `signoff run signoff/sram.toml` leaves in build/."""

import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
import butterfly  # noqa: E402

CORNERS = ["tt", "ss", "ff", "fs", "sf"]


def ladder(run_log):
    text = open(run_log).read()
    found = dict(re.findall(r"^level_code(\d)_v\s*=\s*([-+0-9.eE]+)", text, re.M))
    levels = [float(found[str(code)]) for code in range(8) if str(code) in found]
    if len(levels) != 8:
        raise ValueError(f"{run_log}: {len(levels)} levels, 8 expected")
    return levels


def curve(path, forced_first):
    data = np.loadtxt(path)
    forced, response = data[:, 1], data[:, 3]
    return np.column_stack([forced, response] if forced_first else [response, forced])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default="build/signoff/sram/spec")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--sample", default="sf_dvt_age_0.05_sample_1")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)

    # level ladder
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        levels = ladder(os.path.join(args.run, "wwl_driver", corner, "run.log"))
        axis.plot(range(8), np.array(levels) / levels[-1], marker="o", label=corner)
    axis.set_xlabel("CODE")
    axis.set_ylabel("WWL / VDD")
    axis.set_title("WWL level against code (schematic)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(args.out, "wwl_levels.png"))

    # butterfly
    folder = os.path.join(args.run, "hs_snm", args.sample)
    forward = curve(os.path.join(folder, "forward.txt"), True)
    backward = curve(os.path.join(folder, "backward.txt"), False)
    snm = butterfly.snm(forward, backward)
    figure, axis = plt.subplots(figsize=(3.6, 3.6), dpi=100)
    axis.plot(forward[:, 0], forward[:, 1], label="Q forced")
    axis.plot(backward[:, 0], backward[:, 1], label="QB forced")
    axis.set_xlabel("Q (V)")
    axis.set_ylabel("QB (V)")
    axis.set_title(f"Half-select butterfly, {args.sample.split('_')[0]}, "
                   f"SNM {1000 * snm:.0f} mV", fontsize=9)
    axis.set_aspect("equal")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(args.out, "butterfly.png"))


if __name__ == "__main__":
    main()
