#!/usr/bin/python3
# -----------------------------------------------------------------------------
# plot_carry.py : pixel counting through the 0x7F carry
# -----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

SENSE = "v(sense)"
VREF  = "v(vref)"
VDD   = "v(vdd)"
SPIKE = "v(xdut.spike)"
BITS  = [f"v(xdut.xrcm.xslice{bit}_b)" for bit in range(8)]

HELD_US = 0.02


def read_wrdata(path):
    with open(path) as table:
        names = table.readline().split()
        rows = [[float(value) for value in line.split()] for line in table if line.strip()]
    if not rows:
        sys.exit(f"{path}: no samples")
    missing = [name for name in [SENSE, VREF, VDD, SPIKE] + BITS if name not in names]
    if missing:
        sys.exit(f"{path}: no column for {', '.join(missing)}")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def held_levels(time_us, count, shortest_us):
    levels = set()
    start = 0
    for index in range(1, len(count) + 1):
        if index == len(count) or count[index] != count[start]:
            if time_us[index - 1] - time_us[start] >= shortest_us:
                levels.add(count[start])
            start = index
    return levels


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("waves", type=Path, help="wrdata table of the carry_7f run")
    parser.add_argument("--out", type=Path, default=Path("doc/carry_7f_slow.png"))
    parser.add_argument("--caption", default="slow corner (ss, 1.08 V, -20 C), extracted RCM")
    arguments = parser.parse_args()

    waves = read_wrdata(arguments.waves)
    time_us = [value * 1e6 for value in waves["time"]]

    # count from B0 to B7 at half supply
    count = []
    for index in range(len(time_us)):
        half = 0.5 * waves[VDD][index]
        count.append(sum(1 << bit for bit, name in enumerate(BITS) if waves[name][index] > half))

    figure, (sense_axis, spike_axis, count_axis) = plt.subplots(
        3, 1, figsize=(8, 5), dpi=100, sharex=True, gridspec_kw={"height_ratios": [2, 1, 1.6]})

    sense_axis.plot(time_us, waves[SENSE], linewidth=1.0, label="sense")
    sense_axis.plot(time_us, waves[VREF], linewidth=0.8, linestyle="--", label="vref")
    sense_axis.set_ylabel("Node (V)")
    sense_axis.legend(fontsize=8, loc="lower left")
    sense_axis.set_title("Pixel counting through the 0x7F carry")

    spike_axis.plot(time_us, waves[SPIKE], linewidth=0.8, color="tab:red")
    spike_axis.set_ylabel("Spike (V)")

    count_axis.step(time_us, count, where="post", linewidth=1.0, color="black")
    count_axis.set_ylabel("Count")

    # The ripple through the carry passes other words for a few ns while the
    # spike writes B, so the axis holds the words that last, from the one
    # before the first spike upwards.
    first = next((index for index, value in enumerate(waves[SPIKE]) if value > 0.5 * waves[VDD][index]), None)
    if first is None:
        sys.exit(f"{arguments.waves}: no spike")
    levels = sorted(level for level in held_levels(time_us, count, HELD_US) if level >= count[first])
    ticks = levels[::max(1, len(levels) // 6)]
    count_axis.set_ylim(levels[0] - 1.5, levels[-1] + 1.5)
    count_axis.set_yticks(ticks)
    count_axis.set_yticklabels([f"0x{level:02X}" for level in ticks], fontsize=8)
    count_axis.set_xlabel("Time (\u00b5s)")

    for axis in (sense_axis, spike_axis, count_axis):
        axis.grid(True, linewidth=0.4, alpha=0.6)
    count_axis.set_xlim(time_us[0], time_us[-1])

    figure.text(0.99, 0.01, arguments.caption, ha="right", va="bottom", fontsize=7)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out)


if __name__ == "__main__":
    main()
