start-up of the first integrator from outputs and virtual grounds at VDD

* supply ramp, bias and references; IBIAS rises with the supply
vdd vdd 0 pwl(0 0 5u {vdd})
ibias vdd ibias pwl(0 0 5u 5u)
xbias vdd 0 ibias ib ib2 vcm2 bias
xrail vdd 0 ibias drive_rail vcmi rail
cw_vcmi vcmi 0 50f
cw_drive_rail drive_rail 0 200f

* pull-ups hold the virtual grounds and outputs at VDD through the ramp and let go at 8 us
vpull pull 0 pwl(0 1 8u 1 8.01u 0)
.model pullup sw vt=0.5 vh=0.1 ron=100 roff=1e12
spull_vg_p vdd vg_p pull 0 pullup
spull_vg_n vdd vg_n pull 0 pullup
spull_int_p vdd int_p pull 0 pullup
spull_int_n vdd int_n pull 0 pullup

* clocks; reset held until 12 us
vp1 p1_source 0 pulse(0 {vdd} 375n 1n 1n 249n 2u)
rp1 p1_source p1 200
vp2 p2_source 0 pulse(0 {vdd} 1250n 1n 1n 249n 2u)
rp2 p2_source p2 200
vrst rst_source 0 pwl(0 0 5u {vdd} 12u {vdd} 12.002u 0)
rrst rst_source rst 200

vsupply_integ1 vdd vdd_integ1 0
xdut vdd_integ1 0 ib vcmi vg_p vg_n int_p int_n int_p int_n cm cm buf_p buf_n p1 p2 rst integ1

* second integrator as the load of the buffers
xinteg2 vdd 0 ib2 vcm2 buf_p buf_n out2_p out2_n rst integ2

.control
save v(int_p) v(int_n) v(vg_p) v(vg_n) i(vsupply_integ1)
tran 10n 90u 0 20n
let cm = (v(int_p) + v(int_n)) / 2
let differential = v(int_p) - v(int_n)
meas tran cm_final avg cm from=80u to=90u
meas tran start_high avg cm from=7.5u to=8u
meas tran differential_final avg differential from=80u to=90u
meas tran supply_current avg i(vsupply_integ1) from=80u to=90u

* start-up ends with the last period whose mean common mode lies outside a 20 mv band round
* its final value; period means leave out the common-mode feedback's switching ripple, and
* the band must then hold for at least five periods
let reached = 8u
let index = 0
while index < 41
  let first = 8u + index * 2u
  let last = first + 2u
  meas tran period_mean avg cm from=$&first to=$&last
  if abs(period_mean - cm_final) > 0.02
    let reached = last
  end
  let index = index + 1
end
let startup = (reached - 8u) * 1e6
let held = (90u - reached) * 1e6
let current = supply_current * 1e6
let offset = abs(differential_final) * 1000
echo "int_cm_start_v = $&start_high"
echo "int_cm_final_v = $&cm_final"
echo "int_differential_final_mv = $&offset"
echo "startup_us = $&startup"
echo "band_held_us = $&held"
echo "integ1_supply_ua = $&current"
if start_high < cm_final + 0.5
  echo "error: the outputs did not start near VDD"
  quit 1
end
if held < 10
  echo "error: the common mode did not hold its band for five periods"
  quit 1
end
if offset > 50
  echo "error: the outputs did not return to their common mode"
  quit 1
end
.endc
.end
