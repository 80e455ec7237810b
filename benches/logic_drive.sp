conversion control through the drive buffers into the bridge and the chopper
.include benches/control.inc

* supply, bias diode and rail
vdd vdd 0 {vdd}
ibias vdd ibias 5u
xbias vdd 0 ibias vdd vdd vcm2 bias
xrail vdd 0 ibias vdrv vcmi rail

* ip pins
vclk clk_s 0 pulse(0 {vdd} 20n 1n 1n 61.5n 125n)
rclk clk_s clk 100
cclk clk 0 50f
vrst rst_s 0 pwl(0 0 200n 0 202n {vdd})
rrst rst_s rst_n 1k
ven en_s 0 pwl(0 0 500n 0 502n {vdd})
ren en_s en 1k

* comparator stand-in: decisions 0 then 1 after the integrator reset
vcmp cmp_s 0 pulse(0 {vdd} 0 1n 1n 2u 4u)
rcmp cmp_s cmp 1k

xlogic vdd 0 clk rst_n en cmp drv_l drv_b_l ref_l ref_b_l cmp_clk cmfb_p1 cmfb_p2 int_rst bs bs_valid control

* drive buffers
xdrive vdd 0 vdrv drv_l drv drive
xdrive_b vdd 0 vdrv drv_b_l drv_b drive
xref vdd 0 vdrv ref_l ref drive
xref_b vdd 0 vdrv ref_b_l ref_b drive

* loads: bridge, chopper, ideal virtual grounds
xbridge drv drv_b vcmi cp_p cp_n bridge
xchop vdd 0 cp_p cp_n vg_p vg_n ref ref_b chopper
vvg_p vg_p vcmi 0
vvg_n vg_n vcmi 0

* logic outputs that the analog core would take
ccmp_clk cmp_clk 0 20f
ccmfb_p1 cmfb_p1 0 20f
ccmfb_p2 cmfb_p2 0 20f
cint_rst int_rst 0 20f

.control
save v(vdd) v(clk) v(drv) v(drv_b) v(ref) v(ref_b) v(bs_valid)
tran 20p 10u

* logic activity
let vh = v(vdd)[0]/2
let count = length(time)
let drv_high = v(drv) gt vh
let ref_high = v(ref) gt vh
let valid_high = v(bs_valid) gt vh
let drv_rise = drv_high[1,count-1] * (1 - drv_high[0,count-2])
let ref_rise = ref_high[1,count-1] * (1 - ref_high[0,count-2])
let valid_rise = valid_high[1,count-1] * (1 - valid_high[0,count-2])
let periods = floor(mean(drv_rise) * (count - 1) + 0.5)
let bits = floor(mean(valid_rise) * (count - 1) + 0.5)
let start = 1e-6
let after = time gt start
let phi1_edges = floor(mean(ref_rise * drv_high[1,count-1] * after[1,count-1]) * (count - 1) + 0.5)
let phi0_edges = floor(mean(ref_rise * (1 - drv_high[1,count-1]) * after[1,count-1]) * (count - 1) + 0.5)
echo "periods_seen = $&periods"
echo "bits_seen = $&bits"
echo "phi0_periods = $&phi0_edges"
echo "phi1_periods = $&phi1_edges"

* edge delays after the clock, from 1 us on
meas tran clock_edge when v(clk)=$&vh rise=1
let drv_min = 1
let drv_max = -1
let ref_min = 1
let ref_max = -1
foreach signal drv drv_b ref ref_b
  let high = v($signal) gt vh
  let flips = abs(high[1,count-1] - high[0,count-2]) * after[1,count-1]
  let edges = floor(mean(flips) * (count - 1) + 0.5)
  let n = 1
  while n le edges
    meas tran edge_time when v($signal)=$&vh cross=$&n td=$&start
    let since = edge_time - clock_edge
    let delay = since - 125e-9 * floor(since / 125e-9)
    if ( '$signal' eq 'drv' ) | ( '$signal' eq 'drv_b' )
      let drv_min = min(drv_min, delay)
      let drv_max = max(drv_max, delay)
    else
      let ref_min = min(ref_min, delay)
      let ref_max = max(ref_max, delay)
    end
    let n = n + 1
  end
end
let skew = max(drv_max - ref_min, ref_max - drv_min) * 1e9
let drv_delay = drv_max * 1e9
let ref_delay = ref_max * 1e9
echo "drv_delay_ns = $&drv_delay"
echo "ref_delay_ns = $&ref_delay"
echo "drive_skew_ns = $&skew"
.endc
.end
