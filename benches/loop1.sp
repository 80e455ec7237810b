loop gain of the buffered first integrator in place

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

xdut vdd 0 ib vcmi vg_p vg_n ota_p ota_n int_p int_n cm_ctrl cm_in buf_p buf_n p1 p2 rst integ1

* differential break, ota side y and capacitor side x
vmeter_y_p ota_p join_p 0
iinject_p 0 join_p dc 0 ac 0
vinject_p inject_p join_p dc 0 ac 0
vmeter_x_p inject_p int_p 0
vmeter_y_n ota_n join_n 0
iinject_n 0 join_n dc 0 ac 0
vinject_n inject_n join_n dc 0 ac 0
vmeter_x_n inject_n int_n 0

* common-mode break, feedback side y and opamp side x
vmeter_y_cm cm_ctrl join_cm 0
iinject_cm 0 join_cm dc 0 ac 0
vinject_cm inject_cm join_cm dc 0 ac 0
vmeter_x_cm inject_cm cm_in 0

* the switched-capacitor feedback has no dc path, so the operating point takes CM_IN from
* this source; the inductor is a short for dc and open in the transient and in ac
vsearch search 0 0.7
lsearch search cm_in 1meg

.control
save v(vdd) v(vcmi) v(drive_rail) v(ota_p) v(ota_n) v(int_p) v(int_n) v(join_p) v(join_n) v(cm_in) v(join_cm) v(xdut.cm_ref)
+ i(vmeter_y_p) i(vmeter_y_n) i(vmeter_x_p) i(vmeter_x_n) i(vmeter_y_cm) i(vmeter_x_cm)

* settle the feedback with its clocks running
op
let start = v(xdut.cm_ref)
set supply = "$&v(vdd)"
alter vsearch = $&start
tran 5n 40u 0 10n
let cm = (v(ota_p) + v(ota_n)) / 2
meas tran cm_settled avg cm from=36u to=40u
meas tran cm_ripple pp cm from=36u to=40u
set settled = "$&cm_settled"
let ripple = cm_ripple * 1000
echo "ota1_cm_settled_v = $settled"
echo "ota1_cm_ripple_mv = $&ripple"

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
set found = "$&cm_op"
echo "ota1_cm_op_v = $found"
echo "cm_in_search_v = $guess"
echo "vcmi_v = $&v(vcmi)"
echo "vdrv_v = $&v(drive_rail)"
let miss = abs($found - $settled)
if miss > 0.01
  echo "error: the operating point misses the settled common mode by more than 10 mV"
  quit 1
end

* differential loop, voltage then current injection
alter vinject_p acmag = 0.5
alter vinject_n acmag = 0.5
alter vinject_n acphase = 180
ac dec 40 1k 1g
let tv = -(v(join_p) - v(join_n)) / (v(int_p) - v(int_n))
set voltage_plot = $curplot
alter vinject_p acmag = 0
alter vinject_n acmag = 0
alter iinject_p acmag = 0.5
alter iinject_n acmag = 0.5
alter iinject_n acphase = 180
ac dec 40 1k 1g
let ti = -(i(vmeter_y_p) - i(vmeter_y_n)) / (i(vmeter_x_p) - i(vmeter_x_n))
let tv = {$voltage_plot}.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let tmag = abs(t)
let tphase = 180 / pi * cph(t)
meas ac ugb_hz when tmag = 1 fall = 1
meas ac phase_ugb find tphase at = ugb_hz
let ugb = ugb_hz / 1e6
let pm = 180 + phase_ugb - 360 * floor((phase_ugb + 180) / 360)
echo "ugb_mhz = $&ugb"
echo "pm_deg = $&pm"
alter iinject_p acmag = 0
alter iinject_n acmag = 0

* common-mode loop
alter vinject_cm acmag = 1
ac dec 40 1k 1g
let tv = -v(join_cm) / v(cm_in)
set voltage_plot = $curplot
alter vinject_cm acmag = 0
alter iinject_cm acmag = 1
ac dec 40 1k 1g
let ti = -i(vmeter_y_cm) / i(vmeter_x_cm)
let tv = {$voltage_plot}.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let tmag = abs(t)
let tphase = 180 / pi * cph(t)
meas ac cm_ugb_hz when tmag = 1 fall = 1
meas ac cm_phase_ugb find tphase at = cm_ugb_hz
let cm_ugb = cm_ugb_hz / 1e6
let cm_pm = 180 + cm_phase_ugb - 360 * floor((cm_phase_ugb + 180) / 360)
echo "cm_ugb_mhz = $&cm_ugb"
echo "cm_pm_deg = $&cm_pm"
.endc
.end
