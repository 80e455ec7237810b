#!/usr/bin/env python3
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nosphase import bend  # noqa: E402
from nosphase.bench import environment, run_ngspice  # noqa: E402
from nosphase.headroom import elements  # noqa: E402
from nosphase.noise import block_net  # noqa: E402
from nosphase.waveform import read_table  # noqa: E402

# 10 K steps and the trim points; the departure is smooth in temperature, and a 5 K grid
# costs a bend run as much as a conversion on the drawn integ1
TEMPERATURES = sorted([-40, -35, 105, 125] + list(range(-30, 121, 10)))
HARMONICS = 25
SETTLE = 16e-6

DECK = """\
input-impedance phase error of the first integrator over temperature
.include {header}
.include {netlist}

* supplies, bias and references
vdd vdd 0 {vdd}
ib ib 0 5u
vcmi_source vcmi_drive 0 {vdd_cmi}
rcmi vcmi_drive vcmi 191k
ccmi vcmi 0 10p

* both bridges driven in antiphase through the drive resistance
vdrv drv_source 0 dc {vdd_half} ac 1
rdrv drv_source drv 200
vdrv_b drv_b_source 0 dc {vdd_half} ac 1 180
rdrv_b drv_b_source drv_b 200

* bridge into the chopper and the integrator
xbridge drv drv_b vcmi cp_p cp_n bridge
xchopper vdd 0 cp_p cp_n chop_p chop_n ref ref_b chopper
vref ref 0 {vdd}
vref_b ref_b 0 0
vmeter_p chop_p vg_p 0
vmeter_n chop_n vg_n 0

* the same bridge into a short
xbridge_short drv drv_b vcmi short_p short_n bridge
vshort_p short_p vcmi 0
vshort_n short_n vcmi 0

* second integrator as the load of the buffers
vcm2_source vcm2_drive 0 {vdd_cm2}
rcm2 vcm2_drive vcm2 10k
ib2 ib2 0 5u
vrst2 rst2 0 0
xinteg2 vdd 0 ib2 vcm2 buf_p buf_n out2_p out2_n rst2 integ2

* clocks of the common-mode feedback at k = 3, 4 and k = 10, 11, with time zero at k = 3;
* the operating point then finds the refresh capacitors on their references, so a run
* that starts from the feedback's charge balance settles in a few periods
* a repeated pwl stalls the time step at its corners, so the first pulse has a source of its own
vp1_first p1_first 0 pwl(0 {vdd} 249n {vdd} 250n 0)
vp1 p1_source p1_first pulse(0 {vdd} 1999n 1n 1n 249n 2u)
rp1 p1_source p1 200
vp2 p2_source 0 pulse(0 {vdd} 874n 1n 1n 249n 2u)
rp2 p2_source p2 200
vrst rst 0 0
xdut vdd 0 ib vcmi vg_p vg_n int_p int_n int_p int_n cm_ctrl cm_in buf_p buf_n p1 p2 rst integ1

* CM_IN from a source for the operating point; the inductor is open in the transient
vsearch search 0 0.7
lsearch search cm_in 1meg
vmeter_cm cm_ctrl cm_in 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(int_p) v(int_n) v(cm_in) v(xdut.cm_ref) v(buf_p) v(buf_n) v({low_ref}) v(cp_p) v(chop_p) v(cp_n) v(chop_n)
+ i(vmeter_p) i(vmeter_n) i(vshort_p) i(vshort_n)
{steps}
quit
.endc
.end
"""

# a higher CM_IN lowers both the quantity and ota1's output common mode
BISECT = """\
set low = 0
set high = {vdd}
set step = 0
while $step < 30
  let guess = ($low + $high) / 2
  set guess = "$&guess"
  alter vsearch = $guess
  op
  let quantity = {quantity}
  if quantity > {level}
    set low = $guess
  else
    set high = $guess
  end
  let next = $step + 1
  set step = "$&next"
end
"""

# charge balance of the switched-capacitor feedback: follower mean less CM_CTRL equals the
# reference mean less the bias
BALANCE = "(v(buf_p) + v(buf_n)) / 2 - v(cm_in) - ({vdd} + v({low_ref})) / 2 + v(xdut.cm_ref)"

STEP = """\
option temp={temperature}
{balance_search}
tran 10n {settle} 0 20n
let cm = (v(int_p) + v(int_n)) / 2
meas tran cm_settled avg cm from={window_start} to={settle}
meas tran cm_early avg cm from={early_start} to={window_start}
set settled = "$&cm_settled"
let drift = abs(cm_settled - cm_early) * 1000
echo "settle {temperature} $settled $&drift"
{settled_search}
echo "search {temperature} $&quantity"
ac lin {harmonics} 500k {top}
let ip = i(vmeter_p) - i(vmeter_n)
let is = i(vshort_p) - i(vshort_n)
let ichop = i(vmeter_p)
let vchop = v(cp_p) - v(chop_p)
let ip_re = real(ip)
let ip_im = imag(ip)
let is_re = real(is)
let is_im = imag(is)
let ichop_re = real(ichop)
let ichop_im = imag(ichop)
let vchop_re = real(vchop)
let vchop_im = imag(vchop)
wrdata ac_{label}.dat ip_re ip_im is_re is_im ichop_re ichop_im vchop_re vchop_im
"""


def label(temperature):
    return f"m{-temperature}" if temperature < 0 else f"p{temperature}"


def write_deck(directory, header, netlist, vdd):
    # the replica's output is xcmfb.low_ref in the schematic and xcmfb_low_ref when extracted
    low_ref = block_net(elements(pathlib.Path(netlist).read_text(), "integ1"), "low_ref", block="xcmfb")
    steps = []
    for temperature in TEMPERATURES:
        steps.append(STEP.format(
            balance_search=BISECT.format(vdd=vdd, quantity=BALANCE.format(vdd=vdd, low_ref=low_ref), level=0),
            settled_search=BISECT.format(vdd=vdd, quantity="(v(int_p) + v(int_n)) / 2", level="$settled"),
            temperature=temperature, settle=f"{SETTLE:.4g}", window_start=f"{SETTLE - 2e-6:.4g}",
            early_start=f"{SETTLE - 4e-6:.4g}", vdd=vdd, harmonics=HARMONICS,
            top=f"{(2 * HARMONICS - 1) * 0.5:.4g}meg", label=label(temperature)))
    steps = "\n".join(steps)
    deck = DECK.format(header=header, netlist=netlist, vdd=vdd, vdd_half=vdd / 2,
                       vdd_cmi=vdd * 275 / 900, vdd_cm2=vdd * 0.8 / 1.8, steps=steps,
                       low_ref=low_ref)
    (directory / "bend.sp").write_text(deck)


def settled_points(log_text):
    """Settled and found common mode, and drift, for each temperature from the ngspice log."""
    settled, found = {}, {}
    for line in log_text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "settle":
            settled[int(float(fields[1]))] = (float(fields[2]), float(fields[3]))
        elif len(fields) == 3 and fields[0] == "search":
            found[int(float(fields[1]))] = float(fields[2])
    missing = [t for t in TEMPERATURES if t not in settled or t not in found]
    if missing:
        raise RuntimeError(f"no settled operating point at {missing} C")
    return settled, found


def main():
    header, netlist, directory, vdd = environment()
    write_deck(directory, header, netlist, vdd)
    log_text = run_ngspice(directory, "bend.sp")

    settled, found = settled_points(log_text)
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
