#!/usr/bin/env python3
import argparse
import json
import math
import os
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nosphase import bridge, decode, model, params  # noqa: E402
from nosphase.bench import environment, run_ngspice  # noqa: E402
from nosphase.waveform import crossings, read_table, sample_at  # noqa: E402

PERIOD = 2e-6
CLOCK_PERIOD = 125e-9
RAMP = 10e-6
RESET_RELEASE = 11e-6
ENABLE = 12e-6
LONG_RESET = 1e-3
SETTLING = 32
COUNTED = 128
IBIAS = 5e-6
SELECTION = "selection.json"

HALVES = ("p", "n")
CAP_UNITS = 4
SEGMENTS = 8

DECK = """\
nosphase conversion
.include {header}
.include {netlist}
.include {root}/cells/modulator.spice
.include {control}

* supply ramp through the source impedance of a regulator
vsupply vdd_source 0 pwl(0 0 {ramp} {vdd})
rsupply vdd_source vdd 0.5
vground vss 0 0

* bias current source with its own output impedance
ibias 0 ibias_source pwl(0 0 {ramp} {ibias})
rbias_out ibias_source 0 20meg
rbias ibias_source ibias 1k

* 8 MHz bench clock through 50 ohm
vclock clock_source 0 pulse(0 {vdd} {hold} 1n 1n 61.5n 125n)
rclock clock_source clock 50
vreset reset_source 0 pwl(0 0 {reset} 0 {reset_edge} {vdd})
rreset reset_source rst_n 1k
venable enable_source 0 pwl({enable_wave})
renable enable_source en 1k

xcontrol vdd vss clock rst_n en cmp drv drv_b ref ref_b cmp_clk cmfb_p1 cmfb_p2 int_rst bs bs_valid control
xmod vdd vss ibias drv drv_b ref ref_b cmp_clk cmfb_p1 cmfb_p2 int_rst cmp modulator

.save v(vdd) i(vsupply) v(ibias) v(bs) v(bs_valid) v(cmp_clk) v(xmod.int_p) v(xmod.int_n)
.save v(xmod.drv_o) v(xmod.drvb_o) v(xmod.vcmi)
{bridge_saves}
* reltol of 2e-3 takes 10 % fewer time points and moved the corrected phase by 0.0001 deg
* at tt; a 20 ns step limit moved it by 0.015 deg, so 10 ns stays
.options klu reltol=2e-3
.tran 5n {stop} 0 10n

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata conversion.dat v(vdd) i(vsupply) v(ibias) v(bs) v(bs_valid) v(cmp_clk) v(xmod.int_p) v(xmod.int_n)
{segment_fits}
{cap_prints}
quit
.endc
.end
"""


def resistor(name):
    return f"@r.xmod.xbridge.x{name}.rsky130_fd_pr__res_generic_po[i]"


def segments(kind, half):
    """Name and terminal vectors of each segment of one bridge resistor, kind rs or rp."""
    if kind == "rs":
        drive = "v(xmod.drv_o)" if half == "p" else "v(xmod.drvb_o)"
        start, end = drive, f"v(xmod.xbridge.s_{half})"
    else:
        start, end = f"v(xmod.xbridge.x_{half})", "v(xmod.vcmi)"
    nodes = [start] + [f"v(xmod.xbridge.{kind}_{half}{index})" for index in range(1, SEGMENTS)] + [end]
    return [(f"{kind}_{half}{index}", nodes[index], nodes[index + 1]) for index in range(SEGMENTS)]


def bridge_nodes(half):
    """Name and terminal vectors of every resistor segment of a half."""
    return segments("rs", half) + segments("rp", half)


# ngspice does the sums, since the vectors of 32 segments would fill a large table
SEGMENT_FIT = params.RESISTOR_FIT + """\
echo "segment {name} $&fit_r $&fit_left"
"""


def capacitor(name, unit):
    return f"@c.xmod.xbridge.x{name}{unit}.c1[capacitance]"


def ground_capacitor(name):
    return f"@c.xmod.xbridge.{name}[capacitance]"


def node_capacitors(kind, half):
    """Names of the capacitors to ground on each node of one resistor's segments, S and X
    with their bottom plates and wiring."""
    nodes = [[f"csub_{kind}_{half}{index}"] for index in range(SEGMENTS + 1)]
    if kind == "rs":
        nodes[-1].append(f"cw_s_{half}")
    else:
        nodes[0] += [f"cbottom_{half}", f"cw_x_{half}"]
    return nodes


def enable_wave(restart, hold=0.0):
    """EN as pwl points: high from ENABLE after the hold, and for a restart low again for
    ten periods."""
    rise = 1e-9
    enable = ENABLE + hold
    points = [(0, 0), (enable, 0), (enable + rise, 1)]
    if restart:
        fall = enable + 40 * PERIOD
        again = fall + 10 * PERIOD
        points += [(fall, 1), (fall + rise, 0), (again, 0), (again + rise, 1)]
    return points


def write_deck(directory, header, netlist, vdd, restart, hold=0.0):
    resistors = [entry for half in HALVES for entry in bridge_nodes(half)]
    voltages = list(dict.fromkeys(vector for _, plus, minus in resistors for vector in (plus, minus)))
    bridge_saves = "\n".join(f".save {vector}" for vector in voltages + [resistor(name) for name, _, _ in resistors])
    segment_fits = "".join(SEGMENT_FIT.format(name=name, plus=plus, minus=minus, current=resistor(name))
                           for name, plus, minus in resistors)
    prints = [capacitor(f"c{kind}_{half}", unit)
              for half in HALVES for kind in ("s", "p") for unit in range(CAP_UNITS)]
    prints += [ground_capacitor(name) for half in HALVES for kind in ("rs", "rp")
               for node in node_capacitors(kind, half) for name in node]
    cap_prints = "\n".join(f"print {name}" for name in prints)
    wave = enable_wave(restart, hold)
    stop = wave[-1][0] + (2 + SETTLING + COUNTED + 1) * PERIOD
    deck = DECK.format(
        header=header, netlist=netlist, root=ROOT, control=directory / "control.inc",
        ramp=RAMP, vdd=vdd, ibias=IBIAS, hold=hold,
        reset=RESET_RELEASE + hold, reset_edge=RESET_RELEASE + hold + 1e-9,
        enable_wave=" ".join(f"{time:.9g} {level * vdd:.6g}" for time, level in wave),
        stop=f"{stop:.9g}", bridge_saves=bridge_saves, segment_fits=segment_fits,
        cap_prints=cap_prints)
    (directory / "conversion.sp").write_text(deck)
    return wave


def element_values(log_text):
    """Bridge elements of this very run from the ngspice log: resistor segments from their v/i
    fits, capacitors from their printed values.

    Returns, for each half, the series and parallel ladders and Cs and Cp as
    nosphase.bridge.segmented_halves_phase_deg takes them.
    """
    capacitance, fits = {}, {}
    for line in log_text.splitlines():
        if "[capacitance]" in line and "=" in line:
            key, _, number = line.partition("=")
            capacitance[key.strip()] = float(number)
        fields = line.split()
        if len(fields) == 4 and fields[0] == "segment":
            fits[fields[1]] = (float(fields[2]), float(fields[3]))

    def logged(name):
        if name not in capacitance:
            raise RuntimeError(f"{name} is missing from the ngspice log")
        return capacitance[name]

    def segment_resistance(name):
        if name not in fits:
            raise RuntimeError(f"no fit of segment {name} in the ngspice log")
        resistance, left = fits[name]
        if not (math.isfinite(resistance) and math.isfinite(left)) or resistance == 0:
            raise RuntimeError(f"no current through {name}")
        if left > 1e-3:
            raise RuntimeError(f"{name} is not a linear resistor in this run")
        return abs(resistance)

    halves = []
    for half in HALVES:
        ladders = {}
        for kind in ("rs", "rp"):
            resistances = [segment_resistance(name) for name, _, _ in segments(kind, half)]
            nodes = [sum(logged(ground_capacitor(name)) for name in node) for node in node_capacitors(kind, half)]
            ladders[kind] = (resistances, nodes)
        cs, cp = (sum(logged(capacitor(f"c{kind}_{half}", unit)) for unit in range(CAP_UNITS)) for kind in ("s", "p"))
        halves.append((ladders["rs"], cs, ladders["rp"], cp))
    return halves


def conversion_window(table, vdd, start):
    """The counted bits after `start` and one integrator sample per bit, plus one."""
    time = table["time"]
    valid = crossings(time, table["v(bs_valid)"], vdd / 2, rising=True)
    valid = valid[valid > start]
    if valid.size < SETTLING + COUNTED:
        raise RuntimeError(f"only {valid.size} bits after {start * 1e6:.1f} us, need {SETTLING + COUNTED}")
    counted = valid[SETTLING:SETTLING + COUNTED]
    bits = (sample_at(time, table["v(bs)"], counted + CLOCK_PERIOD / 2) > vdd / 2).astype(int)
    strobes = crossings(time, table["v(cmp_clk)"], vdd / 2, rising=True)
    chosen = strobes[decode.bracketing_strobes(counted, strobes)]
    differential = table["v(xmod.int_p)"] - table["v(xmod.int_n)"]
    samples = sample_at(time, differential, chosen)
    return bits, samples, (chosen[0], chosen[-1])


def average_power(table, first, last):
    """Mean power from VDD and into IBIAS between two times, integrated over the uneven steps."""
    if not last > first:
        raise RuntimeError(f"the power window {first * 1e6:.3f} to {last * 1e6:.3f} us is empty")
    time = table["time"]
    window = (time >= first) & (time <= last)
    if np.count_nonzero(window) < 2 or time[0] > first or time[-1] < last:
        raise RuntimeError(f"the run does not cover {first * 1e6:.3f} to {last * 1e6:.3f} us")
    supply = -table["i(vsupply)"][window] * table["v(vdd)"][window]
    bias = table["v(ibias)"][window] * IBIAS
    return float(np.trapezoid(supply + bias, time[window]) / (time[window][-1] - time[window][0]))


def idle_window(wave):
    """From two periods after EN falls to its rise again, in a restart's EN wave."""
    levels = [level for _, level in wave]
    falls = [index for index in range(1, len(wave)) if levels[index - 1] == 1 and levels[index] == 0]
    if not falls:
        raise RuntimeError("EN never falls in this run")
    fall = wave[falls[-1]][0]
    again = next((at for at, level in wave[falls[-1]:] if level == 1), None)
    if again is None:
        raise RuntimeError("EN does not rise again after it falls")
    return fall + 2 * PERIOD, again


def analyse(table, vdd, start, log_text):
    """Figures of one conversion from the table and log that ngspice left."""
    bits, samples, (first, last) = conversion_window(table, vdd, start)
    bridge_phase = bridge.segmented_halves_phase_deg(element_values(log_text))
    decoded = decode.phase(bits)
    corrected = decode.corrected_phase(bits, samples)

    time = table["time"]
    window = (time >= first) & (time <= last)
    power = average_power(table, first, last)
    outputs = np.concatenate([table["v(xmod.int_p)"][window], table["v(xmod.int_n)"][window]])
    swing = float(outputs.max() - outputs.min())

    return {
        "bits_counted": bits.size,
        "bit_average": bits.mean(),
        "bridge_phase_deg": bridge_phase,
        "decoded_phase_deg": decoded,
        "phase_error_deg": decode.phase_error(decoded, bridge_phase),
        "corrected_phase_deg": corrected,
        "corrected_error_deg": decode.phase_error(corrected, bridge_phase),
        "power_uw": power * 1e6,
        "swing_mv": swing * 1e3,
    }


def agreement(header, netlist, directory, vdd, corrected):
    """The model at this run's corner and temperature, its parameters from block simulations
    made here with the front end through the rail, against the transistors' state-corrected
    phase."""
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise RuntimeError("SIGNOFF_TEMP is not set to a number; run this bench through signoff") from None
    parameters = params.block_parameters(header, netlist, directory / "blocks", vdd, [temperature])[temperature]
    folder = directory / "model"
    folder.mkdir(exist_ok=True)
    bits, samples = model.run(parameters, folder, settling=SETTLING, counted=COUNTED)
    phase = decode.corrected_phase(bits, samples)
    return {"model_corrected_phase_deg": phase, "agreement_deg": decode.phase_error(phase, corrected),
            "model_drive_lag_ps": parameters.drive_lag * 1e12, **replay_agreement(parameters, directory)}


def transistor_selection(table, vdd, start):
    """Every bit from the conversion's start to the end of the counted window, and the
    counted window's integrator samples."""
    time = table["time"]
    valid = crossings(time, table["v(bs_valid)"], vdd / 2, rising=True)
    valid = valid[valid > start][:SETTLING + COUNTED]
    if valid.size < SETTLING + COUNTED:
        raise RuntimeError(f"only {valid.size} bits after {start * 1e6:.1f} us, need {SETTLING + COUNTED}")
    bits = (sample_at(time, table["v(bs)"], valid + CLOCK_PERIOD / 2) > vdd / 2).astype(int)
    _, samples, _ = conversion_window(table, vdd, start)
    return bits, samples


def save_selection(path, bits, samples):
    path.write_text(json.dumps({"bits": [int(bit) for bit in bits], "samples": [float(value) for value in samples]}))


def read_selection(path):
    """The transistors' bits from the start and their window samples, as save_selection wrote them."""
    try:
        record = json.loads(path.read_text())
        bits = np.asarray(record["bits"], dtype=float)
        samples = np.asarray(record["samples"], dtype=float)
    except (OSError, ValueError, TypeError, KeyError) as error:
        raise RuntimeError(f"the transistors' selection in {path} is not readable: {error}") from None
    if bits.shape != (SETTLING + COUNTED,) or not np.all((bits == 0) | (bits == 1)):
        raise RuntimeError(f"{path} does not hold {SETTLING + COUNTED} bits of 0 and 1")
    if samples.shape != (COUNTED + 1,) or not np.all(np.isfinite(samples)):
        raise RuntimeError(f"{path} does not hold {COUNTED + 1} integrator samples")
    return bits.astype(int), samples


def replay_agreement(parameters, directory):
    """The model driven by the transistors' own selection from reset, against the transistors,
    by the charge left on the first integrator over the counted window."""
    bits, samples = read_selection(directory / SELECTION)
    folder = directory / "replay"
    folder.mkdir(exist_ok=True)
    counted, replayed = model.run(parameters, folder, settling=SETTLING, counted=COUNTED, replay=bits)

    # each run's charge over its own charge per period, then the decoder's map, so that the
    # model's charge scale, which the phase does not see, stays out
    return {"agreement_replay_deg": abs(model.replay_difference_deg(counted, replayed, samples))}


def main():
    parser = argparse.ArgumentParser(description="one whole conversion of the transistor modulator")
    parser.add_argument("--restart", action="store_true", help="convert, drop EN for ten periods, convert again")
    parser.add_argument("--long-reset", action="store_true",
                        help=f"hold RST_N low with CLK stopped for {LONG_RESET * 1e3:g} ms before converting")
    options = parser.parse_args()

    header, netlist, directory, vdd = environment()

    # ngspice lowers the case of d_cosim's path, so the image is linked into the run folder
    image = ROOT / "build" / "rtl" / "conversion_control.vvp"
    if not image.exists():
        raise RuntimeError(f"{image} is missing; build it with make rtl-vvp")
    link = directory / "build" / "rtl" / image.name
    link.parent.mkdir(parents=True, exist_ok=True)
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(image)
    control = (ROOT / "benches" / "control.inc").read_text().replace("$ROOT", ".")
    (directory / "control.inc").write_text(control)
    hold = LONG_RESET if options.long_reset else 0.0
    wave = write_deck(directory, header, netlist, vdd, options.restart, hold)
    log_text = run_ngspice(directory, "conversion.sp")
    table = read_table(directory / "conversion.dat")
    figures = analyse(table, vdd, wave[-1][0], log_text)
    save_selection(directory / SELECTION, *transistor_selection(table, vdd, wave[-1][0]))
    if options.restart:
        figures["idle_power_uw"] = average_power(table, *idle_window(wave)) * 1e6
    figures.update(agreement(header, netlist, directory, vdd, figures["corrected_phase_deg"]))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = cpu.ru_utime + cpu.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"conversion: {error}")
