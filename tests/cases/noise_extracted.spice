* the same integrator flat, as Magic extracts it: fingers, swapped ends, dummies, segments
.subckt integ1 VDD VSS IB VCMI VG_P VG_N OTA_P OTA_N INT_P INT_N CM_CTRL CM_IN BUF_P BUF_N CMFB_P1 CMFB_P2 INT_RST
X0 xota_tail VG_P xota_first_n xota_tail sky130_fd_pr__pfet_01v8_lvt ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=1
X1 xota_first_n VG_P xota_tail xota_tail sky130_fd_pr__pfet_01v8_lvt ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=1
X2 xota_tail VG_N xota_first_p xota_tail sky130_fd_pr__pfet_01v8_lvt ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=1
X3 xota_first_p VG_N xota_tail xota_tail sky130_fd_pr__pfet_01v8_lvt ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=1
X4 xota_tail xota_tail xota_tail xota_tail sky130_fd_pr__pfet_01v8_lvt ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=1
X5 xota_tail IB VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=2.61 pd=18.29 as=2.61 ps=18.29 w=18 l=2
X6 cm_ref IB VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=12 l=2
X7 xota_first_p cm_ref VSS VSS sky130_fd_pr__nfet_01v8 ad=9.86 pd=68.58 as=9.86 ps=68.58 w=68 l=20
X8 VSS cm_ref xota_first_n VSS sky130_fd_pr__nfet_01v8 ad=9.86 pd=68.58 as=9.86 ps=68.58 w=68 l=20
X9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=9.86 pd=68.58 as=9.86 ps=68.58 w=34 l=20
X10 xota_first_p net_1_2 VSS sky130_fd_pr__res_high_po_0p35 l=501
X11 net_1_2 xota_first_mean VSS sky130_fd_pr__res_high_po_0p35 l=501
X12 xota_first_n net_3_4 VSS sky130_fd_pr__res_high_po_0p35 l=501
X13 xota_first_mean net_3_4 VSS sky130_fd_pr__res_high_po_0p35 l=501
X14 OTA_P xota_first_p VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=40 l=0.5
X15 VSS xota_first_n OTA_N VSS sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=40 l=0.5
X16 xota_first_p OTA_P sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X17 VG_P net_5_6 VSS sky130_fd_pr__res_high_po_0p35 l=501
X18 net_5_6 VCMI VSS sky130_fd_pr__res_high_po_0p35 l=501
X19 VG_P INT_RST VCMI VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.35
X20 VG_P INT_P sky130_fd_pr__cap_mim_m3_1 l=29.73 w=29.73
C0 xota_first_p VSS 1.2e-15
C1 net_1_2 VSS 3.1e-16
.ends integ1
