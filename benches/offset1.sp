input offset of the first opamp in place

* supplies, bias and references
vdd vdd 0 {vdd}
ibias vdd ibias 5u
xbias vdd 0 ibias ib ib2 vcm2 bias
xrail vdd 0 ibias drive_rail vcmi rail
cw_vcmi vcmi 0 50f
cw_drive_rail drive_rail 0 200f

* bridge, both drives held halfway up their rail through the drive resistance
vdrv drv_source 0 0.7
rdrv drv_source drv 200
vdrv_b drv_b_source 0 0.7
rdrv_b drv_b_source drv_b 200
xbridge drv drv_b vcmi cp_p cp_n bridge

* chopper held straight, its gate on the drive rail
vref ref_source drive_rail 0
rref ref_source ref 200
vref_b ref_b_source 0 0
rref_b ref_b_source ref_b 200
xchopper vdd 0 cp_p cp_n vg_p vg_n ref ref_b chopper

* second integrator as the load of the buffers
vrst2 rst2 0 0
xinteg2 vdd 0 ib2 vcm2 buf_p buf_n out2_p out2_n rst2 integ2

* clocks of the common-mode feedback, k = 3, 4 and k = 10, 11 of the 8 mhz count
vp1 p1_source 0 pulse(0 {vdd} 375n 1n 1n 249n 2u)
rp1 p1_source p1 200
vp2 p2_source 0 pulse(0 {vdd} 1250n 1n 1n 249n 2u)
rp2 p2_source p2 200
vrst rst 0 0

xdut vdd 0 ib vcmi vg_p vg_n ota_p ota_n ota_p ota_n cm_in cm_in buf_p buf_n p1 p2 rst integ1

* the switched-capacitor feedback has no dc path, so the operating point takes CM_IN from
* this source; the inductor is a short for dc and open in the transient
* with a gain in an operating point, CM_IN closes on an error that falls as CM_IN rises, and
* with both gains at zero the source holds the base
* the swing is kept within a quarter of the supply of the base, since an unlimited search
* found states with CM_IN below ground
vbase base 0 {vdd/2}
vgain_balance gain_balance 0 0
vgain_target gain_target 0 0
vtarget target 0 0
bsearch search 0 v = v(base) + {vdd/4} * tanh({4/vdd} * (
+ v(gain_balance) * ((v(buf_p) + v(buf_n)) / 2 - v(cm_in) + v(xdut.cm_ref) - (v(vdd) + v(xdut.xcmfb.low_ref)) / 2)
+ + v(gain_target) * ((v(ota_p) + v(ota_n)) / 2 - v(target))))
lsearch search cm_in 1meg

* a dc path across each Cint closes the differential loop with unit gain, so the virtual
* grounds show the offset and keep their common mode at VCMI; 1 kh is slow against the
* transient where 1 mh stopped it in some samples
* the reference is an ideal source set to VCMI as the circuit leaves it, since paths referred
* to VCMI itself, or to a buffered copy, let the operating point find a false state with
* VCMI and the rail collapsed
vhold vcmi_hold 0 0.5
efeedback_p feedback_p vcmi_hold ota_p ota_n 0.5
lfeedback_p feedback_p vg_p 1k
efeedback_n feedback_n vcmi_hold ota_n ota_p 0.5
lfeedback_n feedback_n vg_n 1k

* trapezoidal integration stopped three to four of 40 samples on a time step too small at
* IB at a CMFB_P1 edge; gear moved the offset of samples that ran both ways by under 0.1 uV
.options method=gear

.control
set num_threads=1
save v(vdd) v(ota_p) v(ota_n) v(vg_p) v(vg_n) v(search) v(vcmi)

* the reference at VCMI
op
let level = v(vcmi)
alter vhold = $&level

* start the transient at the charge balance of the refresh capacitors
* with CM_IN at CM_REF the output common mode started anywhere between the rails, and the
* virtual grounds, held only by 1 mohm in the transient, followed it through Cint to below
* ground, where the transient stopped at a clock edge in some samples
alter vgain_balance = 100
op
let start = v(search)
alter vbase = $&start
alter vgain_balance = 0

* settle the feedback with its clocks running
tran 5n 40u 0 50n
let cm = (v(ota_p) + v(ota_n)) / 2
meas tran cm_settled avg cm from=36u to=40u
meas tran vcmi_settled avg v(vcmi) from=36u to=40u
set settled = "$&cm_settled"
set vcmi_level = "$&vcmi_settled"
echo "ota1_cm_settled_v = $settled"
alter vhold = $vcmi_level

* close CM_IN on the settled output common mode
alter vtarget = $settled
alter vgain_target = 1000
op
let cm_op = (v(ota_p) + v(ota_n)) / 2
echo "ota1_cm_op_v = $&cm_op"
echo "cm_in_search_v = $&v(search)"
let miss = abs(cm_op - $settled)
if miss > 0.01
  echo "error: the operating point misses the settled common mode by more than 10 mV"
  quit 1
end
echo "vcmi_v = $&v(vcmi)"
let vcmi_miss = abs(v(vcmi) - $vcmi_level)
if vcmi_miss > 0.005
  echo "error: VCMI in the operating point misses its settled value by more than 5 mV"
  quit 1
end

let offset = (v(vg_p) - v(vg_n)) * 1000
echo "ota1_offset_mv = $&offset"
.endc
.end
