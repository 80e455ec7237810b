#!/usr/bin/env python3
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nosphase import bend, inplace  # noqa: E402
from nosphase.bench import environment, run_ngspice  # noqa: E402
from nosphase.inplace import label  # noqa: E402
from nosphase.waveform import read_table  # noqa: E402

# 10 K steps and the trim points; the departure is smooth in temperature, and a 5 K grid
# costs a bend run as much as a conversion on the drawn integ1
TEMPERATURES = sorted([-40, -35, 105, 125] + list(range(-30, 121, 10)))


def write_deck(directory, header, netlist, vdd):
    (directory / "bend.sp").write_text(inplace.impedance_deck(header, netlist, vdd, TEMPERATURES))


def main():
    header, netlist, directory, vdd = environment()
    write_deck(directory, header, netlist, vdd)
    log_text = run_ngspice(directory, "bend.sp")

    settled, found = inplace.settled_points(log_text, TEMPERATURES)
    miss = max(abs(found[t] - settled[t][0]) for t in TEMPERATURES)
    if miss > 0.01:
        sys.exit(f"bend: an operating point misses its settled common mode by {miss * 1e3:.1f} mV")

    errors, chopper = [], {}
    for temperature in TEMPERATURES:
        table = read_table(directory / f"ac_{label(temperature)}.dat")
        loaded = table["ip_re"] + 1j * table["ip_im"]
        shorted = table["is_re"] + 1j * table["is_im"]
        errors.append(bend.phase_error(loaded, shorted))
        current = table["ichop_re"][0] + 1j * table["ichop_im"][0]
        voltage = table["vchop_re"][0] + 1j * table["vchop_im"][0]
        chopper[temperature] = (voltage / current).real

    with open(directory / "bend.csv", "w") as table:
        table.write("temperature_c,impedance_error_deg,chopper_ohm\n")
        for temperature, error in zip(TEMPERATURES, errors):
            table.write(f"{temperature},{error:.6f},{chopper[temperature]:.3f}\n")

    departure = bend.departure(TEMPERATURES, errors, (-35, 105))
    print(f"bend_deg = {departure:.6f}")
    print(f"impedance_error_cold_deg = {errors[0]:.5f}")
    print(f"impedance_error_hot_deg = {errors[-1]:.5f}")
    print(f"chopper_cold_ohm = {chopper[TEMPERATURES[0]]:.2f}")
    print(f"chopper_hot_ohm = {chopper[TEMPERATURES[-1]]:.2f}")
    print(f"ota1_cm_miss_mv = {miss * 1e3:.3f}")
    drift = max(value for _, value in settled.values())
    print(f"ota1_cm_drift_mv = {drift:.3f}")
    if drift > 2:
        sys.exit(f"bend: the common mode still moves by {drift:.1f} mV over the last 2 us of a settling run")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"bend: {error}")
