#!/usr/bin/env python3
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


def start(tree, out):
    command = ["signoff", "sim", "signoff/nosphase.toml", "conversion", "--corner", "tt",
               "--samples", "0", "--at", "temp=27", "--out", str(out)]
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
    if WORK.exists():
        shutil.rmtree(WORK)
    tree = WORK / "tree"
    tree.mkdir(parents=True)
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in filter(None, files.decode().split("\0")):
        target = tree / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tree, check=True)
    subprocess.run(["make", "--no-print-directory", "rtl-vvp"], cwd=ROOT, check=True)
    subprocess.run(["make", "--no-print-directory", "rtl-vvp"], cwd=tree, check=True)

    runs = {name: start(folder, WORK / name) for name, folder in (("plain", ROOT), ("offset", tree))}
    plain = finish(runs["plain"], WORK / "plain")
    offset = finish(runs["offset"], WORK / "offset")
    move = offset["corrected_phase_deg"] - plain["corrected_phase_deg"]
    within = abs(abs(move) - EXPECTED_DEG) <= TOLERANCE * EXPECTED_DEG
    lines = [
        "ota1 input offset of 2 mV, conversion bench at tt, 1.8 V, 27 C, schematic",
        f"corrected phase without offset: {plain['corrected_phase_deg']:.5f} deg",
        f"corrected phase with offset:    {offset['corrected_phase_deg']:.5f} deg",
        f"move: {move:+.5f} deg, expected {EXPECTED_DEG} deg +-{TOLERANCE:.0%}: {'within' if within else 'outside'}",
        f"sinc2 phases: {plain['decoded_phase_deg']:.5f} and {offset['decoded_phase_deg']:.5f} deg",
    ]
    RECORD.parent.mkdir(exist_ok=True)
    RECORD.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main())
