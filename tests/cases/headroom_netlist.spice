* small integrator netlist with known output and buffer devices
.subckt buffer VDD VSS IB IN OUT
xsource OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2
xfollower VSS IN OUT OUT sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
.ends buffer

.subckt amplifier VDD VSS IB IN_P IN_N OUT_P OUT_N
xsink_p OUT_P IN_N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5
xsource_p VDD IB OUT_P VDD sky130_fd_pr__pfet_01v8_lvt
+ w=120 l=2
xsink_n OUT_N IN_P VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 $ drain and source kept in order
xsource_n OUT_N IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=2
xtail tail IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=2
.ends amplifier

.subckt integ1 VDD VSS IB VCMI VG_P VG_N OTA_P OTA_N INT_P INT_N CM_CTRL CM_IN BUF_P BUF_N CMFB_P1 CMFB_P2 INT_RST
xamp VDD VSS IB VG_P VG_N OTA_P OTA_N amplifier
xbuffer_p VDD VSS IB INT_P BUF_P buffer
xbuffer_n VDD VSS IB INT_N BUF_N buffer
xshort OTA_P INT_RST OTA_N VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
xsample BUF_P CMFB_P2 CM_CTRL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xcint VG_P INT_P sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends integ1
