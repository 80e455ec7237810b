* a bridge of two segments a resistor, one unit a capacitor, half n without its Cp
.subckt bridge DRV DRV_B VCMI OUT_P OUT_N
xrs_p0 DRV mid_p sky130_fd_pr__res_generic_po w=1 l=10
xrs_p1 mid_p s_p sky130_fd_pr__res_generic_po w=1 l=10
xcs_p0 s_p x_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp_p0 OUT_P x_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrp_p0 x_p VCMI sky130_fd_pr__res_generic_po w=1 l=20
xrs_n0 DRV_B s_n sky130_fd_pr__res_generic_po w=1 l=20
xcs_n0 s_n x_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrp_n0 x_n VCMI sky130_fd_pr__res_generic_po w=1 l=20
.ends bridge
