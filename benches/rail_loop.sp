stability of the drive rail with the four chains idle on it, idle and at the chains' average draw
* the chains, bridge and chopper idle on the rail as rail_startup builds them, and a DC draw
.subckt chains VDD VDRV VCMI LOAD=0
rdrv 0 drv 1k
rdrv_b 0 drv_b 1k
rref 0 ref 1k
rref_b 0 ref_b 1k
xdrive_p VDD 0 VDRV drv drv_o drive
xdrive_n VDD 0 VDRV drv_b drvb_o drive
xref_p VDD 0 VDRV ref ref_o drive
xref_n VDD 0 VDRV ref_b refb_o drive
xbridge drv_o drvb_o VCMI cp_p cp_n bridge
xchopper VDD 0 cp_p cp_n VCMI VCMI ref_o refb_o chopper
cw_vdrv VDRV 0 200f
cw_vcmi VCMI 0 50f
iload VDRV 0 {LOAD}
.ends chains

* the rail as the IP has it
.subckt closed VDD VDRV VCMI LOAD=0
ibias VDD ibias 5u
xbias VDD 0 ibias VDD VDD vcm2 bias
xrail VDD 0 ibias VDRV VCMI rail
xchains VDD VDRV VCMI chains LOAD={LOAD}
.ends closed

* the rail's core with its pass gate brought out
.subckt open VDD VDRV VCMI A GATE LOAD=0
ibias VDD ibias 5u
xbias VDD 0 ibias VDD VDD vcm2 bias
xrail VDD 0 ibias VDRV VCMI A GATE rail_core
xchains VDD VDRV VCMI chains LOAD={LOAD}
.ends open

* loop broken at the pass gate by Tian's method: a series voltage injection in one copy and a
* shunt current injection in another, both at the DC point of the closed loop
vdd 1 0 {vdd}
xv_idle 1 vdrv_v_idle vcmi_v_idle a_v_idle g_v_idle open LOAD=0
vinj_idle g_v_idle a_v_idle dc 0 ac 1
xi_idle 1 vdrv_i_idle vcmi_i_idle a_i_idle g_i_idle open LOAD=0
vprobe_idle a_i_idle g_i_idle 0
iinj_idle 0 g_i_idle dc 0 ac 1
xv_load 1 vdrv_v_load vcmi_v_load a_v_load g_v_load open LOAD=20u
vinj_load g_v_load a_v_load dc 0 ac 1
xi_load 1 vdrv_i_load vcmi_i_load a_i_load g_i_load open LOAD=20u
vprobe_load a_i_load g_i_load 0
iinj_load 0 g_i_load dc 0 ac 1

* output impedance with the loop closed, and a 1 pC edge: 2 mA for 0.5 ns
xz_idle 1 vdrv_z_idle vcmi_z_idle closed LOAD=0
iz_idle 0 vdrv_z_idle dc 0 ac 1
iedge_idle vdrv_z_idle 0 dc 0 pulse(0 2m 1u 0.1n 0.1n 0.4n 10u)
xz_load 1 vdrv_z_load vcmi_z_load closed LOAD=20u
iz_load 0 vdrv_z_load dc 0 ac 1
iedge_load vdrv_z_load 0 dc 0 pulse(0 2m 1u 0.1n 0.1n 0.4n 10u)

.control
* each figure is printed while its analysis is the current plot; a failed measure keeps its old
* value, so every figure starts out of range
ac dec 20 1 100meg
let cross_idle = -1
let cross_load = -1
let at_idle = -999
let at_load = -999
let z1_idle = -1
let z1_load = -1
let z3_idle = -1
let z3_load = -1
let peak_idle = -1
let peak_load = -1

* loop gain, tv from the voltage injection and ti from the current injection
let tv_idle = -v(a_v_idle) / v(g_v_idle)
let ti_idle = -i(vprobe_idle) / (i(vprobe_idle) + 1)
let loop_idle = (tv_idle * ti_idle - 1) / (tv_idle + ti_idle + 2)
let tv_load = -v(a_v_load) / v(g_v_load)
let ti_load = -i(vprobe_load) / (i(vprobe_load) + 1)
let loop_load = (tv_load * ti_load - 1) / (tv_load + ti_load + 2)
let gain_idle = db(loop_idle)
let gain_load = db(loop_load)
let phase_idle = 180 / pi * cph(loop_idle)
let phase_load = 180 / pi * cph(loop_load)
meas ac start_idle find phase_idle at=1
meas ac start_load find phase_load at=1
meas ac cross_idle when gain_idle=0 fall=1
meas ac cross_load when gain_load=0 fall=1
meas ac at_idle find phase_idle when gain_idle=0 fall=1
meas ac at_load find phase_load when gain_load=0 fall=1

* the phase at 1 Hz is taken as zero, whatever turn cph started on
let pm_idle = 180 + at_idle - 360 * floor((start_idle + 180) / 360)
let pm_load = 180 + at_load - 360 * floor((start_load + 180) / 360)

* the peak is taken above 1 MHz, so that a curve that only falls reads under 1
let z_idle = abs(v(vdrv_z_idle))
let z_load = abs(v(vdrv_z_load))
meas ac z1_idle find z_idle at=1meg
meas ac z1_load find z_load at=1meg
meas ac z3_idle find z_idle at=3meg
meas ac z3_load find z_load at=3meg
meas ac peak_idle max z_idle from=1.05meg to=100meg
meas ac peak_load max z_load from=1.05meg to=100meg
if (cross_idle < 0) | (cross_load < 0) | (at_idle < -900) | (at_load < -900)
  echo "error: the loop gain has no unity crossing"
  quit 1
end
if (z1_idle < 0) | (z1_load < 0) | (z3_idle < 0) | (z3_load < 0) | (peak_idle < 0) | (peak_load < 0)
  echo "error: the output impedance was not measured"
  quit 1
end
let pm = min(pm_idle, pm_load)
let peak_ratio = max(peak_idle / z1_idle, peak_load / z1_load)
let z1 = max(z1_idle, z1_load)
let z3 = max(z3_idle, z3_load)
let cross_mhz = max(cross_idle, cross_load) / 1e6
echo "rail_pm_deg = $&pm"
echo "rail_pm_idle_deg = $&pm_idle"
echo "rail_pm_load_deg = $&pm_load"
echo "rail_cross_mhz = $&cross_mhz"
echo "rail_peak_ratio = $&peak_ratio"
echo "rail_z_1mhz_ohm = $&z1"
echo "rail_z_3mhz_ohm = $&z3"

* 1 pC edge
tran 0.05n 2u 0 1n
let before_idle = -1
let before_load = -1
let low_idle = 10
let low_load = 10
let vcmi_idle = -1
let vcmi_load = -1
meas tran before_idle avg v(vdrv_z_idle) from=0.9u to=1u
meas tran before_load avg v(vdrv_z_load) from=0.9u to=1u
meas tran vcmi_idle avg v(vcmi_z_idle) from=0.9u to=1u
meas tran vcmi_load avg v(vcmi_z_load) from=0.9u to=1u
meas tran low_idle min v(vdrv_z_idle) from=1u to=2u
meas tran low_load min v(vdrv_z_load) from=1u to=2u
if (before_idle < 0) | (before_load < 0) | (low_idle > 9) | (low_load > 9) | (vcmi_idle < 0) | (vcmi_load < 0)
  echo "error: the edge droop was not measured"
  quit 1
end
let droop = max(before_idle - low_idle, before_load - low_load) * 1000
echo "edge_droop_mv = $&droop"
echo "vdrv_idle_v = $&before_idle"
echo "vdrv_load_v = $&before_load"
echo "vcmi_idle_v = $&vcmi_idle"
echo "vcmi_load_v = $&vcmi_load"
.endc
.end
