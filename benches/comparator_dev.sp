comparator resolving a 1 mV input

* supplies and clock
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 100n 0.2n 0.2n 250n 500n)
rclock clock_source clock 100

* inputs at 0.8 v of 1.8 v, alternating +1 mv and -1 mv
.param level = {0.8 * vdd / 1.8}
vin_p in_p_source 0 pwl(0 {level + 0.5m} 400n {level + 0.5m} 401n {level - 0.5m} 900n {level - 0.5m} 901n {level + 0.5m} 1400n {level + 0.5m} 1401n {level - 0.5m})
vin_n in_n_source 0 pwl(0 {level - 0.5m} 400n {level - 0.5m} 401n {level + 0.5m} 900n {level + 0.5m} 901n {level - 0.5m} 1400n {level - 0.5m} 1401n {level + 0.5m})
rin_p in_p_source in_p 10k
rin_n in_n_source in_n 10k

xdut vdd 0 clock in_p in_n out comparator
cload out 0 10f

.control
save v(vdd) v(clock) v(out) i(vsupply)
tran 0.05n 2000n
let supply = v(vdd)[0]
let half = supply / 2
meas tran rise_delay trig v(clock) val=half td=1050n rise=1 targ v(out) val=half td=1050n rise=1
meas tran fall_delay trig v(clock) val=half td=1550n rise=1 targ v(out) val=half td=1550n fall=1
meas tran high_level find v(out) at=1300n
meas tran low_level find v(out) at=1800n
meas tran current_evaluate avg i(vsupply) from=1250n to=1340n
meas tran current_precharge avg i(vsupply) from=1450n to=1590n
if high_level > 0.9 * supply and low_level < 0.1 * supply
  let delay = 1e9 * max(rise_delay, fall_delay)
  let idle = 1e6 * max(abs(current_evaluate), abs(current_precharge))
  echo "cmp_delay_ns = $&delay"
  echo "comparator_idle_ua = $&idle"
else
  echo "error: the comparator did not resolve 1 mV"
end
.endc
.end
