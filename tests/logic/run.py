#!/usr/bin/env python3
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "rtl" / "conversion_control.sv"]
BUILD = ROOT / "build" / "rtl" / "tests"

# testbench and the name of the count that fails it
BENCHES = {
    "control_tb": "failures",
    "reset_tb": "unknowns",
}

# icarus 13 first, the release whose libvvp ngspice loads for co-simulation
ICARUS = pathlib.Path(os.environ.get("ICARUS_BIN", "/usr/local/bin"))

RESULT = re.compile(r"^RESULT (\w+) checks (\d+) (failures|unknowns) (\d+)$", re.MULTILINE)


def parse_result(name, log, count_name):
    matches = [m for m in RESULT.finditer(log) if m.group(1) == name]
    if len(matches) != 1:
        raise ValueError(f"{name}: no single RESULT line in its log")
    match = matches[0]
    if match.group(3) != count_name:
        raise ValueError(f"{name}: RESULT gives {match.group(3)}, expected {count_name}")
    checks = int(match.group(2))
    if checks == 0:
        raise ValueError(f"{name}: no checks were made")
    return checks, int(match.group(4))


def tool(name):
    path = ICARUS / name
    if path.exists():
        return str(path)
    found = shutil.which(name)
    if found is None:
        raise RuntimeError(f"{name} is not installed")
    return found


def run_bench(name):
    BUILD.mkdir(parents=True, exist_ok=True)
    vvp = BUILD / f"{name}.vvp"
    compile_command = [tool("iverilog"), "-g2012", "-Wall", "-o", str(vvp),
                       *map(str, SOURCES), str(ROOT / "tests" / "logic" / f"{name}.sv")]
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"{name}: iverilog failed\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run([tool("vvp"), "-n", str(vvp)], capture_output=True, text=True, timeout=600)
    log = ran.stdout + ran.stderr
    (BUILD / f"{name}.log").write_text(log)
    if ran.returncode != 0:
        raise RuntimeError(f"{name}: vvp exited with {ran.returncode}\n{log}")
    return log


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--figures", action="store_true",
                        help="print timing_failures and reset_unknowns as figures for signoff")
    args = parser.parse_args()

    passed = failed = 0
    counts = {}
    broken = False
    for name, count_name in BENCHES.items():
        try:
            checks, count = parse_result(name, run_bench(name), count_name)
        except (OSError, RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
            print(f"{name}: could not run: {error}", file=sys.stderr)
            broken = True
            failed += 1
            continue
        counts[name] = count
        print(f"{name}: {checks} checks, {count} {count_name}")
        if count == 0:
            passed += 1
        else:
            failed += 1

    if args.figures and not broken:
        # the timing bench checks the logic alone; the failures row is for the bench around
        # the modulator model, so this count goes out under a name of its own
        print(f"timing_failures = {counts['control_tb']}")
        print(f"reset_unknowns = {counts['reset_tb']}")
    print(f"{passed} passed, {failed} failed")
    if args.figures:
        return 1 if broken else 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
