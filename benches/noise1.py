"""Input-referred noise of the first opamp in place, and its input pair's share."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nosphase.bench import BenchError, environment, run_ngspice  # noqa: E402
from nosphase.headroom import NetlistError, elements  # noqa: E402
from nosphase.noise import TAIL, block_net, is_resistor, members, pair, shares  # noqa: E402
from nosphase.waveform import read_raw  # noqa: E402

CIRCUIT = """\
input-referred noise of the first opamp in place
.include {header}
.include {netlist}

* supplies, bias and references
vdd vdd 0 {{vdd}}
ib ib 0 5u
vcmi_source vcmi_drive 0 {{vdd*275/900}}
rcmi vcmi_drive vcmi 191k
ccmi vcmi 0 10p

* bridge, both drives held at mid-supply through the drive resistance
vdrv drv_source 0 {{vdd/2}}
rdrv drv_source drv 200
vdrv_b drv_b_source 0 {{vdd/2}}
rdrv_b drv_b_source drv_b 200
xbridge drv drv_b vcmi cp_p cp_n bridge

* chopper held straight
vref ref_source 0 {{vdd}}
rref ref_source ref 200
vref_b ref_b_source 0 0
rref_b ref_b_source ref_b 200
xchopper vdd 0 cp_p cp_n vg_p vg_n ref ref_b chopper

* second integrator as the load of the buffers
vcm2 vcm2_source 0 {{vdd*0.8/1.8}}
rcm2 vcm2_source vcm2 10k
ib2 ib2 0 5u
vrst2 rst2 0 0
xinteg2 vdd 0 ib2 vcm2 buf_p buf_n out2_p out2_n rst2 integ2

* clocks of the common-mode feedback, k = 3, 4 and k = 10, 11 of the 8 mhz count
vp1 p1_source 0 pulse(0 {{vdd}} 375n 1n 1n 249n 2u)
rp1 p1_source p1 200
vp2 p2_source 0 pulse(0 {{vdd}} 1250n 1n 1n 249n 2u)
rp2 p2_source p2 200
vrst rst 0 0

xdut vdd 0 ib vcmi vg_p vg_n ota_p ota_n ota_p ota_n cm_in cm_in buf_p buf_n p1 p2 rst integ1

* the switched-capacitor feedback has no dc path, so the operating point takes CM_IN from
* this source; the inductor is a short for dc
vsearch search 0 0.7
lsearch search cm_in 1meg

* a unit differential current beside the input pair stands for a differential input of 1/gm,
* so the gain from it refers each device's noise to the opamp input
iprobe_p {tail} {first_n} dc 0 ac 0.5
iprobe_n {tail} {first_p} dc 0 ac 0.5 180
"""

CONTROL = """\
.control
set num_threads=1
save v(vdd) v(ota_p) v(ota_n) v(xdut.cm_ref)

* settle the feedback with its clocks running
op
let start = v(xdut.cm_ref)
set supply = "$&v(vdd)"
alter vsearch = $&start
tran 5n 40u 0 10n
let cm = (v(ota_p) + v(ota_n)) / 2
meas tran cm_settled avg cm from=36u to=40u
set settled = "$&cm_settled"
echo "settled $settled"

* bisect CM_IN for the settled output common mode; a higher CM_IN lowers it
set low = 0
set high = $supply
set step = 0
while $step < 40
  let guess = ($low + $high) / 2
  set guess = "$&guess"
  alter vsearch = $guess
  op
  let cm_op = (v(ota_p) + v(ota_n)) / 2
  if cm_op > $settled
    set low = $guess
  else
    set high = $guess
  end
  let next = $step + 1
  set step = "$&next"
end
echo "found $&cm_op $guess"

* gm of the fingers on VG_P
let gm_pair = 0
{gm_sum}
set gm_pair = "$&gm_pair"

* noise at the virtual grounds, points at 1, 10, 100 hz, 1 and 10 khz; each device's own
* spectrum is kept only at summary points, so every point is one
save all
noise v(vg_p,vg_n) iprobe_p dec 10 1 10k 1

* noise leaves its integrated plot current; the spectra are in the one before it
setplot previous
let referral = inoise_spectrum / (onoise_spectrum * $gm_pair)
set filetype=ascii
write spectra.raw
.endc
.end
"""


def fail(message):
    print(f"noise1: {message}", file=sys.stderr)
    sys.exit(1)


def common_modes(log):
    """Settled and found output common mode, and the CM_IN that found it, from the log."""
    settled = found = None
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == "settled":
            settled = float(fields[1])
        elif len(fields) == 3 and fields[0] == "found":
            found = (float(fields[1]), float(fields[2]))
    if settled is None or found is None:
        raise ValueError("the log has no settled or found common mode")
    return settled, *found


def main():
    try:
        header, netlist, folder, _ = environment()
        parts = elements(Path(netlist).read_text(), "integ1")
        tail = block_net(parts, TAIL)
        fingers, far = pair(parts, tail)
        counted = members(parts)
    except BenchError as error:
        fail(str(error))
    except (OSError, NetlistError) as error:
        fail(f"devices of integ1: {error}")

    gm_sum = "\n".join(f"let gm_pair = gm_pair + {device.vector('gm')}" for device in fingers["VG_P"])
    text = (CIRCUIT.format(header=header, netlist=netlist, tail=tail, first_n=far["VG_P"],
                           first_p=far["VG_N"])
            + "\n" + CONTROL.format(gm_sum=gm_sum))
    (folder / "noise1.sp").write_text(text)
    try:
        log = run_ngspice(folder, "noise1.sp")
    except BenchError as error:
        fail(str(error))
    if "error" in log.lower():
        fail(f"ngspice reported an error, see {folder / 'ngspice.log'}")

    try:
        settled, found, guess = common_modes(log)
    except ValueError as error:
        fail(str(error))
    print(f"ota1_cm_settled_v = {settled:.5g}")
    print(f"ota1_cm_op_v = {found:.5g}")
    print(f"cm_in_search_v = {guess:.5g}")
    if abs(found - settled) > 0.01:
        fail("the operating point misses the settled common mode by more than 10 mV")

    paths = [device.path for side in fingers.values() for device in side]
    resistors = [element.path for element in parts if is_resistor(element.model)]
    try:
        vectors = read_raw(folder / "spectra.raw")
        figures, ranking = shares(vectors, vectors["referral"], paths, counted, resistors)
    except (OSError, KeyError, ValueError) as error:
        fail(f"spectra: {error}")

    print(f"pair: {len(fingers['VG_P'])} + {len(fingers['VG_N'])} fingers on {tail}; "
          f"{len(counted)} devices counted in ota1")
    for path, percent in ranking[:5]:
        print(f"power at 1 Hz from {path}: {percent:.2f} %")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
