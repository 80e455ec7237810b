#!/usr/bin/env python3
"""Run the short benches at the crossed corners of scripts/crossed_corners.toml and record
what signoff sim prints in runs/crossed_corners.txt."""

import argparse
import concurrent.futures
import datetime
import pathlib
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "scripts/crossed_corners.toml"
RECORD = ROOT / "runs" / "crossed_corners.txt"
PARTIAL = ROOT / "build" / "crossed" / "partial.txt"

CROSSED = ["ss_high_cold", "ss_high_hot", "ff_low_cold", "ff_low_hot", "ff_cold_high_supply",
           "ss_hot_high_supply"]
SKEWED = ["sf_cold", "sf_hot", "fs_cold", "fs_hot"]

# rows with temperature ends of their own run each corner at -40 and 125 C, so these benches
# take one corner of each pair
PAIRED = ["ss_high_cold", "ff_low_cold", "ff_cold_high_supply", "ss_hot_high_supply"]

# bench and the corners it runs at, shortest bench of each block
RUNS = [
    ("comparator_dev", CROSSED + SKEWED),
    ("chopper_dev", CROSSED + SKEWED),
    ("logic_drive", CROSSED + SKEWED),
    ("supply_shift", CROSSED + SKEWED),
    ("loop1", PAIRED),
    ("startup_integ1", CROSSED),
    ("loop2", PAIRED),
    ("conversion", PAIRED),
    ("long_reset", ["ff"]),
]


def run(bench, corners, cores):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", "0",
               "--out", f"build/crossed/{bench}", "-j", str(cores)]
    started = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    minutes = (time.monotonic() - started) / 60
    return command, result, minutes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=2, help="benches run at once")
    parser.add_argument("--cores", type=int, default=2, help="cores for each bench")
    parser.add_argument("benches", nargs="*", help="only these benches")
    options = parser.parse_args()
    if options.workers < 1 or options.cores < 1:
        sys.exit("crossed_corners: --workers and --cores must be at least 1")
    known = dict(RUNS)
    unknown = [name for name in options.benches if name not in known]
    if unknown:
        sys.exit(f"crossed_corners: no bench {', '.join(unknown)} in this record; known: {', '.join(known)}")
    chosen = [(name, known[name]) for name in (options.benches or known)]

    with concurrent.futures.ThreadPoolExecutor(options.workers) as pool:
        futures = [pool.submit(run, name, corners, options.cores) for name, corners in chosen]
        outcomes = [future.result() for future in futures]

    failed = []
    lines = [f"Crossed corners, recorded by scripts/crossed_corners.py on {datetime.date.today()}",
             f"from {CONFIG} (schematic unless signoff says extracted). Each section is what",
             "signoff sim printed, unchanged, with its exit status.", ""]
    for (name, _), (command, result, minutes) in zip(chosen, outcomes):
        lines.append(f"== {name}: {' '.join(command)}")
        lines.append(f"exit {result.returncode}, {minutes:.1f} minutes")
        lines += result.stdout.rstrip().splitlines()
        if result.returncode != 0:
            failed.append(name)
            lines += result.stderr.rstrip().splitlines()[-20:]
        lines.append("")
    # a run of some benches leaves the whole record as it was
    record = PARTIAL if options.benches else RECORD
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text("\n".join(lines) + "\n")
    print(f"crossed_corners: wrote {record.relative_to(ROOT)}")
    if failed:
        sys.exit(f"crossed_corners: signoff sim ended non-zero for {', '.join(failed)}")


if __name__ == "__main__":
    main()
