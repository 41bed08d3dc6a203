#!/usr/bin/env python3
"""Plot the electrode current of one channel-bench pulse: plot_pulse.py CHANNEL_DAT OUT_PNG."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from maastim import read_table


def main(data_path, image_path):
    table = read_table(data_path, ["time", "isense", "cat", "ano"])
    time_us = table["time"] * 1e6
    figure, axis = plt.subplots(figsize=(6, 2.8), dpi=100)
    axis.plot(time_us, table["isense"] * 1e6, color="tab:blue", linewidth=1.2)
    axis.axhline(0, color="0.6", linewidth=0.6)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("electrode current (uA)")
    axis.set_title("maastim channel, code 255, 100 us phases, 10 us gap (tt, schematic)", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(image_path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip())
    main(sys.argv[1], sys.argv[2])
