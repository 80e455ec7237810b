* small first integrator in schematic form, with the opamp as a subcircuit
.subckt amplifier VDD VSS IB IN_P IN_N OUT_P OUT_N CM_REF
xref CM_REF IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=2
xtail tail IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=216 l=2
xin_p first_n IN_P tail tail sky130_fd_pr__pfet_01v8_lvt w=500 l=1
xin_n first_p IN_N tail tail sky130_fd_pr__pfet_01v8_lvt w=500 l=1
xload_p first_p CM_REF VSS VSS sky130_fd_pr__nfet_01v8 w=68 l=20
xload_n first_n CM_REF VSS VSS sky130_fd_pr__nfet_01v8 w=68 l=20
xmean_p first_p first_mean VSS sky130_fd_pr__res_high_po w=0.35 l=1002
xmean_n first_n first_mean VSS sky130_fd_pr__res_high_po w=0.35 l=1002
xsink_p OUT_P first_p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5
xsink_n OUT_N first_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5
xcomp_p first_p OUT_P sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends amplifier

.subckt integ1 VDD VSS IB VCMI VG_P VG_N OTA_P OTA_N INT_P INT_N CM_CTRL CM_IN BUF_P BUF_N CMFB_P1 CMFB_P2 INT_RST
xota VDD VSS IB VG_P VG_N OTA_P OTA_N cm_ref amplifier
xrb_p VG_P VCMI VSS sky130_fd_pr__res_high_po w=0.35 l=1002
xswitch VG_P INT_RST VCMI VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xcint VG_P INT_P sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends integ1
