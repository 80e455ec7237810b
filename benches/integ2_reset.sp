second integrator reset, residual charge on C2

* supply and bias
vsupply vdd 0 {vdd}
ibias vdd ibias 5u
xbias vdd 0 ibias ib1 ib2 vcm2 bias
xib1_load ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ first integrator's bias diode

* inputs from the followers through their output resistance: equal in the first reset,
* 0.2 V apart for the 4 us between the resets, which charges each C2 by about 80 mV, and
* equal again as integ1's own reset makes them
vin_p in_p_source 0 pwl(0 1.2 1u 1.2 1.001u 1.3 5u 1.3 5.001u 1.2)
vin_n in_n_source 0 pwl(0 1.2 1u 1.2 1.001u 1.1 5u 1.1 5.001u 1.2)
rin_p in_p_source in_p 20k
rin_n in_n_source in_n 20k

* reset from the logic through 1 kohm, high until 1 us, which gives the network its DC
* feedback for the operating point, and again from 5 us
vreset reset_source 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 5u 0 5.001u {vdd})
rreset reset_source reset 1k
xdut vdd 0 ib2 vcm2 in_p in_n out_p out_n reset integ2

* comparator load, precharging
xcomparator vdd 0 clock out_p out_n decision comparator
vclock clock 0 0

.control
save v(xdut.vg_p) v(xdut.vg_n) v(xdut.xnetwork.zero_p) v(xdut.xnetwork.zero_n)
tran 2n 11u 0 5n
let c2_p = v(xdut.xnetwork.zero_p) - v(xdut.vg_p)
let c2_n = v(xdut.xnetwork.zero_n) - v(xdut.vg_n)

* each side's distance from where a long reset leaves it, since the current through Rz holds
* a few mV across the switches
meas tran held_p find c2_p at=11u
meas tran held_n find c2_n at=11u
meas tran edge_p find c2_p at=5u
meas tran edge_n find c2_n at=5u
let start = abs(edge_p - held_p)
if abs(edge_n - held_n) > start
  let start = abs(edge_n - held_n)
end
let c2_start_mv = start * 1000
echo "c2_start_mv = $&c2_start_mv"

* the greater side's distance, falling through 1 % of the start for the last time
let distance_p = abs(c2_p - held_p)
let distance_n = abs(c2_n - held_n)
let distance = (distance_p + distance_n + abs(distance_p - distance_n)) / 2
let limit = start / 100
meas tran discharged when distance = limit fall=last
let discharge_ns = (discharged - 5u) * 1e9
echo "discharge_ns = $&discharge_ns"

* a C2 that was not charged before reset would pass unseen
if start < 0.03
  echo "error: C2 is only $&c2_start_mv mV from its reset level at the edge"
  quit 1
end
.endc
.end
