#!/usr/bin/env python3
"""Trim applied to transistor conversions at each corner, beside the model's error, recorded
in runs/trim_check.txt."""

import argparse
import datetime
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nosphase import trim  # noqa: E402
from nosphase.bench import read_figures  # noqa: E402

CONFIG = "signoff/nosphase.toml"
RECORD = ROOT / "runs" / "trim_check.txt"
WORK = ROOT / "build" / "trim_check"
CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (-40, -35, 27, 105, 125)


def label(temperature):
    return f"m{-temperature:g}" if temperature < 0 else f"p{temperature:g}"


def simulate(bench, corners, extra, cores):
    """Start signoff sim of bench, its output going to build/trim_check/BENCH.log."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", "0",
               "--out", str(WORK / bench), "-j", str(cores)] + extra
    WORK.mkdir(parents=True, exist_ok=True)
    with open(WORK / f"{bench}.log", "w") as log:
        return subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, text=True)


def figures(out, bench, corner, temperature=None):
    """Figures that one run of bench printed, or an error naming what is missing."""
    folder = out / "spec" / bench
    pattern = f"{corner}_temp_{float(temperature)}" if temperature is not None else f"{corner}*"
    logs = sorted(folder.glob(f"{pattern}/command.log"))
    if len(logs) != 1:
        raise RuntimeError(f"{len(logs)} logs of {bench} at {pattern} in {folder}")
    return read_figures(logs[0])


def corner_rows(out, model_out, corner):
    """Transistor phases, their own two-point trim, and the model's errors at each temperature."""
    phases, agreement = [], []
    for temperature in TEMPERATURES:
        values = figures(out, "conversion", corner, temperature)
        for name in ("corrected_phase_deg", "agreement_deg"):
            if name not in values:
                raise RuntimeError(f"the conversion at {corner}, {temperature} C printed no {name}")
        phases.append(values["corrected_phase_deg"])
        agreement.append(values["agreement_deg"])
    estimates = trim.two_point(TEMPERATURES, phases)

    model = model_errors(model_out, corner)
    rows = []
    for temperature, phase, estimate, agree in zip(TEMPERATURES, phases, estimates, agreement):
        if temperature not in model:
            raise RuntimeError(f"the model bench at {corner} gives no error at {temperature} C and its own supply")
        rows.append((temperature, phase, estimate - temperature, model[temperature], agree))
    return rows


def model_errors(out, corner):
    """The model's error after its two-point trim at each temperature, at the corner's supply."""
    tables = sorted((out / "spec" / "model").glob(f"{corner}*/trim.csv"))
    logs = sorted((out / "spec" / "model").glob(f"{corner}*/command.log"))
    if len(tables) != 1 or len(logs) != 1:
        raise RuntimeError(f"no single model run at {corner} in {out}")
    supply = None
    for line in logs[0].read_text().splitlines():
        if line.startswith("input impedance simulated at "):
            supply = float(line.split()[4])
    if supply is None:
        raise RuntimeError(f"{logs[0]} does not name the corner's supply")
    errors = {}
    for line in tables[0].read_text().splitlines()[1:]:
        fields = line.split(",")
        if len(fields) != 5:
            raise RuntimeError(f"{tables[0]}: unparsed line {line!r}")
        if abs(float(fields[0]) - supply) < 1e-6:
            errors[float(fields[1])] = float(fields[3])
    return errors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cores", type=int, default=6, help="conversions at once")
    parser.add_argument("--reuse", action="store_true",
                        help=f"take the conversions of an earlier run in {(WORK / 'conversion').relative_to(ROOT)}")
    options = parser.parse_args()
    if options.cores < 1:
        sys.exit("trim_check: --cores must be at least 1")

    # transistors and model at once; a failed row still leaves its figures, so the logs decide
    temperatures = ",".join(f"{temperature:g}" for temperature in TEMPERATURES)
    runs = {"model": simulate("model", CORNERS, [], 1)}
    if not options.reuse:
        runs["conversion"] = simulate("conversion", CORNERS, ["--at", f"temp={temperatures}"], options.cores)
    codes = {name: process.wait() for name, process in runs.items()}

    lines = [f"Trim check, recorded by scripts/trim_check.py (make trim-check) on {datetime.date.today()}.",
             "Transistor conversions (integ1 extracted, every other block from its schematic) at each",
             "corner and temperature, decoded by the state-corrected estimate over 128 periods, then",
             "trimmed by nosphase.trim at -35 and 105 C with the kit's fixed curvature, as a part",
             "would be. Beside each, the model bench's error after its own trim at the same corner",
             "and supply (its trim.csv) and the conversion's agreement_deg, the model against the",
             "transistors there.",
             "signoff sim holds every row of a bench at every point that it runs, so its output below",
             "also judges rows outside their own corners (power and convert_typical hold at tt only),",
             "and its exit status counts those.", ""]
    failed = []
    for corner in CORNERS:
        lines.append(f"== {corner}")
        lines.append("temperature C | transistor phase deg | transistor error C | model error C | agreement deg")
        try:
            rows = corner_rows(WORK / "conversion", WORK / "model", corner)
        except (RuntimeError, ValueError, OSError) as error:
            failed.append(corner)
            lines.append(f"not recorded: {error}")
            lines.append("")
            continue
        for temperature, phase, error, model_error, agree in rows:
            lines.append(f"{temperature:g} | {phase:.4f} | {error:+.3f} | {model_error:+.3f} | {agree:.4f}")
        worst = max(abs(row[2]) for row in rows)
        lines.append(f"worst transistor error {worst:.3f} C")
        lines.append("")

    for name in ("conversion", "model"):
        status = f"exit {codes[name]}" if name in codes else "an earlier run, taken with --reuse"
        lines.append(f"== what signoff sim printed for {name} ({status})")
        log = WORK / f"{name}.log"
        lines += log.read_text().rstrip().splitlines() if log.exists() else [f"no log {log}"]
        lines.append("")
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(lines))
    print("\n".join(lines))
    if failed:
        sys.exit(f"trim_check: no record for {', '.join(failed)}")


if __name__ == "__main__":
    main()
