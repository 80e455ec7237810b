* an integrator flat, as Magic extracts it: Cint units, input resistors in segments, wiring capacitance
.subckt integ1 VDD VSS IB VCMI VG_P VG_N OTA_P OTA_N INT_P INT_N CM_CTRL CM_IN BUF_P BUF_N CMFB_P1 CMFB_P2 INT_RST
X1 VG_P INT_P sky130_fd_pr__cap_mim_m3_1 l=29.73 w=29.73
X2 INT_P VG_P sky130_fd_pr__cap_mim_m3_1 l=29.73 w=29.73
X3 VG_N INT_N sky130_fd_pr__cap_mim_m3_1 l=29.73 w=29.73
X4 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=29.73 w=8
X5 net_2_1 VG_P VSS sky130_fd_pr__res_high_po_0p35 l=50.1
X6 net_2_1 net_3_1 VSS sky130_fd_pr__res_high_po_0p35 l=50.1
X7 VCMI net_3_1 VSS sky130_fd_pr__res_high_po_0p35 l=50.1
X8 VG_N net_5_1 VSS sky130_fd_pr__res_high_po_0p35 l=50.1
X9 net_5_1 VCMI VSS sky130_fd_pr__res_high_po_0p35 l=50.1
X10 xota_first_p xota_comp_p VSS sky130_fd_pr__res_high_po_0p35 l=25.05
C1 INT_P VG_P 2.2e-12
C2 net_2_1 VSS 1.1e-15
.ends integ1
