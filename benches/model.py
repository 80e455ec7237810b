#!/usr/bin/env python3
import dataclasses
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nosphase import bridge, decode, inplace, model, params, resolution, trim  # noqa: E402
from nosphase.bench import environment, run_ngspice  # noqa: E402
from nosphase.netlist import elements  # noqa: E402
from nosphase.noise import TAIL, block_net, input_power, members, pair  # noqa: E402
from nosphase.waveform import read_raw  # noqa: E402

# the trim points, the one-point trim, the resolution's temperature and both ends
TEMPERATURES = (-40, -35, 0, 25, 27, 65, 105, 125)

# the input impedance and the front end through the rail are simulated at four temperatures
# and taken from the cubic through them at the rest. Against all eight simulated at tt, the
# impedance's cubic moved trim_error_c by 0.0002 C and no temperature's trim error by more than
# 0.001 C; the drive lag's cubic misses by up to 9 ps at 0 and 65 C, which moved trim_error_c
# by 0.002 C and one temperature's trim error by 0.036 C
IMPEDANCE_TEMPERATURES = (-40, 27, 105, 125)
SUPPLY_ENDS = (1.62, 1.98)
RESOLUTION_C = 27

# a 10 ms record of the model costs about 7 CPU-s, so each point runs 1024 counted periods
# and is decoded by the state-corrected average, within 1e-5 deg of a 10 ms sinc2 record
SETTLING = 32
COUNTED = 1024

# ota1's noise to 100 kHz; past it the last point stands for the white noise
NOISE_SWEEP = "dec 10 0.1 100k"


def supplies(vdd):
    return sorted({*SUPPLY_ENDS, vdd})


def block_runs(header, netlist, directory, vdd):
    """Parameters at every supply and temperature. The first integrator's input impedance is
    simulated at the corner's supply and at IMPEDANCE_TEMPERATURES only, and used at every
    supply; the drive, chopper, delays and bridge are simulated at each supply, and the front
    end through the rail at each supply and IMPEDANCE_TEMPERATURES."""
    found = {}
    for supply in supplies(vdd):
        found[supply] = params.block_parameters(header, netlist, directory / f"params_{supply:.2f}", supply,
                                                TEMPERATURES, impedance=False,
                                                rail_temperatures=IMPEDANCE_TEMPERATURES)
    simulated = params.input_impedances(header, netlist, directory / f"params_{vdd:.2f}", vdd, IMPEDANCE_TEMPERATURES)
    impedance = params.interpolated_impedances(simulated, TEMPERATURES)
    for supply in supplies(vdd):
        found[supply] = {t: dataclasses.replace(p, input_impedance=impedance[t]) for t, p in found[supply].items()}
    return found


def model_phases(found, directory):
    """The model's state-corrected phase at every supply and temperature, one run after another."""
    phases = {}
    for supply, points in found.items():
        for temperature, parameters in points.items():
            folder = directory / f"model_{supply:.2f}_{inplace.label(temperature)}"
            folder.mkdir(parents=True, exist_ok=True)
            bits, samples = model.run(parameters, folder, settling=SETTLING, counted=COUNTED)
            phases[(supply, temperature)] = decode.corrected_phase(bits, samples)
    return phases


def ota1_spectrum(header, netlist, directory, vdd, temperature):
    """ota1's input-referred differential noise density from a .noise run in place."""
    parts = elements(pathlib.Path(netlist).read_text(), "integ1")
    tail = block_net(parts, TAIL)
    fingers, far = pair(parts, tail)
    counted = members(parts)
    folder = directory / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "noise.sp").write_text(inplace.noise_deck(header, netlist, vdd, tail, far, fingers,
                                                        sweep=NOISE_SWEEP, temperature=temperature))
    log = run_ngspice(folder, "noise.sp")
    settled, found, _ = inplace.common_modes(log)
    if abs(found - settled) > 0.01:
        raise RuntimeError("the noise run's operating point misses the settled common mode by more than 10 mV")
    vectors = read_raw(folder / "spectra.raw")
    power = input_power(vectors, vectors["referral"], counted)
    return vectors["frequency"], np.sqrt(power)


def trim_errors(phases, vdd):
    """At each temperature, the worst error over the supplies after the two-point trim and after
    the one-point trim, both found at the corner's supply."""
    own = {t: phases[(vdd, t)] for (supply, t) in phases if supply == vdd}
    missing = [t for t in (*trim.TRIM_POINTS_C, trim.ONE_POINT_C) if t not in own]
    if missing:
        raise ValueError(f"no phase at {vdd:g} V and the trim temperatures {missing} C")
    two = trim.two_point_law(trim.TRIM_POINTS_C, [own[t] for t in trim.TRIM_POINTS_C])
    one = trim.one_point_law(trim.ONE_POINT_C, own[trim.ONE_POINT_C])
    errors, signed = {}, {}
    for name, law in (("two", two), ("one", one)):
        worst = {}
        for (supply, temperature), phase in phases.items():
            error = float(law.temperature(trim.x_from_phase([phase]))[0]) - temperature
            signed.setdefault((supply, temperature), {})[name] = error
            worst[temperature] = max(worst.get(temperature, 0.0), abs(error))
        errors[name] = worst
    return errors, signed


def write_tables(directory, phases, signed, frequency, density):
    """The trim errors at every supply and temperature and ota1's spectrum, for the datasheet."""
    lines = ["supply_v,temperature_c,phase_deg,two_point_error_c,one_point_error_c"]
    for (supply, temperature), phase in sorted(phases.items()):
        error = signed[(supply, temperature)]
        lines.append(f"{supply:g},{temperature:g},{phase:.6f},{error['two']:.5f},{error['one']:.5f}")
    (directory / "trim.csv").write_text("\n".join(lines) + "\n")
    lines = ["frequency_hz,density_v_per_rthz"] + [f"{f:.6g},{d:.6g}" for f, d in zip(frequency, density)]
    (directory / "ota1_noise.csv").write_text("\n".join(lines) + "\n")


def main():
    header, netlist, directory, vdd = environment()
    found = block_runs(header, netlist, directory, vdd)
    phases = model_phases(found, directory)
    errors, signed = trim_errors(phases, vdd)

    bridge_phase = {key: bridge.segmented_halves_phase_deg(found[key[0]][key[1]].halves) for key in phases}
    decode_error = max(abs(phases[key] - bridge_phase[key]) for key in phases)

    own = found[vdd]
    frequency, density = ota1_spectrum(header, netlist, directory, vdd, RESOLUTION_C)
    terms = resolution.estimate(own[RESOLUTION_C], RESOLUTION_C, frequency, density)
    write_tables(directory, phases, signed, frequency, density)
    slope = resolution.slope_deg_per_k(TEMPERATURES, [bridge_phase[(vdd, t)] for t in TEMPERATURES], RESOLUTION_C)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    self_cpu = resource.getrusage(resource.RUSAGE_SELF)
    print(f"input impedance simulated at {vdd:g} V and {', '.join(f'{t:g}' for t in IMPEDANCE_TEMPERATURES)} C, "
          f"interpolated between them and used at every supply; drive, chopper, "
          f"delays and bridge simulated at {', '.join(f'{s:g}' for s in supplies(vdd))} V, "
          f"the front end through the rail at each supply and the impedance's temperatures")
    print(f"model decoded by the state-corrected average of {COUNTED} periods after {SETTLING}")
    print(f"resolution from .noise at {RESOLUTION_C} C and {vdd:g} V, sinc2 of {resolution.PERIODS} periods")
    print(f"trim_error_c = {max(errors['two'].values()):.5g}")
    print(f"one_point_error_c = {max(errors['one'].values()):.5g}")
    for temperature in TEMPERATURES:
        print(f"trim_error_c_{inplace.label(temperature)} = {errors['two'][temperature]:.5g}")
    print(f"resolution_mdeg = {terms['total']:.5g}")
    print(f"resolution_mk = {terms['total'] / abs(slope):.5g}")
    for name in ("ota1_baseband", "ota1_harmonics", "resistors"):
        print(f"resolution_{name}_mdeg = {terms[name]:.5g}")
    print(f"switched_conductance_us = {terms['conductance_us']:.5g}")
    print(f"sinc2_bandwidth_hz = {terms['bandwidth_hz']:.5g}")
    print(f"bridge_slope_mdeg_per_k = {slope * 1e3:.5g}")
    print(f"model_decode_error_deg = {decode_error:.5g}")
    for supply in supplies(vdd):
        for temperature in (TEMPERATURES[0], TEMPERATURES[-1]):
            p = found[supply][temperature]
            tag = f"{supply:.2f}".replace(".", "v") + f"_{inplace.label(temperature)}"
            print(f"drive_{tag}_ohm = {p.drive_ohm:.4g}")
            print(f"chopper_{tag}_ohm = {p.chopper_ohm:.4g}")
            print(f"skew_{tag}_ps = {(p.drive_delay - p.reference_delay) * 1e12:.4g}")
            print(f"drive_lag_{tag}_ps = {p.drive_lag * 1e12:.4g}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime + self_cpu.ru_utime + self_cpu.ru_stime:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"model: {error}")
