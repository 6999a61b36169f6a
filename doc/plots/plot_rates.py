#!/usr/bin/python3
# -----------------------------------------------------------------------------
# plot_rates.py : firing rate against photocurrent at every corner
# -----------------------------------------------------------------------------
import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNER_ORDER = ["typ", "slow", "fast", "sf", "fs"]
COLUMNS      = ["current_a", "rate_hz", "fit_hz"]


def read_rates(path):
    with open(path, newline="") as table:
        reader = csv.DictReader(table)
        if reader.fieldnames != COLUMNS:
            sys.exit(f"{path}: header is {reader.fieldnames}, not {COLUMNS}")
        rows = [{name: float(row[name]) for name in COLUMNS} for row in reader]
    if not rows:
        sys.exit(f"{path}: no rows")
    return rows


def corner_key(name):
    if name in CORNER_ORDER:
        return (0, CORNER_ORDER.index(name))
    return (1, name)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("model", type=Path, help="the model bench's spec/model folder")
    parser.add_argument("--out", type=Path, default=Path("doc/rate_vs_current.png"))
    arguments = parser.parse_args()

    tables = sorted(arguments.model.glob("*/rates.csv"), key=lambda path: corner_key(path.parent.name))
    if not tables:
        sys.exit(f"no <corner>/rates.csv under {arguments.model}")

    corners = [(table.parent.name, read_rates(table)) for table in tables]
    highest = max(row["rate_hz"] for _, rows in corners for row in rows)
    scale, unit = (1e-6, "MHz") if highest >= 1e6 else (1e-3, "kHz")

    # rate and its straight line, deviation below
    figure, (rate_axis, deviation_axis) = plt.subplots(
        2, 1, figsize=(8, 5), dpi=100, sharex=True, gridspec_kw={"height_ratios": [3, 1.4]})
    for corner, rows in corners:
        current_na = [row["current_a"] * 1e9 for row in rows]
        rate       = [row["rate_hz"] * scale for row in rows]
        fit        = [row["fit_hz"] * scale for row in rows]
        deviation  = [100.0 * (row["rate_hz"] - row["fit_hz"]) / row["fit_hz"] for row in rows]

        line, = rate_axis.plot(current_na, fit, linewidth=1.0, label=corner)
        rate_axis.plot(current_na, rate, "o", markersize=3.5, color=line.get_color())
        deviation_axis.plot(current_na, deviation, "o-", markersize=3, linewidth=0.8, color=line.get_color())

    rate_axis.set_title("Firing rate against photocurrent")
    rate_axis.set_ylabel(f"Rate ({unit})")
    rate_axis.grid(True, linewidth=0.4, alpha=0.6)
    rate_axis.legend(title="Corner", fontsize=8, title_fontsize=8, loc="upper left")

    deviation_axis.axhline(0.0, color="black", linewidth=0.6)
    deviation_axis.set_xlabel("Photocurrent (nA)")
    deviation_axis.set_ylabel("From fit (%)")
    deviation_axis.grid(True, linewidth=0.4, alpha=0.6)

    figure.text(0.99, 0.01, "points from the model, lines fitted by least squares",
                ha="right", va="bottom", fontsize=7)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out)


if __name__ == "__main__":
    main()
