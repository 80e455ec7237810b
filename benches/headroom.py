"""Saturation margin of the first integrator's output and buffer devices over a forced swing."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nosphase.headroom import least_margin, select, span
from nosphase.netlist import NetlistError, flatten
from nosphase.bench import BenchError, environment, run_ngspice
from nosphase.waveform import read_table

# drive profile: volts across each 1 mohm source resistor; the sweep starts once the
# common-mode feedback has settled from reset
DRIVE = 0.48
SWEEP_START = 40e-6
STEPS = ((SWEEP_START, 1.0), (60e-6, -1.0), (100e-6, 1.0), (120e-6, 0.0))
STOP = 125e-6


def fail(message):
    print(f"headroom: {message}", file=sys.stderr)
    sys.exit(1)


def drive_pwl(sign):
    points = ["0 0"]
    level = 0.0
    for time, next_level in STEPS:
        points.append(f"{time:.4g} {sign * level * DRIVE:.4g}")
        points.append(f"{time + 100e-9:.4g} {sign * next_level * DRIVE:.4g}")
        level = next_level
    return " ".join(points)


def deck(header, netlist, devices):
    vectors = ["v(int_p)", "v(int_n)"]
    for device in devices:
        vectors += [device.vector("vds"), device.vector("vdsat")]
    lines = [
        "headroom of the first integrator",
        f".include {header}",
        f".include {netlist}",
        "vdd vdd 0 {vdd}",
        "ibias vdd ibias 5u",
        "xbias vdd 0 ibias ib ib2 vcm2 bias",
        "xrail vdd 0 ibias drive_rail vcmi rail",
        "cw_vcmi vcmi 0 50f",
        "cw_drive_rail drive_rail 0 200f",
        "",
        "* differential current into the virtual grounds through 1 mohm",
        f"vdrive_p drive_p vcmi pwl({drive_pwl(1)})",
        "rdrive_p drive_p vg_p 1meg",
        f"vdrive_n drive_n vcmi pwl({drive_pwl(-1)})",
        "rdrive_n drive_n vg_n 1meg",
        "",
        "* clocks; reset for the first 4 us",
        "vp1 p1_source 0 pulse(0 {vdd} 375n 1n 1n 249n 2u)",
        "rp1 p1_source p1 200",
        "vp2 p2_source 0 pulse(0 {vdd} 1250n 1n 1n 249n 2u)",
        "rp2 p2_source p2 200",
        "vrst rst_source 0 pwl(0 {vdd} 4u {vdd} 4.002u 0)",
        "rrst rst_source rst 200",
        "",
        "xdut vdd 0 ib vcmi vg_p vg_n int_p int_n int_p int_n cm cm buf_p buf_n p1 p2 rst integ1",
        "",
        "* second integrator as the load of the buffers",
        "xinteg2 vdd 0 ib2 vcm2 buf_p buf_n out2_p out2_n rst integ2",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(vectors),
        f"tran 10n {STOP:.4g} 0 20n",
        "wrdata sweep.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", vectors


def main():
    try:
        header, netlist, folder, _ = environment()
        devices = select(flatten(Path(netlist).read_text(), "integ1"))
    except BenchError as error:
        fail(str(error))
    except (OSError, NetlistError) as error:
        fail(f"devices of integ1: {error}")

    text, vectors = deck(header, netlist, devices)
    (folder / "headroom.sp").write_text(text)
    try:
        log = run_ngspice(folder, "headroom.sp")
    except BenchError as error:
        fail(str(error))
    if "error" in log.lower():
        fail("ngspice reported an error, see ngspice.log")

    try:
        columns = read_table(folder / "sweep.txt")
    except (OSError, ValueError) as error:
        fail(str(error))
    missing = [vector for vector in ["time", *vectors] if vector not in columns]
    if missing:
        fail(f"sweep.txt lacks {', '.join(missing)}")
    time = columns["time"]
    start = next((k for k, t in enumerate(time) if t >= SWEEP_START), None)
    if start is None:
        fail("the transient stops before the sweep")

    vds = {d.path: columns[d.vector("vds")] for d in devices}
    vdsat = {d.path: columns[d.vector("vdsat")] for d in devices}
    margin, worst, index = least_margin(vds, vdsat, start)
    swing = min(span(columns["v(int_p)"], start), span(columns["v(int_n)"], start))

    print(f"least margin in {worst} at {time[index] * 1e6:.2f} us")
    print(f"headroom_mv = {margin * 1000:.2f}")
    print(f"swing_mv = {swing * 1000:.2f}")


if __name__ == "__main__":
    main()
