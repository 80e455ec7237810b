comparator input offset from slow differential ramps, rising and falling

* supply and clock, one decision every 500 ns
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 100n 0.2n 0.2n 250n 500n)
rclock clock_source clock 100

* inputs at the second integrator's output common mode; the difference moves by 0.15 mV a
* decision from -15 mV to +15 mV, or back for direction = -1
.param level = {0.8 * vdd / 1.8}
.param direction = 1
vin_p in_p_source 0 pwl(0 {level - direction * 7.5m} 2u {level - direction * 7.5m} 102u {level + direction * 7.5m})
vin_n in_n_source 0 pwl(0 {level + direction * 7.5m} 2u {level + direction * 7.5m} 102u {level - direction * 7.5m})
rin_p in_p_source in_p 10k
rin_n in_n_source in_n 10k

xdut vdd 0 clock in_p in_n out comparator
cload out 0 10f

.control
save v(vdd) v(clock) v(out) v(in_p) v(in_n)

* the last decision that differs from the final one was taken at the clock edge before
* the output moved
tran 1n 104u 0 10n
let half = v(vdd)[0] / 2
let difference = v(in_p) - v(in_n)
meas tran rising_start find v(out) at=1.9u
meas tran rising_end find v(out) at=103.9u
meas tran rising_trip when v(out) = half rise = last
let edge = rising_trip - 5n
meas tran rising_offset find difference at = $&edge
if rising_start > half or rising_end < half
  echo "error: the comparator did not span the rising ramp"
  quit 1
end
set rising = "$&rising_offset"

alterparam direction = -1
reset
tran 1n 104u 0 10n
let half = v(vdd)[0] / 2
let difference = v(in_p) - v(in_n)
meas tran falling_start find v(out) at=1.9u
meas tran falling_end find v(out) at=103.9u
meas tran falling_trip when v(out) = half fall = last
let edge = falling_trip - 5n
meas tran falling_offset find difference at = $&edge
if falling_start < half or falling_end > half
  echo "error: the comparator did not span the falling ramp"
  quit 1
end

let offset = ($rising + falling_offset) / 2 * 1000
let hysteresis = abs($rising - falling_offset) * 1000
echo "comparator_offset_mv = $&offset"
echo "comparator_hysteresis_mv = $&hysteresis"
.endc
.end
