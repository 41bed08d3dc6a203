#!/usr/bin/env python3
"""Fill the generated tables of doc/datasheet.md, and the results table of the README, from one
signoff run (generator of those tables)."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

from crossings_table import margin

from maastim.data import MeasurementError
from maastim.spice import printed

BEGIN = "<!-- begin generated tables -->"
END = "<!-- end generated tables -->"

# Where each bench's figures come from: benches without cells, then each run's cells.spice,
# which names the blocks that signoff took from their layout.
NETLIST = {
    "sequencer": "RTL in Icarus",
    "flow": "routed sequencer",
}
WITH_SEQUENCER = ("channel", "code_step", "clock_stop", "clock_pause", "clip", "clock_glitch",
                  "pulse_train")
MODEL_ROWS = ("model_agreement", "model_quarter_error", "model_compliance_error", "model_droop_cat",
              "model_droop_ano")
ROW_NETLIST = {
    "model_full_scale_cat": "model",
    "model_full_scale_ano": "model",
    "routed_sequencer_bench": "routed netlist in Icarus",
    "routed_sequencer_reset": "routed netlist in Icarus",
}
PHASES = [("standby", "standby"), ("cat", "cathodic"), ("gap", "gap"), ("ano", "anodic")]


def load_config(path, rows=None, corners=None):
    """Rows and corners of a configuration and of every file it includes, paths from the project root."""
    rows = {} if rows is None else rows
    corners = [] if corners is None else corners
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]
    for name in included:
        load_config(name, rows, corners)
    for row in data.get("spec", []):
        rows[row["name"]] = row
    corners += [corner["name"] for corner in data.get("corner", [])]
    return rows, corners


def load_values(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                sys.exit(f"{path}: unreadable value {record.get('value')!r} for {record.get('row')}")
            values.setdefault(record["row"], []).append((value, record["where"]))
    if not values:
        sys.exit(f"{path}: no values")
    return values


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"at least {number(low)}"
    return f"at most {number(high)}"


def typical_text(entries):
    """The figures at the typical corner, as one number or a range."""
    typical = [(value, where) for value, where in entries if where.split()[0] == "tt"]
    if not typical:
        return "not run at tt"
    nominal = [value for value, where in typical if "sample" not in where]
    values = nominal or [value for value, _ in typical]
    low, high = min(values), max(values)
    text = number(low) if low == high else f"{number(low)} to {number(high)}"
    return text if nominal else f"{text} (samples)"


def joined(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def cells_text(run, bench):
    """The blocks of one of the bench's runs, extracted and schematic, from its cells.spice."""
    found = sorted((Path(run) / "spec" / bench).glob("*/cells.spice"))
    if not found:
        sys.exit(f"{Path(run) / 'spec' / bench}: no run with a cells.spice")
    extracted, schematic = [], []
    for line in found[0].read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "*" and not line.startswith("* The cells"):
            (extracted if line.endswith("extracted by Magic") else schematic).append(words[1].rstrip(","))
    if not extracted and not schematic:
        sys.exit(f"{found[0]}: no cells named")
    if not extracted:
        return f"{joined(schematic)} alone, schematic" if len(schematic) <= 3 else "schematic"
    if not schematic:
        return f"extracted {joined(extracted)}"
    if len(schematic) <= 3:
        return f"extracted {joined(extracted)}, {joined(schematic)} schematic"
    return f"extracted {joined(extracted)}, other blocks schematic"


def netlist_of(name, row, run):
    if name in ROW_NETLIST:
        return ROW_NETLIST[name]
    bench = row["figure"].split(".")[0]
    if bench in NETLIST:
        return NETLIST[bench]
    text = cells_text(run, bench)
    if name in MODEL_ROWS:
        return f"model against the transistors ({text})"
    if bench in WITH_SEQUENCER:
        return f"{text}, sequencer RTL"
    return text


def electrical_table(rows, values, run):
    lines = [
        "| Characteristic | Limit | Typical | Worst | Where | Unit | Netlist | Status |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name, row in rows.items():
        about = row.get("about", name).replace("|", "\\|")
        unit = row.get("unit", "")
        entries = values.get(name)
        if not entries:
            lines.append(f"| {about} | {limit_text(row)} | | | | {unit} | | no figure in this run |")
            continue
        low, high = row.get("min"), row.get("max")
        worst_value, worst_where = min(entries, key=lambda entry: margin(entry[0], low, high))
        status = "met" if margin(worst_value, low, high) >= 0 else "unmet"
        if row.get("stretch"):
            status = f"stretch, {status}"
        lines.append(
            f"| {about} | {limit_text(row)} | {typical_text(entries)} | {number(worst_value)} "
            f"| {worst_where} | {unit} | {netlist_of(name, row, run)} | {status} |"
        )
    return lines


def supply_table(run, corners):
    lines = [
        "| Corner | Phase | From vdd (uA) | From vcc (uA) |",
        "|---|---|---|---|",
    ]
    for corner in corners:
        try:
            figures = printed(Path(run) / "spec" / "channel" / corner / "post.log")
        except MeasurementError as error:
            sys.exit(f"channel bench at {corner}: {error}")
        for key, phase in PHASES:
            try:
                idd = figures[f"idd_{key}_ua"][0]
                icc = figures[f"icc_{key}_ua"][0]
            except KeyError as error:
                sys.exit(f"channel bench at {corner}: no figure {error}")
            lines.append(f"| {corner} | {phase} | {number(idd)} | {number(icc)} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="the configuration that was run, e.g. signoff/maastim.toml")
    parser.add_argument("run", help="its run folder, e.g. build/signoff/maastim")
    parser.add_argument("datasheet", help="the datasheet whose generated block is replaced")
    parser.add_argument("--label", required=True, help="the run, e.g. 'the CI run of commit abc1234'")
    parser.add_argument("--readme", help="a README whose generated results table is replaced too")
    args = parser.parse_args()

    rows, corners = load_config(args.config)
    values = load_values(Path(args.run) / "spec" / "values.csv")
    unknown = sorted(set(values) - set(rows))
    if unknown:
        sys.exit(f"values.csv holds rows that {args.config} does not: {', '.join(unknown)}")

    block = [
        BEGIN,
        f"<!-- generated by scripts/datasheet_tables.py from {args.label}; do not edit -->",
        "",
        f"Figures from {args.label} (values.csv of `signoff run {args.config}`). Worst is the figure "
        "nearest its limit over the corners, `at` points and mismatch samples that the row runs. "
        "Typical is the range at tt over both phases and `at` points, on nominal devices where the row "
        "has them. Rows of a command that simulates no corner (sequencer, flow) show tt.",
        "",
        *electrical_table(rows, values, args.run),
        "",
        "### Supply currents",
        "",
        f"Mean supply currents of the channel bench (code 255, 100 us phases, 10 us gap) in {args.label}, "
        "read from its figures at each corner.",
        "",
        *supply_table(args.run, corners),
        END,
    ]

    replace_block(Path(args.datasheet), block)
    if args.readme:
        replace_block(Path(args.readme), [
            BEGIN,
            f"<!-- generated by scripts/datasheet_tables.py from {args.label}; do not edit -->",
            "",
            f"Figures from {args.label}, the same table as the datasheet's electrical "
            "characteristics.",
            "",
            *electrical_table(rows, values, args.run),
            END,
        ])


def replace_block(path, block):
    text = path.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        sys.exit(f"{path}: needs exactly one '{BEGIN}' and one '{END}'")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    path.write_text(head + "\n".join(block) + tail)


if __name__ == "__main__":
    main()
