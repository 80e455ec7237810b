input-referred noise of the first opamp in place

* supplies, bias and references
vdd vdd 0 {vdd}
ib ib 0 5u
vcmi_source vcmi_drive 0 {vdd*275/900}
rcmi vcmi_drive vcmi 191k
ccmi vcmi 0 10p

* bridge, both drives held at mid-supply through the drive resistance
vdrv drv_source 0 {vdd/2}
rdrv drv_source drv 200
vdrv_b drv_b_source 0 {vdd/2}
rdrv_b drv_b_source drv_b 200
xbridge drv drv_b vcmi cp_p cp_n bridge

* chopper held straight
vref ref_source 0 {vdd}
rref ref_source ref 200
vref_b ref_b_source 0 0
rref_b ref_b_source ref_b 200
xchopper vdd 0 cp_p cp_n vg_p vg_n ref ref_b chopper

* second integrator as the load of the buffers
vcm2 vcm2_source 0 {vdd*0.8/1.8}
rcm2 vcm2_source vcm2 10k
ib2 ib2 0 5u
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
* this source; the inductor is a short for dc
vsearch search 0 0.7
lsearch search cm_in 1meg

* a unit differential current beside the input pair stands for a differential input of 1/gm,
* so the gain from it refers each device's noise to the opamp input
iprobe_p xdut.xota.tail xdut.xota.first_n dc 0 ac 0.5
iprobe_n xdut.xota.tail xdut.xota.first_p dc 0 ac 0.5 180

.control
set num_threads=1
save v(vdd) v(ota_p) v(ota_n) v(xdut.cm_ref)

* settle the feedback with its clocks running
op
let start = v(xdut.cm_ref)
set supply = "$&v(vdd)"
alter vsearch = $&start
tran 5n 40u 0 10n
let cm = (v(ota_p) + v(ota_n)) / 2
meas tran cm_settled avg cm from=36u to=40u
set settled = "$&cm_settled"
echo "ota1_cm_settled_v = $settled"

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
let miss = abs($found - $settled)
if miss > 0.01
  echo "error: the operating point misses the settled common mode by more than 10 mV"
  quit 1
end
let gm_pair = @m.xdut.xota.xin_p.msky130_fd_pr__pfet_01v8_lvt[gm]
set gm_pair = "$&gm_pair"

* noise at the virtual grounds, points at 1, 10, 100 hz, 1 and 10 khz; each device's own
* spectrum is kept only at summary points, so every point is one
save all
noise v(vg_p,vg_n) iprobe_p dec 10 1 10k 1

* noise leaves its integrated plot current; the spectra are in the one before it
setplot previous
let scale = inoise_spectrum / (onoise_spectrum * $gm_pair)

* ota1's own devices, referred to its input
let pair = 0 * frequency
let pair_thermal = 0 * frequency
let others = 0 * frequency
let others_thermal = 0 * frequency
foreach device xin_p.msky130_fd_pr__pfet_01v8_lvt xin_n.msky130_fd_pr__pfet_01v8_lvt
  let pair = pair + (onoise.m.xdut.xota.{$device} * scale)^2
  let pair_thermal = pair_thermal + (onoise.m.xdut.xota.{$device} * scale)^2 - (onoise.m.xdut.xota.{$device}.1overf * scale)^2
end
foreach device xref_source.msky130_fd_pr__pfet_01v8_lvt xref_diode.msky130_fd_pr__nfet_01v8 xtail_fixed.msky130_fd_pr__pfet_01v8_lvt xtail_cm.msky130_fd_pr__pfet_01v8_lvt xcm_diode.msky130_fd_pr__pfet_01v8_lvt xcm_sense.msky130_fd_pr__nfet_01v8 xload_p.msky130_fd_pr__nfet_01v8 xload_n.msky130_fd_pr__nfet_01v8 xcm_load_p.msky130_fd_pr__nfet_01v8_lvt xcm_load_n.msky130_fd_pr__nfet_01v8_lvt xrst_first_n.msky130_fd_pr__nfet_01v8 xrst_first_p.msky130_fd_pr__pfet_01v8_lvt xsink_p.msky130_fd_pr__nfet_01v8_lvt xsource_p.msky130_fd_pr__pfet_01v8_lvt xpush_p.msky130_fd_pr__pfet_01v8_lvt xpush_diode_p.msky130_fd_pr__pfet_01v8_lvt xpush_sense_p.msky130_fd_pr__nfet_01v8_lvt xsink_n.msky130_fd_pr__nfet_01v8_lvt xsource_n.msky130_fd_pr__pfet_01v8_lvt xpush_n.msky130_fd_pr__pfet_01v8_lvt xpush_diode_n.msky130_fd_pr__pfet_01v8_lvt xpush_sense_n.msky130_fd_pr__nfet_01v8_lvt
  let others = others + (onoise.m.xdut.xota.{$device} * scale)^2
  let others_thermal = others_thermal + (onoise.m.xdut.xota.{$device} * scale)^2 - (onoise.m.xdut.xota.{$device}.1overf * scale)^2
end
foreach resistor xmean_p.rbody xmean_p.rhead xmean_n.rbody xmean_n.rhead xzero_p.rbody xzero_p.rhead xzero_n.rbody xzero_n.rhead
  let others = others + (onoise_r.xdut.xota.{$resistor} * scale)^2
  let others_thermal = others_thermal + (onoise_r.xdut.xota.{$resistor} * scale)^2
end

* stop if the poly resistor model makes no noise, since the sum would then leave them out
let mean_thermal = onoise_r.xdut.xota.xmean_p.rbody_thermal
if mean_thermal[40] <= 0
  echo "error: the first-stage mean resistors show no thermal noise"
  quit 1
end

* densities and shares; the white level is the part without 1/f noise at 10 khz
let total = pair + others
let thermal = pair_thermal + others_thermal
let density_1hz = sqrt(total[0]) * 1e9
let density_10hz = sqrt(total[10]) * 1e9
let density_100hz = sqrt(total[20]) * 1e9
let density_white = sqrt(thermal[40]) * 1e9
let share_1hz = 100 * pair[0] / total[0]
let share_10hz = 100 * pair[10] / total[10]
let share_white = 100 * pair_thermal[40] / thermal[40]
let share_least = share_1hz
if share_10hz < share_1hz
  let share_least = share_10hz
end
echo "ota1_noise_1hz_nv = $&density_1hz"
echo "ota1_noise_10hz_nv = $&density_10hz"
echo "ota1_noise_100hz_nv = $&density_100hz"
echo "ota1_noise_white_nv = $&density_white"
echo "ota1_pair_share_1hz_pct = $&share_1hz"
echo "ota1_pair_share_10hz_pct = $&share_10hz"
echo "ota1_pair_share_white_pct = $&share_white"
echo "ota1_pair_share_pct = $&share_least"

* main contributors at 1 hz, for the log
foreach device xin_p.msky130_fd_pr__pfet_01v8_lvt xload_p.msky130_fd_pr__nfet_01v8 xcm_load_p.msky130_fd_pr__nfet_01v8_lvt xpush_sense_p.msky130_fd_pr__nfet_01v8_lvt
  let part = 100 * (onoise.m.xdut.xota.{$device}[0] * scale[0])^2 / total[0]
  echo "percent of the power at 1 Hz in $device: $&part"
end
.endc
.end
