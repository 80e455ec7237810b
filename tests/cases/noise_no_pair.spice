* a flat opamp whose fingers sit on VG_P and VG_N but never on the tail
.subckt integ1 VDD VSS IB VCMI VG_P VG_N OTA_P OTA_N INT_P INT_N CM_CTRL CM_IN BUF_P BUF_N CMFB_P1 CMFB_P2 INT_RST
X0 xota_first_n VG_P xota_mid VDD sky130_fd_pr__pfet_01v8_lvt ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=1
X1 xota_first_p VG_N xota_mid VDD sky130_fd_pr__pfet_01v8_lvt ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=1
X2 xota_tail VG_P xota_first_n xota_tail sky130_fd_pr__nfet_01v8 ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=1
X3 xota_tail xota_tail xota_tail xota_tail sky130_fd_pr__pfet_01v8_lvt ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=1
X4 xota_tail IB VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=2.61 pd=18.29 as=2.61 ps=18.29 w=18 l=2
.ends integ1
