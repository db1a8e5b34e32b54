#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_plot.py   Half-select model against its fit points
# ----------------------------------------------------------------------------

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import failure_model as fm  # noqa: E402
import macro  # noqa: E402
import model as bench  # noqa: E402


def figures(log_path):
    text = open(log_path).read()
    return macro.measured(text, ["code", "level_v", "snm_transistor_mv", "snm_model_mv"])


def main():
    parser = argparse.ArgumentParser(description="Half-select model against its fit points")
    parser.add_argument("--run", default="build/model_sf/spec/model/sf", help="model bench run folder")
    parser.add_argument("--out", default="doc/plots/model_hs_snm.png")
    parser.add_argument("--title", default="sf, 1.4 V, 85 C")
    args = parser.parse_args()

    folder = os.path.join(args.run, "corner")
    cell = bench.read_cell(folder, open(os.path.join(folder, "cell.log")).read())
    compared = figures(os.path.join(args.run, "command.log"))
    fit = cell["fit"]
    held = fm.fit_surface(fit[:, 0], fit[:, 1], fit[:, 3], bench.LEVEL_ORDER, bench.SHIFT_ORDER)

    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    levels = np.linspace(fit[:, 0].min(), fit[:, 0].max(), 100)
    for shift, colour in zip((0.0, bench.COMPARE_SHIFT, 0.1), ("C0", "C2", "C1")):
        axis.plot(levels, 1000 * held(levels, shift), color=colour, label=f"model, {1000 * shift:.0f} mV")
        points = fit[np.isclose(fit[:, 1], shift)]
        if len(points):
            axis.plot(points[:, 0], 1000 * points[:, 3], "o", color=colour, markersize=4)
    axis.plot([compared["level_v"]], [compared["snm_transistor_mv"]], "kx", markersize=9,
              label=f"transistor, 50 mV, code {int(compared['code'])}")
    axis.set_xlabel("WWL level (V)")
    axis.set_ylabel("HS-SNM, held lobe (mV)")
    axis.set_title(f"Model and fit points (dots), {args.title}")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
