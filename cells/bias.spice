* bias currents and the second common-mode reference
.subckt bias VDD VSS IBIAS IB1 IB2 VCM2

* current mirrors
xdiode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the mirrors
xmirror1 IB1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long, within 4 % up to a 1.6 v drain
xmirror2 IB2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long, within 4 % up to a 1.6 v drain

* second common-mode reference, 2 uA at 1.8 V; it follows VDD with integ2 and the comparator
xr_top VDD VCM2 VSS sky130_fd_pr__res_high_po w=0.35 l=501 $ 500 kohm
xr_bottom VCM2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=400 $ 400 kohm
xc_vcm2 VCM2 VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ one unit, gates only

* estimated wire loads
cw_ibias IBIAS VSS 20f
.ends bias
