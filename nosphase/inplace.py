"""The first integrator in place: bridge, chopper and integ2 around the drawn integ1, fed
from the bias and rail blocks.

bend, noise1, front_end_supply and the block parameters simulate this circuit. Each finds CM_IN for the
operating point that the common-mode feedback settles to with its clocks running, since
the switched-capacitor feedback has no DC path.
"""

import pathlib
from typing import NamedTuple

from nosphase.netlist import elements
from nosphase.noise import block_net

IBIAS = 5e-6
# the drives' DC level, halfway up the rail; only the bridge's series resistors see it
RAIL = 1.4

# the IP from its IBIAS pin: the bias block's mirrors and VCM2, the rail's VDRV and VCMI
SUPPLIES = """\
* supplies, bias and references
vdd vdd 0 {vdd}
ibias vdd ibias {ibias:.6g}
xbias vdd 0 ibias ib ib2 vcm2 bias
xrail vdd 0 ibias drive_rail vcmi rail
cw_vcmi vcmi 0 50f
cw_drive_rail drive_rail 0 200f
"""

# the chopper straight, its gate on the rail as the REF chain leaves it
GATE = """\
vref ref drive_rail 0
vref_b ref_b 0 0
"""

LOAD = """\
* second integrator as the load of the buffers
vrst2 rst2 0 0
xinteg2 vdd 0 ib2 vcm2 buf_p buf_n out2_p out2_n rst2 integ2
"""

# a higher CM_IN lowers both the quantity and ota1's output common mode, so the search steps
# out from its start, four times further each time, until the miss changes sign, and then
# closes the bracket by regula falsi with the Illinois halving
#
# the state lives in the const plot, since every op opens a plot of its own, and not in
# shell variables, which keep only six digits; let reaches a const vector from another plot
# only when it already exists, so search_state creates them first
SEARCH = """\
let const.search_x = {start}
let const.search_width = {width}
let const.search_count = 0
let const.search_bracketed = 0
let const.search_side = 0
let const.search_done = 0
while search_done = 0
  alter vsearch = search_x
  op
  let quantity = {quantity}
  let miss = quantity - ({level})
  let const.search_f = miss
  let const.search_count = search_count + 1
  let points = search_count
  let search_at = search_x
  if abs(search_f) < {tolerance}
    let const.search_done = 1
  else
    if search_count >= {limit}
      echo "search failed at {where}: a miss of $&miss V after $&points operating points"
      quit 1
    end

    * keep the end whose miss has the other sign
    if search_bracketed = 1
      if search_f * search_fb > 0
        let const.search_xb = search_x
        let const.search_fb = search_f
        if search_side = -1
          let const.search_fa = search_fa / 2
        end
        let const.search_side = -1
      else
        let const.search_xa = search_x
        let const.search_fa = search_f
        if search_side = 1
          let const.search_fb = search_fb / 2
        end
        let const.search_side = 1
      end
    else
      if search_count > 1
        if search_f * search_fa < 0
          let const.search_bracketed = 1
          let const.search_xb = search_x
          let const.search_fb = search_f
        end
      end
    end

    * step out, or the chord's zero
    if search_bracketed = 0
      let const.search_xa = search_x
      let const.search_fa = search_f
      if search_f > 0
        let const.search_next = search_x + search_width
      else
        let const.search_next = search_x - search_width
      end
      if search_next > {vdd}
        let const.search_next = {vdd}
      end
      if search_next < 0
        let const.search_next = 0
      end
      if abs(search_next - search_x) < 1e-12
        echo "search failed at {where}: the miss keeps its sign up to the rail, $&miss V at $&search_at V"
        quit 1
      end
      let const.search_x = search_next
      let const.search_width = search_width * 4
    else
      let const.search_x = (search_xa * search_fb - search_xb * search_fa) / (search_fb - search_fa)
    end
  end
end
let guess = search_x
echo "points {where} $&points"
"""

SEARCH_VECTORS = ("search_x", "search_width", "search_count", "search_bracketed", "search_side", "search_done",
                  "search_f", "search_fa", "search_fb", "search_xa", "search_xb", "search_next")
# a 10 uV miss of ota1's common mode is a step of CM_IN well under 1 uV
SEARCH_TOLERANCE = 10e-6
SEARCH_WIDTH = 0.5e-3
SEARCH_LIMIT = 40


def search_state(*names):
    """Control lines that create the search's vectors, and the given ones, in the const plot."""
    return "setplot const\n" + "".join(f"let {name} = 0\n" for name in SEARCH_VECTORS + names)


def search(vdd, quantity, level, start, where):
    """Control lines that leave vsearch at the CM_IN where quantity is within SEARCH_TOLERANCE
    of level, starting from start (a number or an expression), or quit ngspice with exit 1."""
    return SEARCH.format(vdd=vdd, quantity=quantity, level=level, start=start, where=where,
                         width=SEARCH_WIDTH, tolerance=SEARCH_TOLERANCE, limit=SEARCH_LIMIT)


IMPEDANCE_DECK = """\
input-impedance phase error of the first integrator over temperature
.include {header}
.include {netlist}

{supplies}
* both bridges driven in antiphase through the drive resistance
vdrv drv_source 0 dc {drive_level} ac 1
rdrv drv_source drv 200
vdrv_b drv_b_source 0 dc {drive_level} ac 1 180
rdrv_b drv_b_source drv_b 200

* bridge into the chopper and the integrator
xbridge drv drv_b vcmi cp_p cp_n bridge
xchopper vdd 0 cp_p cp_n chop_p chop_n ref ref_b chopper
{gate}vmeter_p chop_p vg_p 0
vmeter_n chop_n vg_n 0

* the same bridge into a short
{short}vshort_p short_p vcmi 0
vshort_n short_n vcmi 0

{load}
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
+ i(vmeter_p) i(vmeter_n) i(vshort_p) i(vshort_n){saves}
{state}let const.balance_cm_in = {start}
{steps}
quit
.endc
.end
"""

# charge balance of the switched-capacitor feedback: follower mean less CM_CTRL equals the
# reference mean less the bias
BALANCE = "(v(buf_p) + v(buf_n)) / 2 - v(cm_in) - ({vdd} + v({low_ref})) / 2 + v(xdut.cm_ref)"

IMPEDANCE_STEP = """\
option temp={temperature}
{before}{balance_search}let const.balance_before = balance_cm_in
let const.balance_cm_in = search_x
tran 10n {settle} 0 20n
let cm = (v(int_p) + v(int_n)) / 2
meas tran cm_settled avg cm from={window_start} to={settle}
meas tran cm_early avg cm from={early_start} to={window_start}
set settled = "$&cm_settled"
let drift = abs(cm_settled - cm_early) * 1000
echo "settle {name} $settled $&drift"
{settled_search}
echo "search {name} $&quantity"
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
{extra}wrdata ac_{label}.dat ip_re ip_im is_re is_im ichop_re ichop_im vchop_re vchop_im{columns}
"""

# the virtual grounds' differential voltage for the input impedance
GROUND_SAVES = " v(vg_p) v(vg_n)"
GROUND_LETS = """\
let vg = v(vg_p) - v(vg_n)
let vg_re = real(vg)
let vg_im = imag(vg)
"""
GROUND_COLUMNS = " vg_re vg_im"

SETTLE = 16e-6
HARMONICS = 25


def label(temperature):
    return f"m{-temperature}" if temperature < 0 else f"p{temperature}"


def supplies(vdd, ibias=IBIAS):
    return SUPPLIES.format(vdd=vdd, ibias=ibias)


def load(vdd):
    return LOAD


def low_ref_net(netlist):
    """The replica follower's output: xcmfb.low_ref in the schematic and xcmfb_low_ref when extracted."""
    return block_net(elements(pathlib.Path(netlist).read_text(), "integ1"), "low_ref", block="xcmfb")


class Step(NamedTuple):
    """One settled operating point of the impedance deck: name marks its log lines, label its
    AC table, and before holds control lines that run ahead of it."""
    temperature: float
    name: str
    label: str
    before: str = ""


SHORT = "xbridge_short drv drv_b vcmi short_p short_n bridge\n"

# the shorted bridge through a chopper of its own, which leaves integ1's input impedance alone
# in the phase error
CHOPPED_SHORT = """\
xbridge_short drv drv_b vcmi bridge_short_p bridge_short_n bridge
xchopper_short vdd 0 bridge_short_p bridge_short_n short_p short_n ref ref_b chopper
"""


def impedance_deck(header, netlist, vdd, temperatures, grounds=False):
    """The AC deck of bend: at each temperature the feedback is settled in a transient from its
    charge balance, CM_IN is found for the settled common mode, and the loaded and shorted Cp
    currents are written at the odd harmonics. grounds adds the virtual grounds' voltage."""
    steps = [Step(temperature, str(temperature), label(temperature)) for temperature in temperatures]
    return impedance_steps_deck(header, netlist, vdd, steps, grounds=grounds)


def impedance_steps_deck(header, netlist, vdd, steps, grounds=False, short=SHORT):
    """The impedance deck over the given steps, with the reference bridge's short given. The
    charge balance's search starts from the line through its CM_IN at the two steps before
    where their temperatures differ, and the settled common mode's from the charge balance's
    CM_IN."""
    low_ref = low_ref_net(netlist)
    texts = []
    for index, step in enumerate(steps):
        start = "balance_cm_in"
        if index >= 2 and steps[index - 1].temperature != steps[index - 2].temperature:
            ratio = ((step.temperature - steps[index - 1].temperature)
                     / (steps[index - 1].temperature - steps[index - 2].temperature))
            start = f"balance_cm_in + (balance_cm_in - balance_before) * {ratio:.6g}"
        texts.append(IMPEDANCE_STEP.format(
            before=step.before,
            balance_search=search(vdd, BALANCE.format(vdd=vdd, low_ref=low_ref), 0, start,
                                  f"balance {step.name}"),
            settled_search=search(vdd, "(v(int_p) + v(int_n)) / 2", "$settled", "balance_cm_in",
                                  f"settled {step.name}"),
            temperature=step.temperature, name=step.name, settle=f"{SETTLE:.4g}",
            window_start=f"{SETTLE - 2e-6:.4g}", early_start=f"{SETTLE - 4e-6:.4g}", harmonics=HARMONICS,
            top=f"{(2 * HARMONICS - 1) * 0.5:.4g}meg", label=step.label,
            extra=GROUND_LETS if grounds else "", columns=GROUND_COLUMNS if grounds else ""))
    return IMPEDANCE_DECK.format(
        header=header, netlist=netlist, vdd=vdd, drive_level=RAIL / 2, supplies=supplies(vdd),
        load=load(vdd), gate=GATE, short=short, steps="\n".join(texts),
        state=search_state("balance_cm_in", "balance_before"), start=vdd / 2, low_ref=low_ref,
        saves=GROUND_SAVES if grounds else "")


def search_failure(log_text):
    """The first line in which a search reports that it failed, or None."""
    return next((line.strip() for line in log_text.splitlines() if line.startswith("search failed")), None)


def settled_points(log_text, names):
    """Settled and found common mode, and drift, for each step from the ngspice log, keyed by
    the given names (the temperatures in bend), which the log prints as text."""
    failure = search_failure(log_text)
    if failure:
        raise RuntimeError(failure)
    wanted = {str(name): name for name in names}
    settled, found = {}, {}
    for line in log_text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "settle" and fields[1] in wanted:
            settled[wanted[fields[1]]] = (float(fields[2]), float(fields[3]))
        elif len(fields) == 3 and fields[0] == "search" and fields[1] in wanted:
            found[wanted[fields[1]]] = float(fields[2])
    missing = [name for name in names if name not in settled or name not in found]
    if missing:
        raise RuntimeError(f"no settled operating point at {', '.join(str(name) for name in missing)}")
    return settled, found


NOISE_CIRCUIT = """\
input-referred noise of the first opamp in place
.include {header}
.include {netlist}

{supplies}
* bridge, both drives held halfway up their rail through the drive resistance
vdrv drv_source 0 {drive_level}
rdrv drv_source drv 200
vdrv_b drv_b_source 0 {drive_level}
rdrv_b drv_b_source drv_b 200
xbridge drv drv_b vcmi cp_p cp_n bridge

* chopper held straight
vref ref_source drive_rail 0
rref ref_source ref 200
vref_b ref_b_source 0 0
rref_b ref_b_source ref_b 200
xchopper vdd 0 cp_p cp_n vg_p vg_n ref ref_b chopper

{load}
* clocks of the common-mode feedback, k = 3, 4 and k = 10, 11 of the 8 mhz count
vp1 p1_source 0 pulse(0 {vdd} 375n 1n 1n 249n 2u)
rp1 p1_source p1 200
vp2 p2_source 0 pulse(0 {vdd} 1250n 1n 1n 249n 2u)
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

NOISE_CONTROL = """\
.control
set num_threads=1
{state}{temperature}save v(vdd) v(ota_p) v(ota_n) v(xdut.cm_ref)

* settle the feedback with its clocks running
op
let start = v(xdut.cm_ref)
let const.cm_ref = start
alter vsearch = $&start
tran 5n 40u 0 10n
let cm = (v(ota_p) + v(ota_n)) / 2
meas tran cm_settled avg cm from=36u to=40u
set settled = "$&cm_settled"
echo "settled $settled"

* CM_IN for the settled output common mode
{search}echo "found $&quantity $&guess"

* gm of the fingers on VG_P
let gm_pair = 0
{gm_sum}
set gm_pair = "$&gm_pair"

* noise at the virtual grounds; each device's own spectrum is kept only at summary
* points, so every point is one
save all
noise v(vg_p,vg_n) iprobe_p {sweep} 1

* noise leaves its integrated plot current; the spectra are in the one before it
setplot previous
let referral = inoise_spectrum / (onoise_spectrum * $gm_pair)
set filetype=ascii
write {raw}
.endc
.end
"""

def noise_deck(header, netlist, vdd, tail, far, fingers, sweep="dec 10 1 10k", temperature=None,
               raw="spectra.raw"):
    """The deck of noise1: ota1 at its settled operating point, its output noise at the virtual
    grounds from every device and the referral to its input through the pair's gm."""
    gm_sum = "\n".join(f"let gm_pair = gm_pair + {device.vector('gm')}" for device in fingers["VG_P"])
    found = search(vdd, "(v(ota_p) + v(ota_n)) / 2", "$settled", "cm_ref", "the noise operating point")
    circuit = NOISE_CIRCUIT.format(header=header, netlist=netlist, vdd=vdd, drive_level=RAIL / 2,
                                   supplies=supplies(vdd), load=load(vdd), tail=tail,
                                   first_n=far["VG_P"], first_p=far["VG_N"])
    control = NOISE_CONTROL.format(temperature="" if temperature is None else f"option temp={temperature}\n",
                                   state=search_state("cm_ref"), search=found, gm_sum=gm_sum, sweep=sweep, raw=raw)
    return circuit + "\n" + control


def common_modes(log):
    """Settled and found output common mode, and the CM_IN that found it, from the noise log."""
    failure = search_failure(log)
    if failure:
        raise ValueError(failure)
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
