second integrator loop gain

* supply and bias
vsupply vdd 0 {vdd}
ibias vdd ibias 5u
xbias vdd 0 ibias ib1 ib2 vcm2 bias
xib1_load ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ first integrator's bias diode

* inputs at the follower common mode, through the follower output resistance
vin_p in_p_trim 0 1.2
vtrim in_p_source in_p_trim 0
vin_n in_n_source 0 1.2
rin_p in_p_source in_p 20k
rin_n in_n_source in_n 20k

* amplifier and feedback network, broken at the amplifier outputs
xamplifier vdd 0 ib2 vcm2 vg_p vg_n amp_p amp_n out_p out_n integ2_amplifier
xnetwork vdd 0 in_p in_n vg_p vg_n out_p out_n reset integ2_network
vreset reset 0 0

* comparator load, precharging
xcomparator vdd 0 clock out_p out_n decision comparator
vclock clock 0 0

* middlebrook injection
vinj_p out_p amp_p dc 0 ac 0
vinj_n out_n amp_n dc 0 ac 0
iinj_p 0 out_p dc 0 ac 0
iinj_n 0 out_n dc 0 ac 0

.control
save v(vdd) v(out_p) v(out_n) v(amp_p) v(amp_n) v(vcm2) i(vinj_p) i(vinj_n)

* the network has no dc feedback, so an amplifier offset rails the outputs; the p input is
* searched for a balanced output, and a higher input lowers OUT_P. The search steps a source
* of its own, since a value printed near 1.2 V keeps too few digits for the gain.
set low = -0.05
set high = 0.05
set step = 0
while $step < 30
  let guess = ($low + $high) / 2
  set guess = "$&guess"
  alter vtrim = $guess
  op
  let balance = v(out_p) - v(out_n)
  if balance > 0
    set low = $guess
  else
    set high = $guess
  end
  let next = $step + 1
  set step = "$&next"
end
let input_offset = $guess * 1000
echo "input_offset_mv = $&input_offset"
let output_cm = (v(out_p) + v(out_n)) / 2
let output_offset = v(out_p) - v(out_n)
let reference = v(vcm2)
let expected = 0.8 * v(vdd) / 1.8
let output_cm_error = abs(output_cm - expected) * 1000
echo "output_cm_v = $&output_cm"
echo "output_cm_error_mv = $&output_cm_error"
echo "vcm2_v = $&reference"
* the row cm2_error holds the common mode to 10 mV; mismatch of the sensing pair moves it
* further, and only a wrong operating point moves it by 30 mV
if abs(output_cm - expected) > 0.03 or abs(output_offset) > 0.01
  echo "error: output common mode $&output_cm V against $&expected V expected, offset $&output_offset V"
  quit 1
end

* differential voltage and current injection
alter @vinj_p[acmag] = 1
alter @vinj_n[acmag] = 1
alter @vinj_n[acphase] = 180
ac dec 40 1k 1g
set differential_voltage = $curplot
let tv = -(v(amp_p) - v(amp_n)) / (v(out_p) - v(out_n))
alter @vinj_p[acmag] = 0
alter @vinj_n[acmag] = 0
alter @iinj_p[acmag] = 1
alter @iinj_n[acmag] = 1
alter @iinj_n[acphase] = 180
ac dec 40 1k 1g
set differential_current = $curplot
let driven = -(i(vinj_p) - i(vinj_n))
let ti = -driven / (driven + 2)
let differential = ({$differential_voltage}.tv * ti - 1) / ({$differential_voltage}.tv + ti + 2)

* common-mode voltage and current injection
alter @iinj_p[acmag] = 0
alter @iinj_n[acmag] = 0
alter @iinj_n[acphase] = 0
alter @vinj_p[acmag] = 1
alter @vinj_n[acmag] = 1
alter @vinj_n[acphase] = 0
ac dec 40 1k 1g
set common_voltage = $curplot
let tv = -(v(amp_p) + v(amp_n)) / (v(out_p) + v(out_n))
alter @vinj_p[acmag] = 0
alter @vinj_n[acmag] = 0
alter @iinj_p[acmag] = 1
alter @iinj_n[acmag] = 1
ac dec 40 1k 1g
set common_current = $curplot
let driven = -(i(vinj_p) + i(vinj_n))
let ti = -driven / (driven + 2)
let common = ({$common_voltage}.tv * ti - 1) / ({$common_voltage}.tv + ti + 2)

* margins
let differential_db = db({$differential_current}.differential)
let differential_phase = 180 / pi * cph({$differential_current}.differential)
let common_db = db(common)
let common_phase = 180 / pi * cph(common)
meas ac ugb when differential_db = 0 fall = 1
meas ac differential_at_ugb find differential_phase at = ugb
meas ac cm_ugb when common_db = 0 fall = 1
meas ac common_at_ugb find common_phase at = cm_ugb
let differential_wrap = 360 * floor((differential_phase[0] + 180) / 360)
let common_wrap = 360 * floor((common_phase[0] + 180) / 360)
let pm = 180 + differential_at_ugb - differential_wrap
let cm_pm = 180 + common_at_ugb - common_wrap
let ugb_mhz = ugb / 1e6
let cm_ugb_mhz = cm_ugb / 1e6
echo "ugb_mhz = $&ugb_mhz"
echo "pm_deg = $&pm"
echo "cm_ugb_mhz = $&cm_ugb_mhz"
echo "cm_pm_deg = $&cm_pm"
.endc
.end
