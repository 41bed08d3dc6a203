#!/usr/bin/env python3
"""Seconds a run of every bench of one signoff run, from the file times of its run folders
(generator of the README's bench time table)."""

import argparse
import sys
from pathlib import Path


def run_seconds(folder):
    """From the first file written in a run folder to the last, links left out."""
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file() and not path.is_symlink()]
    if len(times) < 2:
        return None
    return max(times) - min(times)


def bench_times(spec):
    """Bench name to the list of its runs' seconds."""
    benches = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        seconds = [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        seconds = [value for value in seconds if value is not None]
        if seconds:
            benches[bench.name] = seconds
    return benches


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the run folder, e.g. build/signoff/maastim")
    args = parser.parse_args()
    run = Path(args.run)
    spec = run / "spec"
    if not spec.is_dir():
        sys.exit(f"{spec}: no such folder")
    rows = [("", bench, seconds) for bench, seconds in bench_times(spec).items()]
    faults = run / "faults"
    if faults.is_dir():
        for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
            folder = fault / "run" / "spec"
            if not folder.is_dir():
                continue
            for bench, seconds in bench_times(folder).items():
                rows.append((fault.name, bench, seconds))
    if not rows:
        sys.exit(f"{run}: no run folders")

    print("| Bench | Fault | Runs | Seconds a run | Seconds in all |")
    print("|---|---|---|---|---|")
    total = 0.0
    for fault, bench, seconds in rows:
        total += sum(seconds)
        print(f"| {bench} | {fault} | {len(seconds)} | {min(seconds):.0f} to {max(seconds):.0f} "
              f"| {sum(seconds):.0f} |")
    print(f"| all | | | | {total:.0f} |")


if __name__ == "__main__":
    main()
