* wien bridge, two halves driven in antiphase
.subckt bridge DRV DRV_B VCMI OUT_P OUT_N

* half p
* 64 kohm: 48.2 ohm/sq over an electrical width of 0.944 um
xrs_p DRV s_p sky130_fd_pr__res_generic_po w=1 l=1253.5
xrp_p x_p VCMI sky130_fd_pr__res_generic_po w=1 l=1253.5
* 5 pF as four 24.85 um square units, each its own instance for mismatch
xcs_p0 s_p x_p sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcs_p1 s_p x_p sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcs_p2 s_p x_p sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcs_p3 s_p x_p sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcp_p0 OUT_P x_p sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcp_p1 OUT_P x_p sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcp_p2 OUT_P x_p sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcp_p3 OUT_P x_p sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85

* half n
xrs_n DRV_B s_n sky130_fd_pr__res_generic_po w=1 l=1253.5
xrp_n x_n VCMI sky130_fd_pr__res_generic_po w=1 l=1253.5
xcs_n0 s_n x_n sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcs_n1 s_n x_n sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcs_n2 s_n x_n sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcs_n3 s_n x_n sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcp_n0 OUT_N x_n sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcp_n1 OUT_N x_n sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcp_n2 OUT_N x_n sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcp_n3 OUT_N x_n sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85

* estimated wire loads
cw_s_p s_p 0 20f
cw_x_p x_p 0 30f
cw_s_n s_n 0 20f
cw_x_n x_n 0 30f
.ends bridge
