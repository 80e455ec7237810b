* second integrator
.subckt integ2 VDD VSS IB VCM2 IN_P IN_N OUT_P OUT_N INT_RST
xamplifier VDD VSS IB VCM2 vg_p vg_n OUT_P OUT_N OUT_P OUT_N integ2_amplifier
xnetwork VDD VSS IN_P IN_N vg_p vg_n OUT_P OUT_N INT_RST integ2_network
.ends integ2

* two-stage miller opamp with continuous-time cmfb
* VG_P rising pulls OUT_P down. SENSE_P and SENSE_N are the cmfb inputs, kept apart from
* the outputs so that a testbench can break both loops at one place.
.subckt integ2_amplifier VDD VSS IB VCM2 VG_P VG_N OUT_P OUT_N SENSE_P SENSE_N

* bias
xbias_diode IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA
xbias_p nbias IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA
xbias_n nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit nmos

* input stage
xtail tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA
xin_p first_n VG_P tail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ near weak inversion
xin_n first_p VG_N tail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ near weak inversion
xload_n first_n cm_ctrl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit pmos
xload_p first_p cm_ctrl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit pmos

* output stage
xout_p OUT_P first_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the load density
xout_n OUT_N first_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the load density
xsink_p OUT_P nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA
xsink_n OUT_N nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA

* miller compensation
xrc_p first_p comp_p VSS sky130_fd_pr__res_high_po w=0.35 l=15 $ about 1/gm of the output stage
xrc_n first_n comp_n VSS sky130_fd_pr__res_high_po w=0.35 l=15 $ about 1/gm of the output stage
xcc_p0 comp_p OUT_P sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 $ 3 pF sets a 1.5 MHz loop
xcc_p1 comp_p OUT_P sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 $ two units, each under 30 um
xcc_n0 comp_n OUT_N sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xcc_n1 comp_n OUT_N sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

* common-mode feedback
* the loads take their whole current from cm_ctrl, so the tail and the cmfb tail set it
* in the same ratio and the ratio of IB to nbias drops out of the output common mode.
xcm_sense_rp SENSE_P cm_sense VSS sky130_fd_pr__res_high_po w=0.35 l=2005 $ 2 mohm, linear over the swing
xcm_sense_rn SENSE_N cm_sense VSS sky130_fd_pr__res_high_po w=0.35 l=2005 $ 2 mohm, linear over the swing
xcm_sense_cp SENSE_P cm_sense sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1 $ 0.25 pF, cancels the sense node pole
xcm_sense_cn SENSE_N cm_sense sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1 $ 0.25 pF, cancels the sense node pole
xcm_tail cm_src nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA
xcm_sense cm_ctrl cm_sense cm_src VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt for 0.72 v at 1.62 v
xcm_ref cm_return VCM2 cm_src VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt for 0.72 v at 1.62 v
xcm_diode cm_ctrl cm_ctrl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit pmos
xcm_return cm_return cm_return VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the sense drain

* estimated wire loads
cw_vg_p VG_P VSS 10f
cw_vg_n VG_N VSS 10f
cw_first_p first_p VSS 10f
cw_first_n first_n VSS 10f
cw_out_p OUT_P VSS 20f
cw_out_n OUT_N VSS 20f
cw_cm_ctrl cm_ctrl VSS 10f
cw_cm_sense cm_sense VSS 10f
.ends integ2_amplifier

* input resistors, feedback and reset
.subckt integ2_network VDD VSS IN_P IN_N VG_P VG_N OUT_P OUT_N INT_RST

* r2, 1 mohm
xr2_p IN_P VG_P VSS sky130_fd_pr__res_high_po w=0.35 l=1002.6
xr2_n IN_N VG_N VSS sky130_fd_pr__res_high_po w=0.35 l=1002.6

* rz, 1.2 mohm
xrz_p OUT_P zero_p VSS sky130_fd_pr__res_high_po w=0.35 l=1202.7
xrz_n OUT_N zero_n VSS sky130_fd_pr__res_high_po w=0.35 l=1202.7

* c2, 5 pf as four units
xc2_p0 zero_p VG_P sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ units as in the bridge
xc2_p1 zero_p VG_P sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc2_p2 zero_p VG_P sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc2_p3 zero_p VG_P sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc2_n0 zero_n VG_N sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc2_n1 zero_n VG_N sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc2_n2 zero_n VG_N sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc2_n3 zero_n VG_N sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85

* reset switches
* they short C2 alone. Across C2 and Rz they would pull the virtual grounds to the output
* common mode, which starves the nmos input pair and lets the outputs latch at VSS.
xrst_inv_p rst_b INT_RST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for low leakage
xrst_inv_n rst_b INT_RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
* lvt, since near 1 V at 1.62 V neither plain device conducts (10 Mohm at ss, -40 C); off,
* each sees about -1 V from gate to channel
xrst_sw_np VG_P INT_RST zero_p VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 6.3 kohm at most with its pmos, ss, -40 C
xrst_sw_pp VG_P rst_b zero_p VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shortest lvt pmos
xrst_sw_nn VG_N INT_RST zero_n VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrst_sw_pn VG_N rst_b zero_n VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
cw_zero_p zero_p VSS 10f
cw_zero_n zero_n VSS 10f
cw_rst_b rst_b VSS 5f
.ends integ2_network
