#!/usr/bin/env python3
import argparse
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nosphase.bench import read_figures  # noqa: E402

PATCH = ROOT / "tests" / "cases" / "ota1_offset_2mv.patch"
RECORD = ROOT / "runs" / "offset_2mv.txt"
WORK = ROOT / "build" / "offset"

# 0.066 deg/mV at tt from the switched Cp admittance, for 2 mV
EXPECTED_DEG = 0.13
TOLERANCE = 0.10


def start(tree, out, config, corner, temperature):
    # the offset is patched into ota1's schematic, so integ1 is simulated from its schematic
    # in both runs even where a layout exists
    command = ["signoff", "sim", config, "conversion", "--corner", corner, "--schematic",
               "--samples", "0", "--at", f"temp={temperature}", "--out", str(out)]
    return subprocess.Popen(command, cwd=tree, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def finish(process, out):
    # signoff sim exits non-zero while any row of the bench is unmet, so the figures decide
    printed, _ = process.communicate()
    logs = sorted(out.glob("spec/conversion/*/command.log"))
    if len(logs) != 1:
        sys.exit(f"offset_run: the conversion in {out} left no single log\n{printed}")
    values = read_figures(logs[0])
    if "corrected_phase_deg" not in values:
        sys.exit(f"offset_run: {logs[0]} has no corrected_phase_deg\n{printed}")
    return values


def main():
    parser = argparse.ArgumentParser(description="conversions with and without a patched ota1 offset")
    parser.add_argument("--patch", type=pathlib.Path, default=PATCH)
    parser.add_argument("--config", default="signoff/nosphase.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--record", type=pathlib.Path, default=RECORD)
    parser.add_argument("--expected", type=float, default=EXPECTED_DEG,
                        help="expected move in deg, held to +-10 %%; 0 records the move alone")
    options = parser.parse_args()
    patch = options.patch.resolve()
    if not patch.is_file():
        sys.exit(f"offset_run: no patch {options.patch}")
    if not (ROOT / options.config).is_file():
        sys.exit(f"offset_run: no configuration {options.config}")

    # one folder a record, so runs for two records can go at once
    work = WORK / options.record.stem
    if work.exists():
        shutil.rmtree(work)
    tree = work / "tree"
    tree.mkdir(parents=True)
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in filter(None, files.decode().split("\0")):
        target = tree / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tree, check=True)
    subprocess.run(["make", "--no-print-directory", "rtl-vvp"], cwd=ROOT, check=True)
    subprocess.run(["make", "--no-print-directory", "rtl-vvp"], cwd=tree, check=True)

    runs = {name: start(folder, work / name, options.config, options.corner, options.temp)
            for name, folder in (("plain", ROOT), ("offset", tree))}
    plain = finish(runs["plain"], work / "plain")
    offset = finish(runs["offset"], work / "offset")
    move = offset["corrected_phase_deg"] - plain["corrected_phase_deg"]
    lines = [
        f"ota1 input offset from {patch.relative_to(ROOT)}, conversion bench of {options.config}",
        f"at corner {options.corner}, {options.temp:g} C, integ1 from its schematic; recorded by scripts/offset_run.py",
        f"corrected phase without offset: {plain['corrected_phase_deg']:.5f} deg",
        f"corrected phase with offset:    {offset['corrected_phase_deg']:.5f} deg",
        f"sinc2 phases: {plain['decoded_phase_deg']:.5f} and {offset['decoded_phase_deg']:.5f} deg",
        f"phase errors against the bridge: {plain['phase_error_deg']:.5f} and {offset['phase_error_deg']:.5f} deg",
    ]
    within = True
    if options.expected:
        within = abs(abs(move) - options.expected) <= TOLERANCE * options.expected
        lines.append(f"move: {move:+.5f} deg, expected {options.expected} deg +-{TOLERANCE:.0%}: "
                     f"{'within' if within else 'outside'}")
    else:
        lines.append(f"move: {move:+.5f} deg")
    record = options.record.resolve()
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main())
