* bias currents and common-mode references
.subckt bias VDD VSS IBIAS IB1 IB2 VCMI VCM2

* current mirrors
xdiode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the mirrors
xmirror1 IB1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long, within 4 % up to a 1.6 v drain
xmirror2 IB2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long, within 4 % up to a 1.6 v drain

* reference divider, 2 uA at 1.8 V
xr_top VDD VCM2 VSS sky130_fd_pr__res_high_po w=0.35 l=501 $ 500 kohm
xr_mid VCM2 VCMI VSS sky130_fd_pr__res_high_po w=0.35 l=125 $ 125 kohm
xr_bottom VCMI VSS VSS sky130_fd_pr__res_high_po w=0.35 l=275 $ 275 kohm

* decoupling
xc_vcmi0 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 10 pF in all, against 190 kohm
xc_vcmi1 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc_vcmi2 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc_vcmi3 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc_vcmi4 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc_vcmi5 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc_vcmi6 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc_vcmi7 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xc_vcm2 VCM2 VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ one unit, gates only

* estimated wire loads
cw_ibias IBIAS VSS 20f
.ends bias
