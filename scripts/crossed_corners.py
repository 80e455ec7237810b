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

CROSSED = ["ss_high_cold", "ss_high_hot", "ff_low_cold", "ff_low_hot", "ff_cold_high_supply",
           "ss_hot_high_supply"]
SKEWED = ["sf_cold", "sf_hot", "fs_cold", "fs_hot"]

# rows with temperature ends of their own run each corner at -40 and 125 C, so these benches
# take one corner of each pair
PAIRED = ["ss_high_cold", "ff_low_cold", "ff_cold_high_supply", "ss_hot_high_supply"]

# a conversion takes about 10 CPU-minutes, so the modulator runs at the two crossings of
# transistors against passives at 1.62 V, each at both temperature ends
CONVERSION = ["ss_high_cold", "ff_low_cold"]

# bench, the corners it runs at and more arguments, shortest bench of each block
RUNS = [
    ("comparator_dev", CROSSED + SKEWED, []),
    ("chopper_dev", CROSSED + SKEWED, []),
    ("logic_drive", CROSSED + SKEWED, []),
    ("supply_shift", CROSSED + SKEWED, []),
    ("loop1", PAIRED, []),
    ("startup_integ1", CROSSED, []),
    ("loop2", PAIRED, []),
    ("conversion", CONVERSION, ["--at", "temp=-40,125"]),
    ("long_reset", ["ff"], []),
]


def run(bench, corners, extra, cores):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", "0",
               "--out", f"build/crossed/{bench}", "-j", str(cores)] + extra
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
    known = {name: (corners, extra) for name, corners, extra in RUNS}
    unknown = [name for name in options.benches if name not in known]
    if unknown:
        sys.exit(f"crossed_corners: no bench {', '.join(unknown)} in this record; known: {', '.join(known)}")
    chosen = [(name, *known[name]) for name in (options.benches or known)]

    with concurrent.futures.ThreadPoolExecutor(options.workers) as pool:
        futures = [pool.submit(run, name, corners, extra, options.cores) for name, corners, extra in chosen]
        outcomes = [future.result() for future in futures]

    failed, sections = [], read_sections()
    for (name, _, _), (command, result, minutes) in zip(chosen, outcomes):
        lines = [f"== {name}: {' '.join(command)}",
                 f"exit {result.returncode}, {minutes:.1f} minutes, run on {datetime.date.today()}"]
        lines += result.stdout.rstrip().splitlines()
        if result.returncode != 0:
            failed.append(name)
            lines += result.stderr.rstrip().splitlines()[-20:]
        sections[name] = lines

    # a run of some benches replaces their sections and keeps the others
    header = ["Crossed corners, recorded by scripts/crossed_corners.py from " + CONFIG + ", with",
              "integ1 from its extraction and every other block from its schematic. Each section",
              "is what signoff sim printed, unchanged, with its exit status.", ""]
    body = []
    for name, _, _ in RUNS:
        if name in sections:
            body += sections[name] + [""]
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(header + body))
    print(f"crossed_corners: wrote {RECORD.relative_to(ROOT)}")
    if failed:
        sys.exit(f"crossed_corners: signoff sim ended non-zero for {', '.join(failed)}")


def read_sections():
    """Sections of the present record by bench name."""
    sections, current = {}, None
    if not RECORD.exists():
        return sections
    for line in RECORD.read_text().splitlines():
        if line.startswith("== "):
            current = line[3:].split(":", 1)[0]
            sections[current] = [line]
        elif current is not None and line:
            sections[current].append(line)
        elif not line:
            current = None
    return sections


if __name__ == "__main__":
    main()
