#!/usr/bin/env python3
import os
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nosphase import bend, frontend, inplace  # noqa: E402
from nosphase.bench import BenchError, environment, run_ngspice  # noqa: E402
from nosphase.waveform import read_table  # noqa: E402
from nosphase.bridge import phase_from_charges  # noqa: E402
from supply_shift import CLOCK_PERIOD, DRIVE_RISE, EDGE, PERIOD, PHASES, SETTLED_DEG, SETTLING, SUPPLIES, \
    label, period_charges, reference_rise, supply_phases  # noqa: E402

IBIAS = inplace.IBIAS
# IBIAS steps of the sensitivity, at the low supply, in the drive part and in the impedance part
SCALES = (0.9, 1.1)
MISS_V = 0.01

DRIVE_DECK = """\
phase moved by the drive chains, the bridge and the chopper between the supply ends
.include {header}
.include {netlist}

* the logic's flip-flops drive each chain through 1 kohm with 0.2 ns edges; the chopper's
* outputs are held at VCMI's level, which integ1's virtual grounds take at DC
.subckt path VDD IBIAS DRV_S DRV_B_S REF_S REF_B_S VG_P VG_N VCMI
xbias VDD 0 IBIAS VDD VDD vcm2 bias
xrail VDD 0 IBIAS vdrv VCMI rail
{chains}
.ends path

{copies}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
op
{holds}
save {saves}
tran 0.1n {stop} 0 {max_step}
wrdata drive.dat {saves}
quit
.endc
.end
"""

COPY = """\
* {label}
vdd_{label} vdd_{label} 0 {supply}
ibias_{label} vdd_{label} ibias_{label} {ibias:.6g}
vdrv_{label} drv_{label} 0 pulse(0 {supply} {drive_rise} {edge} {edge} {width} {period})
vdrv_b_{label} drv_b_{label} 0 pulse({supply} 0 {drive_rise} {edge} {edge} {width} {period})
vref_{label} ref_{label} 0 pulse(0 {supply} {ref_rise} {edge} {edge} {width} {period})
vref_b_{label} ref_b_{label} 0 pulse({supply} 0 {ref_rise} {edge} {edge} {width} {period})
xpath_{label} vdd_{label} ibias_{label} drv_{label} drv_b_{label} ref_{label} ref_b_{label} vg_p_{label} vg_n_{label} vcmi_{label} path
vhold_{label} hold_{label} 0 0.5
vmeter_p_{label} vg_p_{label} hold_{label} 0
vmeter_n_{label} vg_n_{label} hold_{label} 0
"""

# the held level is VCMI's at the operating point, set before the transient
HOLD = """\
let level = v(vcmi_{label})
alter vhold_{label} = $&level
echo "vcmi {label} $&level"
"""


def scaled_label(scale, phase):
    """Copy at the low supply with IBIAS times scale."""
    return f"{label(SUPPLIES[0])}_i{scale:.2f}_{phase}".replace(".", "v")


def drive_copies():
    """(name, supply, IBIAS, phase) of every copy: both supplies as drawn, and each IBIAS step at
    the low one."""
    copies = [(label(supply, phase), supply, IBIAS, phase) for supply in SUPPLIES for phase in PHASES]
    copies += [(scaled_label(scale, phase), SUPPLIES[0], IBIAS * scale, phase) for scale in SCALES for phase in PHASES]
    return copies


def drive_deck(header, netlist):
    copies, holds, saves = [], [], []
    for name, supply, ibias, phase in drive_copies():
        copies.append(COPY.format(
            label=name, supply=supply, ibias=ibias, drive_rise=f"{DRIVE_RISE:.6g}",
            ref_rise=f"{reference_rise(phase):.6g}", edge=f"{EDGE:.3g}", width=f"{PERIOD / 2 - EDGE:.6g}",
            period=f"{PERIOD:.6g}"))
        holds.append(HOLD.format(label=name))
        saves += [f"i(vmeter_p_{name})", f"i(vmeter_n_{name})"]
    stop = DRIVE_RISE + (SETTLING + 1.5) * PERIOD
    return DRIVE_DECK.format(header=header, netlist=netlist, chains=frontend.chains("vdrv"), copies="\n".join(copies), holds="".join(holds),
                             saves=" ".join(saves), stop=f"{stop:.6g}", max_step=f"{CLOCK_PERIOD / 25:.6g}")


def settled_shift(phases, ends=SUPPLIES, what="the drive's supply shift"):
    """Phase moved from the first to the second of ends, once it has stopped changing from period to period."""
    low, high = ends
    earlier, last = (phases[high][index] - phases[low][index] for index in (0, 1))
    if abs(last - earlier) > SETTLED_DEG:
        raise RuntimeError(f"{what} still changes by {abs(last - earlier):.2g} deg a period")
    return last


def ibias_phases(table):
    """Decoded phase at each IBIAS step over the last period and over the one before."""
    phases = {}
    for scale in SCALES:
        charges = [period_charges(table, scaled_label(scale, phase), (SETTLING - 1, SETTLING)) for phase in PHASES]
        phases[scale] = [phase_from_charges(q0, q1) for q0, q1 in zip(*charges)]
    return phases


def drive_ibias_step(table):
    """Phase moved in the drive part from IBIAS times the first step to IBIAS times the second."""
    return settled_shift(ibias_phases(table), SCALES, "the drive's IBIAS step")


def impedance_steps(supply, temperature):
    """Steps of the impedance deck at one supply: IBIAS as drawn, and at the low supply each step
    of the sensitivity."""
    scales = (1.0,) + (SCALES if supply == SUPPLIES[0] else ())
    steps = []
    for scale in scales:
        name = f"{label(supply)}_i{scale:.2f}".replace(".", "v")
        before = f"alter ibias = {IBIAS * scale:.6g}\n"
        steps.append((scale, inplace.Step(temperature, name, name, before)))
    return steps


def impedance_deck(header, netlist, supply, steps):
    return inplace.impedance_steps_deck(header, netlist, supply, [step for _, step in steps],
                                        short=inplace.CHOPPED_SHORT)


def impedance_errors(directory, steps):
    """Phase error from integ1's input impedance at each step, from the AC tables."""
    errors = {}
    for scale, step in steps:
        table = read_table(directory / f"ac_{step.label}.dat")
        loaded = table["ip_re"] + 1j * table["ip_im"]
        shorted = table["is_re"] + 1j * table["is_im"]
        errors[scale] = bend.phase_error(loaded, shorted)
    return errors


def run_impedance(header, netlist, directory, supply, temperature):
    steps = impedance_steps(supply, temperature)
    folder = directory / f"impedance_{label(supply)}"
    folder.mkdir(exist_ok=True)
    (folder / "impedance.sp").write_text(impedance_deck(header, netlist, supply, steps))
    log_text = run_ngspice(folder, "impedance.sp")
    names = [step.name for _, step in steps]
    settled, found = inplace.settled_points(log_text, names)
    miss = max(abs(found[name] - settled[name][0]) for name in names)
    if miss > MISS_V:
        raise RuntimeError(f"an operating point at {supply} V misses its settled common mode by {miss * 1e3:.1f} mV")
    drift = max(value for _, value in settled.values())
    if drift > 2:
        raise RuntimeError(f"the common mode at {supply} V still moves by {drift:.1f} mV over 2 us")
    return impedance_errors(folder, steps), settled[names[0]][0]


def figures(drive_shift, errors, drive_step):
    """The printed figures from the drive's supply shift, the impedance errors at each supply and
    scale, and the drive's phase step between the IBIAS steps."""
    low, high = SUPPLIES
    missing = [(supply, scale) for supply in SUPPLIES for scale in ((1.0,) + (SCALES if supply == low else ()))
               if scale not in errors.get(supply, {})]
    if missing:
        raise ValueError(f"no impedance error at {missing}")
    impedance_shift = errors[high][1.0] - errors[low][1.0]
    shift = drive_shift + impedance_shift
    values = {
        "front_end_supply_deg": abs(shift),
        "front_end_signed_deg": shift,
        "drive_shift_deg": drive_shift,
        "impedance_shift_deg": impedance_shift,
    }
    for supply in SUPPLIES:
        values[f"impedance_error_{label(supply)}_deg"] = errors[supply][1.0]
    for scale in (SCALES[0], 1.0, SCALES[1]):
        values[f"impedance_error_ibias_{scale:.1f}_deg".replace(".", "v", 1)] = errors[low][scale]
    percent = 100 * (SCALES[1] - SCALES[0])
    impedance_step = errors[low][SCALES[1]] - errors[low][SCALES[0]]
    values["ibias_drive_deg_per_pct"] = drive_step / percent
    values["ibias_impedance_deg_per_pct"] = impedance_step / percent
    values["ibias_deg_per_pct"] = (drive_step + impedance_step) / percent
    return values


def main():
    header, netlist, directory, _ = environment()
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_TEMP is not set to a temperature; run this bench through signoff") from None

    (directory / "drive.sp").write_text(drive_deck(header, netlist))
    run_ngspice(directory, "drive.sp")
    table = read_table(directory / "drive.dat")
    drive_shift = settled_shift(supply_phases(table))
    drive_step = drive_ibias_step(table)

    errors, common_modes = {}, {}
    for supply in SUPPLIES:
        errors[supply], common_modes[supply] = run_impedance(header, netlist, directory, supply, temperature)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    for name, value in figures(drive_shift, errors, drive_step).items():
        print(f"{name} = {value:.6f}")
    for supply in SUPPLIES:
        print(f"ota1_cm_{label(supply)}_v = {common_modes[supply]:.5f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"front_end_supply: {error}")
