#!/usr/bin/env python3
import argparse
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "sky130hd"
NICKNAME = "nosphase"
CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}

# written into every run folder, so that only a folder this script made is ever emptied
MARK = ".nosphase-flow"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def section(report, title):
    """Text of one titled section of an ORFS metrics report."""
    pattern = re.compile(r"^=+\n" + re.escape(title) + r"\n-+\n(.*?)(?=^=+\n|\Z)",
                         re.MULTILINE | re.DOTALL)
    found = pattern.findall(report)
    if len(found) != 1:
        raise ValueError(f"report has {len(found)} sections '{title}', expected one")
    return found[0]


def worst_path_slack(report, title):
    """Least slack of the paths in a report_checks section, each at one of the flow's corners."""
    text = section(report, title)
    paths = re.split(r"^Startpoint: ", text, flags=re.MULTILINE)[1:]
    if not paths:
        raise ValueError(f"section '{title}' holds no path")
    slacks = []
    for path in paths:
        corners = re.findall(r"^Corner: (\S+)$", path, re.MULTILINE)
        if len(corners) != 1 or corners[0] not in CORNERS:
            raise ValueError(f"section '{title}': a path has corner {corners}, expected one of {CORNERS}")
        found = re.findall(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)\s*$", path, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"section '{title}': a path has {len(found)} slack lines")
        slacks.append(float(found[0]))
    return min(slacks)


def violation_counts(report):
    """The finish report's own violation counts: slew, fanout, capacitance, setup and hold."""
    counts = {}
    for name in ("max slew", "max fanout", "max cap", "setup", "hold"):
        text = section(report, f"finish {name.replace(' ', '_')}_violation_count")
        match = re.fullmatch(rf"\s*{name} violation count (\d+)\s*", text)
        if match is None:
            raise ValueError(f"unparsed {name} violation count: {text.strip()!r}")
        counts[name] = int(match.group(1))
    return counts


def power_uw(report):
    """Total power at each corner of the finish report's report_power, in uW."""
    text = section(report, "finish report_power")
    blocks = re.split(r"^Corner: ", text, flags=re.MULTILINE)
    if blocks[0].strip():
        raise ValueError("report_power section starts without a corner")
    power = {}
    for block in blocks[1:]:
        corner = block.split("\n", 1)[0].strip()
        totals = re.findall(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+({NUMBER})\s+100\.0%\s*$",
                            block, re.MULTILINE)
        if len(totals) != 1:
            raise ValueError(f"report_power at corner {corner!r}: {len(totals)} total lines")
        if corner in power:
            raise ValueError(f"report_power gives corner {corner} twice")
        power[corner] = float(totals[0]) * 1e6
    if sorted(power) != sorted(CORNERS):
        raise ValueError(f"report_power gives corners {sorted(power)}, expected {sorted(CORNERS)}")
    return power


def route_drc(log, drc_report):
    """Violations left by the last iteration of detailed routing, checked against its report."""
    found = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not found:
        raise ValueError("route log gives no count of violations")
    count = int(found[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if listed != count:
        raise ValueError(f"route log gives {count} violations, its report lists {listed}")
    return count


def route_antennas(log):
    """Net and pin antenna violations of the last check after detailed routing."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", log)
    if not nets or not pins:
        raise ValueError("route log gives no antenna check")
    return int(nets[-1]), int(pins[-1])


def check_derates(sdc):
    """The final constraints carry the derates the slacks are quoted with."""
    for edge, value in DERATES.items():
        found = [float(v) for v in re.findall(rf"^set_timing_derate -{edge} ({NUMBER})\s*$", sdc, re.MULTILINE)]
        if found != [value]:
            raise ValueError(f"final constraints give {edge} derate {found}, expected [{value}]")


def figures(reports, logs, results):
    def read(path):
        if not path.is_file():
            raise ValueError(f"missing {path}")
        return path.read_text()

    finish = read(reports / "6_finish.rpt")
    route_log = read(logs / "5_2_route.log")
    check_derates(read(results / "6_1_fill.sdc"))

    drc = route_drc(route_log, read(reports / "5_route_drc.rpt"))
    antenna_nets, antenna_pins = route_antennas(route_log)
    timing = violation_counts(finish)
    power = power_uw(finish)

    return {
        "route_drc": drc,
        "antenna_nets": antenna_nets,
        "antenna_pins": antenna_pins,
        "timing_violations": sum(timing.values()),
        "violations": drc + antenna_nets + antenna_pins + sum(timing.values()),
        "setup_slack_ns": worst_path_slack(finish, "finish report_checks -path_delay max"),
        "hold_slack_ns": worst_path_slack(finish, "finish report_checks -path_delay min"),
        "logic_power_slow_uw": power["slow"],
        "logic_power_fast_uw": power["fast"],
        "logic_power_uw": max(power.values()),
    }


def fresh_folder(path):
    if path.exists():
        if not (path / MARK).is_file():
            if any(path.iterdir()):
                raise RuntimeError(f"{path} is not empty and was not made by this script")
        else:
            shutil.rmtree(path)
    path.mkdir(parents=True, exist_ok=True)
    (path / MARK).write_text("run folder of flow/run.py\n")


def main():
    default = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ \
        else ROOT / "build" / "flow"
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=pathlib.Path, default=default, help="run folder")
    args = parser.parse_args()

    try:
        flow_home = pathlib.Path(os.environ["FLOW_HOME"])
        if not (flow_home / "Makefile").is_file():
            raise RuntimeError(f"no OpenROAD flow in {flow_home}")
        work = args.work.resolve()
        fresh_folder(work)
    except (KeyError, RuntimeError, OSError) as error:
        print(f"flow: cannot start: {error}", file=sys.stderr)
        return 2

    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    start = time.monotonic()
    with open(work / "make.log", "w") as log:
        ran = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if ran.returncode != 0:
        print(f"flow: make exited with {ran.returncode}, see {work / 'make.log'}", file=sys.stderr)
        return 1

    tail = pathlib.Path(PLATFORM) / NICKNAME / "base"
    try:
        values = figures(work / "reports" / tail, work / "logs" / tail, work / "results" / tail)
    except (ValueError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # the finish report gives power at the slow and fast corners only, with OpenSTA's default activity
    for name, value in values.items():
        print(f"{name} = {value:g}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {wall:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
