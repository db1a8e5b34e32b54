# ----------------------------------------------------------------------------
# trim_benefit.py   Half-select margin at code 7 and at the picked code
# ----------------------------------------------------------------------------
"""Reads the values.csv of two hs_snm runs at one corner, one with the core's
code forced to 7 and one at the replica's pick, and prints their mean, sigma
and mean - 4 sigma."""

import argparse
import csv
import math
import sys

LIMIT_MV = 40.0


class TrimError(ValueError):
    pass


def statistics(path, corner):
    """Mean and sigma in mV of the hs_snm rows of `corner` in a values.csv."""
    try:
        rows = {row["row"]: row for row in csv.DictReader(open(path))}
    except (OSError, KeyError, csv.Error) as error:
        raise TrimError(f"{path}: {error}") from None
    figures = []
    for name in (f"hs_snm_mean_{corner}", f"hs_snm_sigma_{corner}"):
        if name not in rows:
            raise TrimError(f"{path}: no row {name}")
        row = rows[name]
        if row.get("unit") != "mV" or "200 samples" not in row.get("where", ""):
            raise TrimError(f"{path}: {name} is not a 200-sample figure in mV")
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise TrimError(f"{path}: {name} has no number") from None
        if not math.isfinite(value):
            raise TrimError(f"{path}: {name} is not finite")
        figures.append(value)
    mean, sigma = figures
    if sigma < 0:
        raise TrimError(f"{path}: negative sigma")
    return mean, sigma


def margin(mean, sigma):
    return mean - 4 * sigma


def table(forced, picked):
    lines = ["| Core code | Mean (mV) | Sigma (mV) | Mean - 4 sigma (mV) | Limit 40 mV |",
             "|-----------|-----------|------------|---------------------|-------------|"]
    for label, (mean, sigma) in (("7 (forced)", forced), ("picked", picked)):
        low = margin(mean, sigma)
        lines.append(f"| {label:9s} | {mean:9.1f} | {sigma:10.1f} | {low:19.1f} | "
                     f"{'met' if low >= LIMIT_MV else 'missed':11s} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("forced", help="values.csv of the run with the code forced to 7")
    parser.add_argument("picked", help="values.csv of the run at the picked code")
    parser.add_argument("--corner", default="sf")
    args = parser.parse_args(argv)
    print(table(statistics(args.forced, args.corner), statistics(args.picked, args.corner)))


if __name__ == "__main__":
    try:
        main()
    except TrimError as error:
        sys.exit(f"trim_benefit: {error}")
