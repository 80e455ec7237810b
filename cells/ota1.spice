* first integrator opamp, two-stage miller with class-ab output
.subckt ota1 VDD VSS IB IN_P IN_N OUT_P OUT_N CM_IN CM_REF RST RST_B

* bias
xref_source CM_REF IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1.5 ua
xref_diode CM_REF CM_REF VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sets the loads and the common-mode sense; long like the loads

* tail, three quarters fixed and one quarter under common-mode control
xtail_fixed tail IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=216 l=2 ad=62.64 as=62.64 pd=432.58 ps=432.58 $ 28 ua
xtail_cm tail cm_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 10 ua, 5:1 from the sense branch
xcm_diode cm_gate cm_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcm_sense cm_gate CM_IN VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=5 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 2 ua at CM_REF, shorter than the loads for less capacitance on CM_IN

* input pair, each in its own well tied to the tail
xin_p first_n IN_P tail tail sky130_fd_pr__pfet_01v8_lvt w=500 l=1 ad=145 as=145 pd=1000.58 ps=1000.58 $ 500 um2 for offset and 1/f noise, 19 ua
xin_n first_p IN_N tail tail sky130_fd_pr__pfet_01v8_lvt w=500 l=1 ad=145 as=145 pd=1000.58 ps=1000.58 $ 500 um2 for offset and 1/f noise, 19 ua
xload_p first_p CM_REF VSS VSS sky130_fd_pr__nfet_01v8 w=68 l=20 ad=19.72 as=19.72 pd=136.58 ps=136.58 $ 18 ua, low gm/id and the longest l for little 1/f noise
xload_n first_n CM_REF VSS VSS sky130_fd_pr__nfet_01v8 w=68 l=20 ad=19.72 as=19.72 pd=136.58 ps=136.58 $ 18 ua, low gm/id and the longest l for little 1/f noise

* first-stage common mode
* a diode load at the mean of both first-stage outputs holds their common mode at the
* sink's gate voltage; with fixed loads alone, the tail's output conductance and Cint close a
* positive common-mode loop through the virtual grounds
xcm_load_p first_p first_mean VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.8 ua at the sink's gate voltage, 128 um2 for little 1/f noise
xcm_load_n first_n first_mean VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.8 ua at the sink's gate voltage, 128 um2 for little 1/f noise
xmean_p first_p first_mean VSS sky130_fd_pr__res_high_po w=0.35 l=1002 $ 1 mohm
xmean_n first_n first_mean VSS sky130_fd_pr__res_high_po w=0.35 l=1002 $ 1 mohm

* reset
* the first-stage outputs are shorted while the outputs are, because offset would otherwise
* drive them apart and the miller capacitors would carry that step into the outputs on release
xrst_first_n first_p RST first_n VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst_first_p first_p RST_B first_n VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output p
xsink_p OUT_P first_p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 30 ua
xsource_p OUT_P IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 15 ua, vdsat under 0.1 v
xpush_p OUT_P push_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 15 ua, 10:1
xpush_diode_p push_p push_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpush_sense_p push_p first_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.5 ad=0.75 as=0.75 pd=5.78 ps=5.78 $ sets the push current to half the sink
xzero_p first_p comp_p VSS sky130_fd_pr__res_high_po w=1.41 l=13 $ 3.2 kohm, zero near the output pole; longer overcompensates at ff, -40 c
xcomp_p0 comp_p OUT_P sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 1.7 pf, 3.4 pf a side for 62 deg at ss, 125 c
xcomp_p1 comp_p OUT_P sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 1.7 pf, 3.4 pf a side for 62 deg at ss, 125 c

* output n
xsink_n OUT_N first_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 30 ua
xsource_n OUT_N IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 15 ua, vdsat under 0.1 v
xpush_n OUT_N push_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 15 ua, 10:1
xpush_diode_n push_n push_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpush_sense_n push_n first_p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.5 ad=0.75 as=0.75 pd=5.78 ps=5.78 $ sets the push current to half the sink
xzero_n first_n comp_n VSS sky130_fd_pr__res_high_po w=1.41 l=13 $ 3.2 kohm, zero near the output pole; longer overcompensates at ff, -40 c
xcomp_n0 comp_n OUT_N sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 1.7 pf, 3.4 pf a side for 62 deg at ss, 125 c
xcomp_n1 comp_n OUT_N sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 1.7 pf, 3.4 pf a side for 62 deg at ss, 125 c
.ends ota1
