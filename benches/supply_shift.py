#!/usr/bin/env python3
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nosphase import bridge, frontend  # noqa: E402
from nosphase.bench import environment, run_ngspice  # noqa: E402
from nosphase.waveform import crossings, integral, read_table  # noqa: E402

SUPPLIES = (1.62, 1.98)
PHASES = (0, 1)
PERIOD = 2e-6
CLOCK_PERIOD = 125e-9
EDGE = 0.2e-9
DRIVE_RISE = 0.5e-6
SETTLING = 6
SETTLED_DEG = 1e-4

DECK = """\
phase moved by the drive and the chopper between the supply ends
.include {header}
.include {netlist}

* bias diode and rail, drive and reference chains, bridge and chopper into held virtual grounds;
* the logic's flip-flops drive each chain through 1 kohm with 0.2 ns edges
.subckt path VDD VCMI DRV_S DRV_B_S REF_S REF_B_S VG_P VG_N
ibias VDD ibias 5u
xbias VDD 0 ibias VDD VDD vcm2 bias
xrail VDD 0 ibias vdrv VCMI rail
{chains}
.ends path

{copies}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
op
{statics}
save {saves}
tran 0.1n {stop} 0 {max_step}
wrdata supply_shift.dat {saves}
quit
.endc
.end
"""

COPY = """\
* {label}
vdd_{label} vdd_{label} 0 {supply}
vdrv_{label} drv_{label} 0 pulse(0 {supply} {drive_rise} {edge} {edge} {width} {period})
vdrv_b_{label} drv_b_{label} 0 pulse({supply} 0 {drive_rise} {edge} {edge} {width} {period})
vref_{label} ref_{label} 0 pulse(0 {supply} {ref_rise} {edge} {edge} {width} {period})
vref_b_{label} ref_b_{label} 0 pulse({supply} 0 {ref_rise} {edge} {edge} {width} {period})
xpath_{label} vdd_{label} vcmi_{label} drv_{label} drv_b_{label} ref_{label} ref_b_{label} vg_p_{label} vg_n_{label} path
vmeter_p_{label} vg_p_{label} vcmi_{label} 0
vmeter_n_{label} vg_n_{label} vcmi_{label} 0
"""

# the chopper's straight path and both drive output devices, each at 1 and 2 mV from VCMI or the
# rail, whose levels an unloaded rail sets through ideal buffers; the difference of the two currents
# leaves out the leakage of the devices that are off
STATIC = """\
* {label} static resistances
vdd_s{label} vdd_s{label} 0 {supply}
ibias_s{label} vdd_s{label} ibias_s{label} 5u
xbias_s{label} vdd_s{label} 0 ibias_s{label} vdd_s{label} vdd_s{label} vcm2_s{label} bias
xrail_s{label} vdd_s{label} 0 ibias_s{label} rail_s{label} vcmi_rail_s{label} rail
evdrv_s{label} vdrv_s{label} 0 rail_s{label} 0 1
evcmi_s{label} vcmi_s{label} 0 vcmi_rail_s{label} 0 1
{points}
"""

STATIC_POINT = """\
vin_s{label}_{step} in_s{label}_{step} vcmi_s{label} {step}m
xchopper_s{label}_{step} vdd_s{label} 0 in_s{label}_{step} vcmi_s{label} out_s{label}_{step} vcmi_s{label} vdrv_s{label} 0 chopper
vout_s{label}_{step} out_s{label}_{step} vcmi_s{label} 0
xdrive_up{label}_{step} vdd_s{label} 0 vdrv_s{label} vdd_s{label} up_s{label}_{step} drive
vup_s{label}_{step} vdrv_s{label} up_s{label}_{step} {step}m
xdrive_down{label}_{step} vdd_s{label} 0 vdrv_s{label} 0 down_s{label}_{step} drive
vdown_s{label}_{step} down_s{label}_{step} 0 {step}m
"""

STATIC_PRINT = """\
let chopper_{label} = 1e-3 / (i(vout_s{label}_2) - i(vout_s{label}_1))
let up_{label} = 1e-3 / (i(vup_s{label}_1) - i(vup_s{label}_2))
let down_{label} = 1e-3 / (i(vdown_s{label}_1) - i(vdown_s{label}_2))
let drive_{label} = (up_{label} + down_{label}) / 2
echo "static {label} $&chopper_{label} $&drive_{label}"
"""


def label(supply, phase=None):
    text = f"{supply:.2f}".replace(".", "v")
    return text if phase is None else f"{text}_{phase}"


def reference_rise(phase):
    """REF rises one clock before the drive for phi0 and one clock after it for phi1."""
    return DRIVE_RISE + (CLOCK_PERIOD if phase else -CLOCK_PERIOD)


def write_deck(directory, header, netlist):
    copies, statics, prints, saves = [], [], [], []
    for supply in SUPPLIES:
        for phase in PHASES:
            name = label(supply, phase)
            copies.append(COPY.format(
                label=name, supply=supply, drive_rise=f"{DRIVE_RISE:.6g}", ref_rise=f"{reference_rise(phase):.6g}",
                edge=f"{EDGE:.3g}", width=f"{PERIOD / 2 - EDGE:.6g}", period=f"{PERIOD:.6g}"))
            saves += [f"i(vmeter_p_{name})", f"i(vmeter_n_{name})"]
        name = label(supply)
        points = "".join(STATIC_POINT.format(label=name, step=step) for step in (1, 2))
        statics.append(STATIC.format(label=name, supply=supply, points=points))
        prints.append(STATIC_PRINT.format(label=name))
    saves += edge_saves()
    stop = DRIVE_RISE + (SETTLING + 1.5) * PERIOD
    deck = DECK.format(header=header, netlist=netlist, chains=frontend.chains("vdrv"), copies="\n".join(copies + statics),
                       statics="\n".join(prints), saves=" ".join(saves), stop=f"{stop:.6g}",
                       max_step=f"{CLOCK_PERIOD / 25:.6g}")
    (directory / "supply_shift.sp").write_text(deck)


def static_resistances(log_text):
    """Chopper and drive resistance for each supply, from the 'static' lines of the log."""
    found = {}
    for line in log_text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "static":
            found[fields[1]] = (float(fields[2]), float(fields[3]))
    missing = [label(supply) for supply in SUPPLIES if label(supply) not in found]
    if missing:
        raise RuntimeError(f"no static resistances for {', '.join(missing)} in the ngspice log")
    return {supply: found[label(supply)] for supply in SUPPLIES}


def period_charges(table, name, periods):
    """Charge into the virtual grounds, p less n, over each of the given drive periods."""
    time = table["time"]
    current = table[f"i(vmeter_p_{name})"] - table[f"i(vmeter_n_{name})"]
    # windows start mid-period, clear of every drive and reference edge
    starts = [DRIVE_RISE + (period + 0.25) * PERIOD for period in periods]
    return [integral(time, current, start, start + PERIOD) for start in starts]


def supply_phases(table):
    """Decoded phase at each supply over the last period and over the one before."""
    phases = {}
    for supply in SUPPLIES:
        charges = [period_charges(table, label(supply, phase), (SETTLING - 1, SETTLING)) for phase in PHASES]
        phases[supply] = [bridge.phase_from_charges(q0, q1) for q0, q1 in zip(*charges)]
    return phases


def settled_shift(phases):
    """Phase moved between the supply ends, once it has stopped changing from period to period."""
    low, high = SUPPLIES
    earlier, last = (abs(phases[high][index] - phases[low][index]) for index in (0, 1))
    if abs(last - earlier) > SETTLED_DEG:
        raise RuntimeError(f"the supply shift still changes by {abs(last - earlier):.2g} deg a period")
    return last


def worst_chopper(resistances):
    """The chopper's larger resistance of the two supply ends."""
    return max(resistances[supply][0] for supply in SUPPLIES)


EDGE_NODES = ("drv_o", "drvb_o", "ref_o", "refb_o")


def edge_saves():
    """Chain outputs and the rail of each supply's phi0 copy."""
    return [f"v(xpath_{label(supply, 0)}.{node})" for supply in SUPPLIES for node in EDGE_NODES + ("vdrv",)]


def edge_times(table, supply):
    """Rise and fall of each chain output at half the rail, and the rail's mean and dip, over the
    last settled period of the supply's phi0 copy; times from the drive's rise in that period."""
    time = table["time"]
    # a quarter period early, so that no edge lies on the window's ends
    rise = DRIVE_RISE + (SETTLING - 1) * PERIOD
    start, stop = rise - PERIOD / 4, rise + 3 * PERIOD / 4
    rail = table[f"v(xpath_{label(supply, 0)}.vdrv)"]
    inside = (time >= start) & (time <= stop)
    mean = integral(time, rail, start, stop) / PERIOD
    found = {"vdrv": mean, "dip": mean - float(np.min(rail[inside]))}
    for node in EDGE_NODES:
        values = table[f"v(xpath_{label(supply, 0)}.{node})"]
        for rising, name in ((True, "rise"), (False, "fall")):
            edges = [moment for moment in crossings(time, values, mean / 2, rising) if start <= moment < stop]
            if len(edges) != 1:
                raise RuntimeError(f"{node} at {supply} V {name}s {len(edges)} times in the settled period")
            found[f"{node}_{name}"] = edges[0] - rise
    return found


def edge_figures(table):
    """Edge moves between the supply ends in ps, and the rail's level and dip at each end.
    The drive's crossing is the mean of DRV's and DRV_B's opposite edges, and the chopper's the
    mean of REF's and REF_B's; the skew move is the drive's less the chopper's."""
    low, high = (edge_times(table, supply) for supply in SUPPLIES)
    moves = {key: (high[key] - low[key]) * 1e12 for key in low if key not in ("vdrv", "dip")}
    drive = (moves["drv_o_rise"] + moves["drvb_o_fall"] + moves["drv_o_fall"] + moves["drvb_o_rise"]) / 4
    chopper = (moves["ref_o_rise"] + moves["refb_o_fall"] + moves["ref_o_fall"] + moves["refb_o_rise"]) / 4
    figures = {f"edge_move_{key}_ps": value for key, value in moves.items()}
    figures.update({"drive_crossing_move_ps": drive, "chopper_crossing_move_ps": chopper,
                    "skew_move_ps": drive - chopper})
    for supply, found in zip(SUPPLIES, (low, high)):
        figures[f"vdrv_{label(supply)}_v"] = found["vdrv"]
        figures[f"vdrv_dip_{label(supply)}_mv"] = found["dip"] * 1e3
    return figures


def main():
    header, netlist, directory, _ = environment()
    write_deck(directory, header, netlist)
    log_text = run_ngspice(directory, "supply_shift.sp")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    table = read_table(directory / "supply_shift.dat")
    phases = supply_phases(table)
    shift = settled_shift(phases)
    edges = edge_figures(table)
    resistances = static_resistances(log_text)
    print(f"supply_shift_deg = {shift:.6f}")
    for supply in SUPPLIES:
        print(f"phase_{label(supply)}_deg = {phases[supply][-1]:.6f}")
    for supply in SUPPLIES:
        chopper, drive = resistances[supply]
        print(f"chopper_{label(supply)}_ohm = {chopper:.2f}")
        print(f"drive_{label(supply)}_ohm = {drive:.2f}")
    print(f"chopper_ohm = {worst_chopper(resistances):.2f}")
    for name, value in edges.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"supply_shift: {error}")
