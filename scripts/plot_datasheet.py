#!/usr/bin/env python3
"""Draw the datasheet's curves from the typical-corner runs of one signoff run (generator of
doc/pulse.png, doc/dnl_inl.png, doc/compliance.png, doc/settling_edge.png and
doc/pulse_modes.png)."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from maastim import benches, measure, read_table
from maastim.data import MeasurementError

UA = 1e6
US = 1e6
SIZE = (6, 2.8)


def folder_params(folder):
    """The `at` points in a run folder's name, such as tt_code_255_polarity_1 (corner first)."""
    words = folder.name.split("_")[1:]
    params = {}
    for name, value in zip(words[::2], words[1::2]):
        try:
            params[name] = float(value)
        except ValueError:
            break
    return params


def run_folder(spec, bench):
    """The bench's typical-corner folder of the default pulse; with a vcc point, at 4.5 V."""
    folders = sorted((spec / bench).glob("tt*"))
    if not folders:
        raise MeasurementError(f"{spec / bench}: no typical-corner run")
    for folder in folders:
        if folder.name == "tt" or folder_params(folder) == {"vcc": 4.5}:
            return folder
    return folders[0]


def finish(figure, axis, title, path):
    axis.set_title(title, fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def extracted_blocks(folder):
    """Blocks that a run simulated from their layout, as its cells.spice names them."""
    cells = folder / "cells.spice"
    if not cells.exists():
        raise MeasurementError(f"{cells}: missing")
    names = [line.split()[1].rstrip(",") for line in cells.read_text().splitlines()
             if line.startswith("* ") and line.endswith("extracted by Magic")]
    if not names:
        return "schematic"
    if len(names) == 1:
        return f"{names[0]} extracted"
    return f"{', '.join(names[:-1])} and {names[-1]} extracted"


def number(value):
    return f"{value:g}"


def pulse(spec, label, path):
    folder = run_folder(spec, "channel")
    shape = benches.read_pulse(folder)
    table = read_table(folder / "channel.dat", ["time", "isense"])
    figure, axis = plt.subplots(figsize=SIZE, dpi=100)
    axis.plot(table["time"] * US, table["isense"] * UA, color="tab:blue", linewidth=1.2)
    axis.axhline(0, color="0.6", linewidth=0.6)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("electrode current (uA)")
    title = (f"One pulse, code {int(shape['code'])}, {number(shape['width_us'])} us phases, "
             f"{number(shape['gap_us'])} us gap\n(tt, {extracted_blocks(folder)},\n{label})")
    finish(figure, axis, title, path)


def mode_folder(spec, polarity, ratio):
    """The charge_left run at tt and code 255 of one pulse shape."""
    wanted = {"code": 255.0, "polarity": float(polarity), "ratio": float(ratio)}
    for folder in sorted((spec / "charge_left").glob("tt*")):
        found = {"polarity": 0.0, "ratio": 0.0} | folder_params(folder)
        if found == wanted:
            return folder
    raise MeasurementError(f"{spec / 'charge_left'}: no typical-corner run at {wanted}")


def pulse_modes(spec, label, path):
    shapes = [(0, 0, "cathodic first, equal phases"), (1, 0, "anodic first, equal phases"),
              (0, 1, "cathodic first, quarter anodic phase"), (1, 1, "anodic first, quarter anodic phase")]
    figure, axes = plt.subplots(2, 2, figsize=(7, 4.4), dpi=100, sharey=True)
    for axis, (polarity, ratio, title) in zip(axes.flat, shapes):
        table = read_table(mode_folder(spec, polarity, ratio) / "charge_left.dat", ["time", "isense"])
        axis.plot(table["time"] * US, table["isense"] * UA, color="tab:blue", linewidth=1.0)
        axis.axhline(0, color="0.6", linewidth=0.6)
        axis.set_title(title, fontsize=8)
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    for axis in axes[1]:
        axis.set_xlabel("time (us)", fontsize=8)
    for axis in axes[:, 0]:
        axis.set_ylabel("electrode current (uA)", fontsize=8)
    figure.suptitle(f"Pulse shapes, code 255, 10 us full phase, 2 us gap (tt, {label})", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def dnl_inl(spec, label, path):
    folder = run_folder(spec, "dnl_full")
    table = read_table(folder / "dnl.dat", ["code", "i_cat", "i_ano"])
    cat, ano = measure.order_by_code(table["code"], table["i_cat"], table["i_ano"])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    codes = np.arange(measure.CODES)
    for current, phase, colour in ((cat, "cathodic", "tab:blue"), (ano, "anodic", "tab:red")):
        result = measure.linearity(current, phase)
        upper.plot(codes[1:], result.dnl, color=colour, linewidth=0.8, label=phase)
        lower.plot(codes, result.inl, color=colour, linewidth=0.8, label=phase)
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.legend(fontsize=8)
    lower.grid(True, linewidth=0.3)
    finish(figure, upper, f"Full code sweep, nominal devices\n(tt, {extracted_blocks(folder)},\n{label})", path)


def compliance(spec, label, path):
    folder = run_folder(spec, "compliance")
    table = read_table(folder / "compliance.dat", ["velec", "i_cat", "i_ano"])
    figure, axis = plt.subplots(figsize=SIZE, dpi=100)
    for current, phase, colour in ((table["i_cat"], "cathodic", "tab:blue"),
                                   (table["i_ano"], "anodic", "tab:red")):
        middle = np.interp(np.median(table["velec"]), table["velec"], current)
        axis.plot(table["velec"], 100 * (current / middle - 1), color=colour, label=phase)
    axis.set_xlabel("electrode voltage (V)")
    axis.set_ylabel("current from mid-rail (%)")
    axis.legend(fontsize=8)
    finish(figure, axis, f"Output current against electrode voltage, code 255, vcc 4.5 V\n"
           f"(tt, {extracted_blocks(folder)},\n{label})", path)


def settling_edge(spec, label, path):
    folder = run_folder(spec, "settling")
    table = read_table(folder / "settling.dat", ["time", "isense", "cat", "ano"])
    time = table["time"]
    edges = measure.phase_edges(time, table["cat"], table["ano"])
    window = (time > edges.cat_rise - 0.05e-6) & (time < edges.cat_rise + 0.5e-6)
    sink = -table["isense"] * UA
    final = measure.mean_over(time, sink, edges.cat_rise + 0.5e-6, edges.cat_fall)
    figure, axis = plt.subplots(figsize=SIZE, dpi=100)
    axis.plot((time[window] - edges.cat_rise) * US, sink[window], color="tab:blue")
    for level in (0.99 * final, 1.01 * final):
        axis.axhline(level, color="0.5", linewidth=0.6, linestyle="--")
    axis.set_xlabel("time after the cathodic enable (us)")
    axis.set_ylabel("sink current (uA)")
    finish(figure, axis, f"Cathodic rising edge, code 255\n(tt, {extracted_blocks(folder)},\n{label})", path)


CURVES = {"pulse": pulse, "dnl_inl": dnl_inl, "compliance": compliance,
          "settling_edge": settling_edge, "pulse_modes": pulse_modes}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="signoff run folder, e.g. build/signoff/maastim")
    parser.add_argument("out", help="folder for the PNGs, e.g. doc")
    parser.add_argument("--label", required=True, help="netlist and run, as printed in each title")
    parser.add_argument("--only", choices=sorted(CURVES), help="draw this curve alone")
    args = parser.parse_args()

    spec = Path(args.run) / "spec"
    out = Path(args.out)
    try:
        for name, draw in CURVES.items():
            if args.only in (None, name):
                draw(spec, args.label, out / f"{name}.png")
    except MeasurementError as error:
        sys.exit(f"plot_datasheet: {error}")


if __name__ == "__main__":
    main()
