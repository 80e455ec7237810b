* drive rail and first common-mode reference, both independent of VDD
.subckt rail VDD VSS IB VDRV VCMI

* currents from the bias diode on IB (w=8 l=4 at 5 uA); 1.25 uA a unit
xmn_ref pd IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ref pd pd VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, for output resistance at 0.3 V of drain
xmp_string vr pd VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3.75 uA, 1.25 of it to the replica
xmp_shift a pd VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference string, 2.5 uA: VCMI across the bottom, the rail above it
* the lvt diode sits on VCMI with its body at VSS like the chopper's switches, so the gate drive
* left for the chopper follows their threshold over process and temperature
xr_top vr n VSS sky130_fd_pr__res_high_po w=0.35 l=120 $ 0.3 v of overdrive for the chopper
xmn_vt n n VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr_bottom VCMI VSS VSS sky130_fd_pr__res_high_po w=0.35 l=240 $ 0.5 v, 200 kohm behind VCMI

* replica of the follower's input device, so that VDRV lands on vr
xmp_replica vr g g vr sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn_replica g IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* flipped voltage follower: m1 senses VDRV at its source and steers the pass device's gate
* own n-well on VDRV for m1 and its replica
xmp_sense d g VDRV VDRV sky130_fd_pr__pfet_01v8_lvt w=20 l=2 m=3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.75 uA, long for gain
xmn_sink d IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA: the sense current and the shift
* a fixed 0.27 V between the pass gate and d keeps m1 saturated from 1.62 to 1.98 V
xr_shift a d VSS sky130_fd_pr__res_high_po w=0.35 l=216
xmp_pass VDRV a VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 30 um: a small gate at a keeps the follower fast

* decoupling
* the follower's output is inductive above 1 MHz; 150 ohm in series with the bulk capacitance
* damps the resonance, and 10 pF takes the edges of the four chains
xc_rail0 VDRV VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc_rail1 VDRV VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc_rail2 VDRV VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc_rail3 VDRV VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc_rail4 VDRV VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc_rail5 VDRV VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc_rail6 VDRV VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc_rail7 VDRV VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xr_damp VDRV bulk sky130_fd_pr__res_generic_po w=2 l=6 $ about 150 ohm
xc_bulk VSS bulk VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 m=600 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 500 pF of gate, in inversion at the rail
xc_vr vr VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ holds the reference against the drive's edges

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
cw_a a VSS 10f
cw_d d VSS 10f
cw_g g VSS 10f
cw_vdrv VDRV VSS 100f
.ends rail
