chopper on-resistance at the input common mode
.param vcmi={0.55*vdd/1.8}
.param dv=1m
xchop vdd 0 in_p in_n out_p out_n ref ref_b chopper
vdd vdd 0 {vdd}
vref ref 0 {vdd}
vref_b ref_b 0 0
vin_p in_p 0 {vcmi+dv}
vin_n in_n 0 {vcmi-dv}
vout_p out_p 0 {vcmi}
vout_n out_n 0 {vcmi}

.control
* straight paths
op
let r_pp = 1e-3/i(vout_p)
let r_nn = -1e-3/i(vout_n)
echo "ron_in_p_out_p_ohm = $&r_pp"
echo "ron_in_n_out_n_ohm = $&r_nn"
set r_pp = $&r_pp
set r_nn = $&r_nn

* crossed paths
alter vref dc=0
alter vref_b dc={vdd}
op
let r_pn = 1e-3/i(vout_n)
let r_np = -1e-3/i(vout_p)
echo "ron_in_p_out_n_ohm = $&r_pn"
echo "ron_in_n_out_p_ohm = $&r_np"
let worst = max(max($r_pp, $r_nn), max(r_pn, r_np))
echo "chopper_ron_ohm = $&worst"
.endc
.end
