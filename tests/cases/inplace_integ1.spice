* an integrator flat, as Magic extracts it, down to the replica follower's output
.subckt integ1 VDD VSS IB VCMI VG_P VG_N OTA_P OTA_N INT_P INT_N CM_CTRL CM_IN BUF_P BUF_N CMFB_P1 CMFB_P2 INT_RST
X1 VG_P INT_P sky130_fd_pr__cap_mim_m3_1 l=29.73 w=29.73
X2 VG_N INT_N sky130_fd_pr__cap_mim_m3_1 l=29.73 w=29.73
X3 xcmfb_low_ref IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends integ1
