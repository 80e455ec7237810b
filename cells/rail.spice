* drive rail and first common-mode reference, both independent of VDD
.subckt rail VDD VSS IB VDRV VCMI
xcore VDD VSS IB VDRV VCMI a a rail_core
.ends rail

* the pass gate has its own port, so that the rail_loop bench can open the loop there
.subckt rail_core VDD VSS IB VDRV VCMI A GATE

* reference current from the bias diode on IB (w=8 l=4 at 5 uA)
xmn_ref pd IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.25 uA

* mirror on the rail itself, so that no current of the reference follows VDD
* lvt, so that the mirror conducts as the follower lifts VDRV from zero at start-up
xmp_ref pd pd VDRV VDRV sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_string g pd VDRV VDRV sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA

* reference string: VCMI across the bottom, the follower's gate at the top
xr_top g VCMI VSS sky130_fd_pr__res_high_po w=0.35 l=170 $ 0.35 v: with the sense device's vsg, the chopper's gate drive over VCMI
xr_bottom VCMI VSS VSS sky130_fd_pr__res_high_po w=0.35 l=240 $ 0.5 v, 200 kohm behind VCMI

* flipped voltage follower
* the sense device holds VDRV one vsg above g and steers the pass device through d and a
xmp_sense d g VDRV VDRV sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 4 to 5 uA in weak inversion, for gm
xmn_sink d IB VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=8 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 5.6 uA, the sense, shift and r_load currents; long for gain

* r_load sets the impedance at d, and so the loop's crossing, since the sink and the sense device
* alone would leave megohms there and a crossing beyond the pass gate's pole; from d, not from a,
* its 0.5 to 0.8 uA stays out of the 0.2 V shift, which keeps the sink saturated at ss, -40 C
xr_load d VDD VSS sky130_fd_pr__res_high_po w=0.35 l=1600 $ about 1.3 Mohm

* 0.2 V between a and d keeps the sink saturated at 1.62 V, ss, and the sense device at 1.98 V, 125 C;
* its current comes from VDD, since a rises to within 0.1 V of VDRV there
xmn_shift pv IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.31 uA, half the shift's, for the rail's current
xmp_shift_ref pv pv VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_shift A pv VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.63 uA
xr_shift A d VSS sky130_fd_pr__res_high_po w=0.35 l=320
* hvt: its larger vsg keeps a below VDRV at 1.98 V; 36 um keeps the gate small, so the pass gate's
* pole stays above the loop's crossing
xmp_pass VDRV GATE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58

* decoupling
* about 4 nF of gate on the rail itself is the loop's dominant pole: the impedance falls from the
* crossing (0.5 to 0.8 MHz with a 20 uA draw) as the capacitor's, stays under 65 ohm at 1 MHz for the
* bridge's own current, and a chain's edge of 1 pC moves the rail by well under 1 mV; 4800 units
* keep rail_load within 0.01 deg at ss, -40 C, where 3200 gave 0.0103 deg at ff, -40 C
xc_bulk VSS VDRV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 m=4800 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gate in inversion at the rail
xc_rail0 VDRV VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc_rail1 VDRV VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc_rail2 VDRV VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc_rail3 VDRV VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc_rail4 VDRV VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc_rail5 VDRV VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc_rail6 VDRV VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc_rail7 VDRV VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc_g g VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ holds the reference against the chains' edges

* VCMI decoupling, 10 pF against 200 kohm
xc_vcmi0 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc_vcmi1 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc_vcmi2 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc_vcmi3 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc_vcmi4 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc_vcmi5 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc_vcmi6 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc_vcmi7 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85

* estimated wire loads
cw_a A VSS 10f
cw_d d VSS 10f
cw_g g VSS 10f
cw_pd pd VSS 5f
cw_vdrv VDRV VSS 100f
.ends rail_core
