* input chopper, four nmos switches
.subckt chopper VDD VSS IN_P IN_N OUT_P OUT_N REF REF_B

* no pmos halves: near VCMI they would carry under 1 % of the current, and each output already
* has one switch on REF and one on REF_B, so the feedthrough of the two edges cancels

* straight, on while REF is high
* 120 um lvt: 8 to 18 ohm at VCMI, moving by at most 5.3 ohm between 1.62 and 1.98 V
xmn_pp IN_P REF OUT_P VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 m=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn_nn IN_N REF OUT_N VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 m=20 ad=1.74 as=1.74 pd=12.58 ps=12.58

* crossed, on while REF is low
xmn_pn IN_P REF_B OUT_N VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 m=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn_np IN_N REF_B OUT_P VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 m=20 ad=1.74 as=1.74 pd=12.58 ps=12.58

* estimated wire loads
cw_in_p IN_P VSS 10f
cw_in_n IN_N VSS 10f
cw_out_p OUT_P VSS 10f
cw_out_n OUT_N VSS 10f
cw_ref REF VSS 15f
cw_ref_b REF_B VSS 15f
.ends chopper
