#!/usr/bin/env python3
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from nosphase import bridge, decode, model  # noqa: E402

SOURCES = [ROOT / "rtl" / "conversion_control.sv"]
TESTS = ROOT / "tests" / "logic"

# testbench and the name of the count that fails it
BENCHES = {
    "control_tb": "failures",
    "reset_tb": "unknowns",
    "loop_tb": "failures",
}

# the bench around the model: a bridge point away from mu = 1/2, settling, then the decoded record
BRIDGE_X = 1.2
SETTLING = 32
RECORD = 2048

# sinc2 over 2048 periods of the ideal model leaves 0.0007 deg at x = 1.2, and one bit
# flipped in the middle of the record moves the phase by about 0.06 deg
PHASE_TOLERANCE_DEG = 0.005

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


def parse_bits(log, count):
    """The recorded bitstream, from the bench's "bit 0" and "bit 1" lines."""
    bits = []
    for line in log.splitlines():
        if line.startswith("bit"):
            match = re.fullmatch(r"bit ([01])", line.strip())
            if match is None:
                raise ValueError(f"unparsed bit line {line!r}")
            bits.append(int(match.group(1)))
    if len(bits) != count:
        raise ValueError(f"{len(bits)} bits recorded, expected {count}")
    return bits


def phase_check(bits, expected_deg, record=RECORD, tolerance=PHASE_TOLERANCE_DEG):
    """Phase decoded by sinc2 over the last `record` bits, its error and whether it fails."""
    decoded = decode.phase(bits[-record:], record)
    error = decode.phase_error(decoded, expected_deg)
    return decoded, error, error > tolerance


def tool(name):
    return model.icarus_tool(name)


def run_bench(name, build):
    folder = build / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    vvp = folder / f"{name}.vvp"
    sources = [*SOURCES, TESTS / f"{name}.sv"]
    arguments = []
    if name == "loop_tb":
        sources = [*model.MODEL_SOURCES, *sources]
        lines = model.parameter_lines(model.ideal_parameters(BRIDGE_X))
        (folder / "model.parameters").write_text("\n".join(lines) + "\n")
        arguments = ["+parameters=model.parameters", f"+bits={SETTLING + RECORD}"]

    compile_command = [tool("iverilog"), "-g2012", "-Wall", "-o", str(vvp), *map(str, sources)]
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"{name}: iverilog failed\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run([tool("vvp"), "-n", str(vvp), *arguments], cwd=folder,
                         capture_output=True, text=True, timeout=900)
    log = ran.stdout + ran.stderr
    (folder / f"{name}.log").write_text(log)
    if ran.returncode != 0:
        raise RuntimeError(f"{name}: vvp exited with {ran.returncode}\n{log[-4000:]}")
    return log


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--figures", action="store_true",
                        help="print failures, reset_unknowns and timing_failures as figures for signoff")
    args = parser.parse_args()

    build = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "logic" if "SIGNOFF_DIR" in os.environ \
        else ROOT / "build" / "rtl" / "tests"

    passed = failed = 0
    counts = {}
    broken = False
    for name, count_name in BENCHES.items():
        try:
            log = run_bench(name, build)
            checks, count = parse_result(name, log, count_name)
            if name == "loop_tb":
                expected = bridge.segmented_halves_phase_deg(model.ideal_parameters(BRIDGE_X).halves)
                decoded, error, missed = phase_check(parse_bits(log, SETTLING + RECORD), expected)
                checks += 1
                count += int(missed)
                print(f"loop_tb: x = {BRIDGE_X}, bridge phase {expected:.5f} deg, sinc2 over {RECORD} "
                      f"periods {decoded:.5f} deg, error {error:.5f} deg against {PHASE_TOLERANCE_DEG}")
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
        # the timing bench checks the logic alone, so its count goes out under a name of its own
        print(f"failures = {counts['loop_tb']}")
        print(f"reset_unknowns = {counts['reset_tb']}")
        print(f"timing_failures = {counts['control_tb']}")
    print(f"{passed} passed, {failed} failed")
    if args.figures:
        return 1 if broken else 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
