* buffered first integrator
.include ota1.spice
.include follower.spice
.include cmfb1.spice

.subckt integ1 VDD VSS IB VCMI VG_P VG_N OTA_P OTA_N INT_P INT_N CM_CTRL CM_IN BUF_P BUF_N CMFB_P1 CMFB_P2 INT_RST

* bias, every current of the block is mirrored from here
xib_diode IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 5 ua

* opamp, buffers, common-mode feedback
xota VDD VSS IB VG_P VG_N OTA_P OTA_N CM_IN cm_ref INT_RST rst_b ota1
xfollower_p VDD VSS IB INT_P BUF_P follower
xfollower_n VDD VSS IB INT_N BUF_N follower
xcmfb VDD VSS IB BUF_P BUF_N cm_ref CM_CTRL CMFB_P1 CMFB_P2 cmfb1

* integration capacitors, 28 units of 1.79 pf a side
xcint_p0 VG_P INT_P sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_p1 VG_P INT_P sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_p2 VG_P INT_P sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_p3 VG_P INT_P sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_p4 VG_P INT_P sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_p5 VG_P INT_P sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_p6 VG_P INT_P sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_p7 VG_P INT_P sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_p8 VG_P INT_P sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_p9 VG_P INT_P sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_p10 VG_P INT_P sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_p11 VG_P INT_P sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_p12 VG_P INT_P sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_p13 VG_P INT_P sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_p14 VG_P INT_P sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_p15 VG_P INT_P sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_p16 VG_P INT_P sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_p17 VG_P INT_P sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_p18 VG_P INT_P sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_p19 VG_P INT_P sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_p20 VG_P INT_P sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_p21 VG_P INT_P sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_p22 VG_P INT_P sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_p23 VG_P INT_P sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_p24 VG_P INT_P sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_p25 VG_P INT_P sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_p26 VG_P INT_P sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_p27 VG_P INT_P sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_n0 VG_N INT_N sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_n1 VG_N INT_N sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_n2 VG_N INT_N sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_n3 VG_N INT_N sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_n4 VG_N INT_N sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_n5 VG_N INT_N sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_n6 VG_N INT_N sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_n7 VG_N INT_N sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_n8 VG_N INT_N sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_n9 VG_N INT_N sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_n10 VG_N INT_N sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_n11 VG_N INT_N sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_n12 VG_N INT_N sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_n13 VG_N INT_N sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_n14 VG_N INT_N sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_n15 VG_N INT_N sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_n16 VG_N INT_N sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_n17 VG_N INT_N sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_n18 VG_N INT_N sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_n19 VG_N INT_N sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_n20 VG_N INT_N sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_n21 VG_N INT_N sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_n22 VG_N INT_N sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_n23 VG_N INT_N sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_n24 VG_N INT_N sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_n25 VG_N INT_N sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_n26 VG_N INT_N sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73
xcint_n27 VG_N INT_N sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73

* input common-mode resistors, 1 mohm
xrb_p VG_P VCMI VSS sky130_fd_pr__res_high_po w=0.35 l=1002
xrb_n VG_N VCMI VSS sky130_fd_pr__res_high_po w=0.35 l=1002

* reset
* the virtual grounds go to VCMI and the opamp outputs are shorted, with each Cint left in
* place, because shorting Cint can hold the block at VDD through a supply ramp
xrst_inv_n rst_b INT_RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrst_inv_p rst_b INT_RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrst_vg_p_n VG_P INT_RST VCMI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrst_vg_p_p VG_P rst_b VCMI VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrst_vg_n_n VG_N INT_RST VCMI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrst_vg_n_p VG_N rst_b VCMI VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrst_out_n OTA_P INT_RST OTA_N VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrst_out_p OTA_P rst_b OTA_N VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends integ1
