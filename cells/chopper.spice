* input chopper, four transmission gates
.subckt chopper VDD VSS IN_P IN_N OUT_P OUT_N REF REF_B

* straight, on while REF is high
* near VCMI the nmos carries the current; the pmos matches its overlap capacitance so
* that the feedthrough of REF and REF_B cancels
xmn_pp IN_P REF OUT_P VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp_pp IN_P REF_B OUT_P VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn_nn IN_N REF OUT_N VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp_nn IN_N REF_B OUT_N VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* crossed, on while REF is low
xmn_pn IN_P REF_B OUT_N VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp_pn IN_P REF OUT_N VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn_np IN_N REF_B OUT_P VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp_np IN_N REF OUT_P VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* estimated wire loads
cw_in_p IN_P VSS 10f
cw_in_n IN_N VSS 10f
cw_out_p OUT_P VSS 10f
cw_out_n OUT_N VSS 10f
cw_ref REF VSS 15f
cw_ref_b REF_B VSS 15f
.ends chopper
