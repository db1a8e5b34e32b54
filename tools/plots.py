# ----------------------------------------------------------------------------
# plots.py   Datasheet plots from a whole sign-off run
# ----------------------------------------------------------------------------
"""Draws the WWL level ladder per corner, one hs_snm butterfly, and the
failure model's half-select, write-margin and shmoo plots from the run
folders that `signoff run signoff/sram.toml` leaves in build/."""

import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import butterfly  # noqa: E402
import failure_model as fm  # noqa: E402
import macro  # noqa: E402
import model as bench  # noqa: E402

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


# ============================================================================
# Failure model
# ============================================================================
def model_run(folder):
    """Pick, cell and write results of one supply of a model bench run."""
    def log(name):
        return open(os.path.join(folder, f"{name}.log")).read()
    values = macro.measured(log("pick"), ["picked"])
    return (int(values["picked"]), bench.read_cell(folder, log("cell")),
            bench.read_write(folder, log("write")))


def model_sigmas(corner_folder):
    return bench.threshold_sigmas({"SIGNOFF_NETLIST": os.path.join(corner_folder, "cells.spice")})


def transistor_pick(corner_folder):
    return macro.measured(open(os.path.join(corner_folder, "command.log")).read(),
                          ["code", "snm_transistor_mv"])


def plot_half_select(run, out, corners=("tt", "sf")):
    figure, axes = plt.subplots(1, len(corners), figsize=(7.5, 3.2), dpi=100, sharey=True)
    for axis, corner in zip(axes, corners):
        folder = os.path.join(run, "model", corner)
        _, cell, _ = model_run(os.path.join(folder, "corner"))
        sigmas = model_sigmas(folder)
        fit = cell["fit"]
        for shift, colour in zip((0.0, bench.COMPARE_SHIFT, 0.1), ("C0", "C2", "C1")):
            model = [bench.half_select(cell, code, shift, sigmas)["mean"] for code in bench.CODES]
            axis.plot(bench.CODES, model, color=colour, label=f"model, {1000 * shift:.0f} mV")
            points = fit[np.isclose(fit[:, 1], shift)]
            if len(points):
                axis.plot(bench.CODES, 1000 * np.minimum(points[:, 2], points[:, 3]), "o",
                          color=colour, markersize=4)
        pick = transistor_pick(folder)
        axis.plot([pick["code"]], [pick["snm_transistor_mv"]], "kx", markersize=9,
                  label="transistor, 50 mV, not fitted")
        axis.axhline(fm.HS_LIMIT_MV, color="grey", linestyle="--", linewidth=1)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("CODE")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("HS-SNM (mV)")
    axes[0].legend(fontsize=7)
    figure.suptitle("Half-select SNM, model (lines) and transistors (dots: fit points)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def plot_write_margin(run, out):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for index, corner in enumerate(CORNERS):
        folder = os.path.join(run, "model", corner)
        _, cell, write = model_run(os.path.join(folder, "corner"))
        sigmas = model_sigmas(folder)
        margins = [bench.write_margin(cell, write, code, bench.COMPARE_SHIFT, sigmas) for code in bench.CODES]
        mean = np.array([m["mean"] for m in margins])
        sigma = np.array([m["sigma"] for m in margins])
        colour = f"C{index}"
        axis.plot(bench.CODES, mean, color=colour, label=corner)
        axis.plot(bench.CODES, mean - 4 * sigma, color=colour, linestyle=":")
    axis.axhline(fm.WM_LIMIT_MV, color="grey", linestyle="--", linewidth=1)
    axis.set_xlabel("CODE")
    axis.set_ylabel("write margin (mV)")
    axis.set_title("Write margin at 50 mV, model: mean and mean - 4 sigma (dotted)", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def shmoo(run, corner="tt"):
    """Supplies, and for each the codes that hold both margins and the pick."""
    folder = os.path.join(run, "model", corner)
    sigmas = model_sigmas(folder)
    supplies, passes, picks = [], [], []
    for supply in bench.VMIN_SUPPLIES:
        tag = os.path.join(folder, f"vdd_{supply:.2f}")
        if not os.path.isdir(tag):
            tag = os.path.join(folder, "corner")
        code, cell, write = model_run(tag)
        row = []
        for level in bench.CODES:
            hs = bench.half_select(cell, level, bench.COMPARE_SHIFT, sigmas)
            wr = bench.write_margin(cell, write, level, bench.COMPARE_SHIFT, sigmas)
            row.append(hs["mean"] - 4 * hs["sigma"] >= fm.HS_LIMIT_MV
                       and wr["mean"] - 4 * wr["sigma"] >= fm.WM_LIMIT_MV)
        supplies.append(supply)
        passes.append(row)
        picks.append(code)
    return supplies, np.array(passes), picks


def plot_shmoo(run, out, corner="tt"):
    supplies, passes, picks = shmoo(run, corner)
    figure, axis = plt.subplots(figsize=(4.6, 3.4), dpi=100)
    axis.imshow(passes, origin="lower", cmap="RdYlGn", vmin=0, vmax=1, aspect="auto",
                extent=(-0.5, 7.5, -0.5, len(supplies) - 0.5))
    axis.plot(picks, range(len(supplies)), "kx", markersize=8, label="replica pick")
    axis.set_xticks(bench.CODES)
    axis.set_yticks(range(len(supplies)))
    axis.set_yticklabels([f"{s:.1f}" for s in supplies])
    axis.set_xlabel("CODE")
    axis.set_ylabel("VDD (V)")
    axis.set_title(f"Shmoo, {corner}, 50 mV, model: green holds both margins", fontsize=9)
    axis.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(out)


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

    plot_half_select(args.run, os.path.join(args.out, "model_hs_code.png"))
    plot_write_margin(args.run, os.path.join(args.out, "model_write_margin.png"))
    plot_shmoo(args.run, os.path.join(args.out, "model_shmoo.png"))


if __name__ == "__main__":
    main()
