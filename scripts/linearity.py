#!/usr/bin/env python3
"""Write doc/linearity.md and its plot from the dnl bench's mismatch samples (generator of both)."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from maastim import linearity, model, spice
from maastim.data import MeasurementError, read_table
from maastim.measure import CODES

ROOT = Path(__file__).resolve().parents[1]
PHASE_NAMES = {"cat": "cathodic", "ano": "anodic"}
# the model's currents here do not depend on the supplies, which only set its logic threshold
SUPPLIES = {"vdd": 1.8, "vcc": 4.5}
DNL_LIMIT = 0.8
INL_LIMIT = 1.0


def run_commit(runs: Path) -> str:
    """The commit that the dnl runs simulated, as make linearity wrote it before them."""
    try:
        text = (runs / "commit").read_text().strip()
    except FileNotFoundError:
        raise MeasurementError(f"{runs / 'commit'}: file not found") from None
    if not text:
        raise MeasurementError(f"{runs / 'commit'}: empty")
    return text


def run_sample(carries_path: Path, folder: Path) -> linearity.Result:
    carries = linearity.read_carries(carries_path)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_parameters.spice").write_text(
        model.model_card(linearity.fit(carries), partial=True)
    )
    deck = (ROOT / "benches" / "model_linearity.sp").read_text()
    spice.run(spice.compose(deck, ROOT, params=SUPPLIES), folder, "model_linearity")
    sweep = read_table(folder / "sweep.dat", ["code", "i_cat", "i_ano"])
    return linearity.evaluate(sweep, carries)


def row_lines(log: Path) -> list[str]:
    """The dnl row's verdict lines that signoff sim printed for this corner."""
    try:
        text = log.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{log}: file not found") from None
    lines = [line.strip() for line in text.splitlines() if line.startswith("row dnl,")]
    if not lines:
        raise MeasurementError(f"{log}: no line for the dnl row")
    return lines


def table(header: list[str], rows: list[list[str]]) -> list[str]:
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def worst_sample(results, corners, phase):
    """Corner and sample with the largest |DNL| in this phase, over every corner."""
    candidates = [(float(np.max(np.abs(result.dnl[phase]))), corner, number)
                  for corner in corners for number, result in results[corner].items()]
    if not candidates:
        return None
    _, corner, number = max(candidates)
    return corner, number


def plot(results, corners, path: Path) -> None:
    figure, axes = plt.subplots(2, 2, figsize=(9, 5.5), dpi=100, sharex=True)
    colours = ["tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple"]
    for column, phase in enumerate(linearity.PHASES):
        worst = worst_sample(results, corners, phase)
        for row, kind in enumerate(("dnl", "inl")):
            axis = axes[row][column]
            codes = np.arange(1, CODES) if kind == "dnl" else np.arange(CODES)
            for colour, corner in zip(colours, corners):
                rows = [getattr(result, kind)[phase] for result in results[corner].values()]
                if not rows:
                    continue
                band = linearity.spread(rows)
                axis.fill_between(codes, band.low, band.high, color=colour, alpha=0.25, linewidth=0)
                axis.plot(codes, band.mean, color=colour, linewidth=0.8, label=corner)
            if worst is not None:
                corner, number = worst
                axis.plot(codes, getattr(results[corner][number], kind)[phase], color="black",
                          linewidth=0.5, label=f"worst sample ({corner}, {number})")
            axis.axhline(0, color="0.6", linewidth=0.6)
            axis.set_title(f"{kind.upper()}, {PHASE_NAMES[phase]}", fontsize=10)
            axis.set_ylabel("LSB")
            if row == 1:
                axis.set_xlabel("code")
            if row == 0:
                axis.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, required=True,
                        help="folder with one signoff sim --out folder and log per corner")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--doc", type=Path, required=True)
    parser.add_argument("--plot", type=Path, required=True)
    args = parser.parse_args()
    if args.samples < 1:
        parser.error("--samples must be at least 1")

    try:
        simulated = run_commit(args.runs)
    except MeasurementError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    # fit and sweep the model for every sample
    results = {corner: {} for corner in args.corners}
    failures = []
    verdicts = {}
    for corner in args.corners:
        try:
            verdicts[corner] = row_lines(args.runs / f"{corner}.log")
            folders = linearity.sample_folders(args.runs / corner)
        except MeasurementError as error:
            failures.append(f"{corner}: {error}")
            continue
        for number in range(1, args.samples + 1):
            if number not in folders:
                failures.append(f"{corner} sample {number}: no run folder of the dnl bench")
                continue
            try:
                results[corner][number] = run_sample(
                    folders[number] / "carries.dat", args.runs / "model" / corner / f"sample_{number}"
                )
            except MeasurementError as error:
                failures.append(f"{corner} sample {number}: {error}")
        extra = sorted(set(folders) - set(range(1, args.samples + 1)))
        if extra:
            failures.append(f"{corner}: run folders for samples {extra} beyond --samples")

    # summary over samples
    summary, misses, per_code = [], [], []
    for corner in args.corners:
        numbers = list(results[corner])
        for phase in linearity.PHASES:
            if not numbers:
                summary.append([corner, PHASE_NAMES[phase], "0"] + ["none"] * 6)
                continue
            dnl_rows = [results[corner][n].dnl[phase] for n in numbers]
            inl_rows = [results[corner][n].inl[phase] for n in numbers]
            dnl_index, dnl_worst = linearity.worst(dnl_rows)
            inl_index, inl_worst = linearity.worst(inl_rows)
            peaks = [float(np.max(np.abs(row))) for row in dnl_rows]
            carry = max(results[corner][n].carry_error[phase] for n in numbers)
            summary.append([
                corner, PHASE_NAMES[phase], str(len(numbers)),
                f"{dnl_worst:.4f}", str(numbers[dnl_index]), f"{np.mean(peaks):.4f}",
                f"{inl_worst:.4f}", str(numbers[inl_index]), f"{carry:.4f}",
            ])
            for n, row in zip(numbers, dnl_rows):
                if np.max(np.abs(row)) > DNL_LIMIT:
                    misses.append(f"{corner} sample {n}, {PHASE_NAMES[phase]}: |DNL| "
                                  f"{np.max(np.abs(row)):.4f} LSB, over the specification's {DNL_LIMIT}")
            for n, row in zip(numbers, inl_rows):
                if np.max(np.abs(row)) > INL_LIMIT:
                    misses.append(f"{corner} sample {n}, {PHASE_NAMES[phase]}: |INL| "
                                  f"{np.max(np.abs(row)):.4f} LSB, over the stretch limit of {INL_LIMIT}")
            per_code.append((corner, phase, numbers[dnl_index], linearity.spread(dnl_rows),
                             linearity.spread(inl_rows), dnl_rows[dnl_index], inl_rows[dnl_index]))

    # document
    samples = args.samples
    lines = [
        "# DAC linearity from the model",
        "",
        "<!-- generated by scripts/linearity.py; do not edit -->",
        "",
        f"Generated by scripts/linearity.py from the runs of `make linearity SAMPLES={samples}`, "
        f"whose dnl simulations ran at commit {simulated}.",
        "",
        f"The dnl bench was run for {samples} mismatch samples at each corner "
        f"({', '.join(args.corners)}) with `signoff sim signoff/maastim.toml dnl --samples {samples} "
        "--corner CORNER`, at 4.5 V compliance, with dac_array extracted from its layout and every "
        "other block from its schematic. Each sample gives the channel's current at the 16 carry "
        "codes in both phases. We fit the Verilog-A model to each sample: its group currents give "
        "exactly the cathodic step across every carry, and its mirror gain is tabled at codes 1, 2, "
        "4 ... 128 and 255 as the ratio of the anodic to the cathodic current. The model then runs "
        "all 256 codes in both phases, and DNL and INL are taken against the end-point line. Every "
        "DNL and INL figure below is the model's. The last column of the summary is the largest "
        "distance between the model and the bench at the carry codes, so it shows how closely the "
        "fit holds where the transistors were simulated.",
        "",
        "## Summary",
        "",
    ]
    lines += table(
        ["Corner", "Phase", "Samples", "Worst DNL (LSB)", "Sample", "Mean of worst DNL (LSB)",
         "Worst INL (LSB)", "Sample", "Model against bench (LSB)"],
        summary,
    )
    lines += ["", "The dnl row as signoff sim printed it for each corner (transistors, carry codes):", ""]
    for corner in args.corners:
        for verdict in verdicts.get(corner, ["no line"]):
            lines.append(f"- {corner}: {verdict}")
    lines += ["", "![DNL and INL of every code](linearity.png)", "",
              "Coloured lines are the mean over the samples at each corner and bands span the lowest to the "
              "highest sample. The black line is the sample with the largest |DNL| in that phase.",
              "", "## Failures", ""]
    if failures or misses:
        lines += [f"- {entry}" for entry in failures + misses]
    else:
        lines.append("None. Every sample was fitted and swept, and none exceeds the limits.")
    lines += ["", "## Every code", "",
              "DNL at a code is the step into it from the code below. The spread is the standard "
              "deviation over the samples, and the worst sample is the one with the largest |DNL| "
              "in that phase.", ""]
    for corner, phase, worst_number, dnl, inl, dnl_worst, inl_worst in per_code:
        lines += [f"### {corner}, {PHASE_NAMES[phase]} (worst sample {worst_number})", ""]
        rows = []
        for code in range(CODES):
            if code == 0:
                step = ["", "", ""]
            else:
                k = code - 1
                step = [f"{dnl.mean[k]:+.4f}", f"{dnl.sd[k]:.4f}", f"{dnl_worst[k]:+.4f}"]
            rows.append([str(code), *step,
                         f"{inl.mean[code]:+.4f}", f"{inl.sd[code]:.4f}", f"{inl_worst[code]:+.4f}"])
        lines += table(["Code", "DNL mean", "DNL spread", "DNL worst sample",
                        "INL mean", "INL spread", "INL worst sample"], rows)
        lines.append("")

    args.doc.write_text("\n".join(lines).rstrip("\n") + "\n")
    plot(results, args.corners, args.plot)

    for entry in failures:
        print(f"linearity: {entry}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
