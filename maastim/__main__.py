"""Command line: python3 -m maastim BENCH [--dir FOLDER] prints the bench's figures."""

import argparse
import os
import sys
from pathlib import Path

from . import benches, flow, pair, receiver, segments
from .data import MeasurementError, check_finite, print_figures

BENCHES = {
    "dnl": benches.dnl,
    "dnl_full": benches.dnl_full,
    "compliance": benches.compliance,
    "compliance_monitor": benches.compliance_monitor,
    "settling": benches.settling,
    "charge_balance": benches.charge_balance,
    "charge_left": benches.charge_left,
    "asymmetric": benches.asymmetric,
    "clock_glitch": benches.clock_glitch,
    "channel": benches.channel,
    "startup": benches.startup,
    "standby": benches.standby,
    "pulse_train": benches.pulse_train,
    "clock_receiver": receiver.staircase_figures,
    "clock_glitch_block": receiver.glitch_figures,
    "flow": flow.figures,
    "mirror_segments": segments.figures,
    "segment_select": segments.select_figures,
    "crosstalk": pair.crosstalk_figures,
    "multipolar": pair.multipolar_figures,
    "pair_faults": pair.pair_faults_figures,
    "pair_match": pair.pair_match_figures,
}


def build_parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog="python3 -m maastim",
        description="Print the figures of one maastim bench as 'name = number' lines.",
    )
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument(
        "--dir", type=Path, help="run folder holding the bench data (default: $SIGNOFF_DIR)"
    )
    commands = parser.add_subparsers(
        dest="bench", required=True, metavar="BENCH", help=", ".join(BENCHES)
    )
    for name in BENCHES:
        command = commands.add_parser(name, parents=[common])
        if name == "charge_left":
            command.add_argument(
                "--capacitance-uf", type=float, required=True,
                help="blocking capacitor of the bench in uF",
            )
    return parser


def run_folder(option: Path | None) -> Path:
    if option is not None:
        return option
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("no run folder, set SIGNOFF_DIR or pass --dir")
    return Path(folder)


def main(argv: list[str] | None = None) -> int:
    args = build_parser().parse_args(argv)
    try:
        folder = run_folder(args.dir)
        if args.bench == "charge_left":
            figures = benches.charge_left(folder, args.capacitance_uf)
        else:
            figures = BENCHES[args.bench](folder)
        check_finite(figures)
    except MeasurementError as error:
        print(f"maastim {args.bench}: error: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
