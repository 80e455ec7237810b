#!/usr/bin/env python3
import argparse
import math
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from nosphase import bridge, frontend  # noqa: E402
from nosphase.bench import environment, run_ngspice  # noqa: E402
from nosphase.waveform import integral, read_table  # noqa: E402
from supply_shift import CLOCK_PERIOD, DRIVE_RISE, EDGE, PERIOD, PHASES, SETTLED_DEG, period_charges, \
    reference_rise  # noqa: E402

RIPPLE_MHZ = (1, 2, 4, 8)
QUADRATURES = (0, 90)
AMPLITUDE_MV = 5.0
SETTLING = 4

DECK = """\
{title}
.include {header}
.include {netlist}

* bias diode, rail, chains, bridge and chopper into virtual grounds held at VCMI; the logic's
* flip-flops run on VDD and drive each chain through 1 kohm with 0.2 ns edges
.subckt path VDD VDRV_IN DRV_U DRV_B_U REF_U REF_B_U VG_P VG_N VCMI
ibias VDD ibias 5u
xbias VDD 0 ibias VDD VDD vcm2 bias
xrail VDD 0 ibias vdrv_rail VCMI rail
bdrv drv_s 0 v = v(DRV_U) * v(VDD)
bdrv_b drv_b_s 0 v = v(DRV_B_U) * v(VDD)
bref ref_s 0 v = v(REF_U) * v(VDD)
bref_b ref_b_s 0 v = v(REF_B_U) * v(VDD)
{chains}
.ends path

* unit logic levels, scaled by each copy's own VDD
vdrv_u drv_u 0 pulse(0 1 {drive_rise} {edge} {edge} {width} {period})
vdrv_b_u drv_b_u 0 pulse(1 0 {drive_rise} {edge} {edge} {width} {period})
vref0_u ref0_u 0 pulse(0 1 {ref0_rise} {edge} {edge} {width} {period})
vref0_b_u ref0_b_u 0 pulse(1 0 {ref0_rise} {edge} {edge} {width} {period})
vref1_u ref1_u 0 pulse(0 1 {ref1_rise} {edge} {edge} {width} {period})
vref1_b_u ref1_b_u 0 pulse(1 0 {ref1_rise} {edge} {edge} {width} {period})

{copies}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save {saves}
tran 0.1n {stop} 0 {max_step}
wrdata {table} {saves}
quit
.endc
.end
"""

# the rail copy feeds the chains from its own rail; the ideal copy keeps the rail for VCMI and
# feeds the chains from a source at the level that the rail copy averaged
COPY = """\
* {label}
vdd_{label} vdd_{label} 0 {supply}{ripple}
{rail_source}xpath_{label} vdd_{label} {vdrv} drv_u drv_b_u ref{phase}_u ref{phase}_b_u vg_p_{label} vg_n_{label} vcmi_{label} path
vmeter_p_{label} vg_p_{label} vcmi_{label} 0
vmeter_n_{label} vg_n_{label} vcmi_{label} 0
"""


def label(case, phase):
    return f"{case}_{phase}"


def ripple_cases():
    """Name, frequency in Hz and phase in degrees of every ripple case."""
    return [(f"r{mhz}m{quadrature}", mhz * 1e6, quadrature) for mhz in RIPPLE_MHZ for quadrature in QUADRATURES]


def copy_text(case, phase, supply, ripple=None, ideal_level=None):
    name = label(case, phase)
    ripple_text = ""
    if ripple is not None:
        frequency, quadrature, amplitude = ripple
        ripple_text = f" sin({supply} {amplitude:.6g} {frequency:.6g} 0 0 {quadrature})"
    if ideal_level is None:
        rail_source, vdrv = "", f"xpath_{name}.vdrv_rail"
    else:
        rail_source, vdrv = f"vrail_{name} rail_{name} 0 {ideal_level:.9g}\n", f"rail_{name}"
    return COPY.format(label=name, supply=supply, ripple=ripple_text, rail_source=rail_source, vdrv=vdrv,
                       phase=phase)


def deck_text(title, header, netlist, copies, saves, table):
    stop = DRIVE_RISE + (SETTLING + 1.5) * PERIOD
    return DECK.format(title=title, header=header, netlist=netlist, chains=frontend.chains("VDRV_IN"), copies="\n".join(copies),
                       saves=" ".join(saves), table=table, stop=f"{stop:.6g}", max_step=f"{CLOCK_PERIOD / 25:.6g}",
                       drive_rise=f"{DRIVE_RISE:.6g}", ref0_rise=f"{reference_rise(0):.6g}",
                       ref1_rise=f"{reference_rise(1):.6g}", edge=f"{EDGE:.3g}",
                       width=f"{PERIOD / 2 - EDGE:.6g}", period=f"{PERIOD:.6g}")


def meter_saves(name):
    return [f"i(vmeter_p_{name})", f"i(vmeter_n_{name})"]


def rail_deck(header, netlist, supply, amplitude_mv):
    copies, saves = [], []
    for phase in PHASES:
        copies.append(copy_text("quiet", phase, supply))
        saves += meter_saves(label("quiet", phase)) + [f"v(xpath_{label('quiet', phase)}.vdrv_rail)"]
    for case, frequency, quadrature in ripple_cases():
        for phase in PHASES:
            copies.append(copy_text(case, phase, supply, (frequency, quadrature, amplitude_mv * 1e-3)))
            saves += meter_saves(label(case, phase))
    return deck_text("phase moved by supply ripple through the rail", header, netlist, copies, saves, "rail.dat")


def ideal_deck(header, netlist, supply, level):
    copies, saves = [], []
    for phase in PHASES:
        copies.append(copy_text("ideal", phase, supply, ideal_level=level))
        saves += meter_saves(label("ideal", phase))
    return deck_text("chains on an ideal rail at the rail's own level", header, netlist, copies, saves, "ideal.dat")


def case_phases(table, case):
    """Decoded phase of a case over the last period and over the one before."""
    charges = [period_charges(table, label(case, phase), (SETTLING - 1, SETTLING)) for phase in PHASES]
    return [bridge.phase_from_charges(q0, q1) for q0, q1 in zip(*charges)]


def settled(phases, what):
    """Last of two successive period values, once they agree within SETTLED_DEG."""
    earlier, last = phases
    if abs(last - earlier) > SETTLED_DEG:
        raise RuntimeError(f"{what} still changes by {abs(last - earlier):.2g} deg a period")
    return last


def settled_move(phases, reference, what):
    """Settled difference of two cases' period phases; a drift that both share cancels."""
    return settled([case - base for case, base in zip(phases, reference)], what)


def rail_level(table):
    """Mean of the rail over the last period of both quiet copies."""
    start = DRIVE_RISE + (SETTLING + 0.25) * PERIOD
    levels = [integral(table["time"], table[f"v(xpath_{label('quiet', phase)}.vdrv_rail)"], start, start + PERIOD)
              / PERIOD for phase in PHASES]
    return sum(levels) / len(levels)


def ripple_moves(table):
    """Settled phase moved in each ripple case against the quiet copies, in deg."""
    quiet = case_phases(table, "quiet")
    return {case: settled_move(case_phases(table, case), quiet, f"the move in ripple case {case}")
            for case, _, _ in ripple_cases()}


def sensitivity_from_moves(moves, amplitude_mv):
    """Worst phase moved per mV of ripple at each frequency, over its phase to the drive.

    The two quadrature cases give the two components of the move, so their root sum square
    is its amplitude over every ripple phase.
    """
    if not amplitude_mv > 0:
        raise ValueError(f"ripple amplitude {amplitude_mv!r} mV is not positive")
    missing = [case for case, _, _ in ripple_cases() if case not in moves]
    if missing:
        raise ValueError(f"no move for ripple cases {', '.join(missing)}")
    return {mhz: math.hypot(*(moves[f"r{mhz}m{quadrature}"] for quadrature in QUADRATURES)) / amplitude_mv
            for mhz in RIPPLE_MHZ}


def ripple_sensitivity(table, amplitude_mv):
    return sensitivity_from_moves(ripple_moves(table), amplitude_mv)


def write_moves(path, moves, amplitude_mv):
    lines = ["# phase moves in deg written by benches/rail.py --moves",
             f"amplitude_mv {amplitude_mv:.6g}"] + [f"{case} {move:.9g}" for case, move in moves.items()]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_moves(path):
    """Amplitude and per-case moves that write_moves recorded; a garbled line fails."""
    amplitude, moves = None, {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            name, value = fields
            value = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: expected a name and a number, not {line!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {value!r} is not a finite number")
        if name == "amplitude_mv":
            amplitude = value
        else:
            moves[name] = value
    if amplitude is None:
        raise ValueError(f"{path}: no amplitude_mv line")
    return amplitude, moves


def main():
    parser = argparse.ArgumentParser(description="ripple and rail-load phase moves through the drive rail")
    parser.add_argument("--amplitude-mv", type=float, default=AMPLITUDE_MV)
    parser.add_argument("--moves", help="also write each ripple case's phase move to this file")
    args = parser.parse_args()
    if not args.amplitude_mv > 0:
        raise ValueError(f"ripple amplitude {args.amplitude_mv!r} mV is not positive")
    header, netlist, directory, supply = environment()

    (directory / "rail.sp").write_text(rail_deck(header, netlist, supply, args.amplitude_mv))
    run_ngspice(directory, "rail.sp")
    table = read_table(directory / "rail.dat")
    level = rail_level(table)
    moves = ripple_moves(table)
    sensitivity = sensitivity_from_moves(moves, args.amplitude_mv)
    if args.moves:
        write_moves(args.moves, moves, args.amplitude_mv)
    quiet = case_phases(table, "quiet")

    (directory / "ideal.sp").write_text(ideal_deck(header, netlist, supply, level))
    run_ngspice(directory, "ideal.sp")
    ideal = case_phases(read_table(directory / "ideal.dat"), "ideal")
    load = settled_move(quiet, ideal, "the rail's load")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"ripple_deg_per_mv = {max(sensitivity.values()):.6f}")
    for mhz, value in sensitivity.items():
        print(f"ripple_{mhz}mhz_deg_per_mv = {value:.6f}")
    print(f"rail_load_deg = {abs(load):.6f}")
    print(f"phase_deg = {quiet[-1]:.6f}")
    print(f"ideal_phase_deg = {ideal[-1]:.6f}")
    print(f"vdrv_v = {level:.4f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"rail: {error}")
