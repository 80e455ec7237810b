* wien bridge, two halves driven in antiphase
.subckt bridge DRV DRV_B VCMI OUT_P OUT_N

* capacitance to the substrate of each 1 x 1253.5 um resistor, poly over field: 0.1061 fF/um2
* and 0.0553 fF/um of edge (the kit's magic extraction rules) give 0.2717 pF, which follows the
* field-oxide corner of the kit's models and is shared over the nodes of eight equal segments
.param line_node = {0.2717e-12 / 8 * sw_fox_poly_cap}

* half p
* 64 kohm: 48.2 ohm/sq over an electrical width of 0.944 um
xrs_p0 DRV rs_p1 sky130_fd_pr__res_generic_po w=1 l=156.6875
xrs_p1 rs_p1 rs_p2 sky130_fd_pr__res_generic_po w=1 l=156.6875
xrs_p2 rs_p2 rs_p3 sky130_fd_pr__res_generic_po w=1 l=156.6875
xrs_p3 rs_p3 rs_p4 sky130_fd_pr__res_generic_po w=1 l=156.6875
xrs_p4 rs_p4 rs_p5 sky130_fd_pr__res_generic_po w=1 l=156.6875
xrs_p5 rs_p5 rs_p6 sky130_fd_pr__res_generic_po w=1 l=156.6875
xrs_p6 rs_p6 rs_p7 sky130_fd_pr__res_generic_po w=1 l=156.6875
xrs_p7 rs_p7 s_p sky130_fd_pr__res_generic_po w=1 l=156.6875
csub_rs_p0 DRV 0 {line_node / 2}
csub_rs_p1 rs_p1 0 {line_node}
csub_rs_p2 rs_p2 0 {line_node}
csub_rs_p3 rs_p3 0 {line_node}
csub_rs_p4 rs_p4 0 {line_node}
csub_rs_p5 rs_p5 0 {line_node}
csub_rs_p6 rs_p6 0 {line_node}
csub_rs_p7 rs_p7 0 {line_node}
csub_rs_p8 s_p 0 {line_node / 2}

xrp_p0 x_p rp_p1 sky130_fd_pr__res_generic_po w=1 l=156.6875
xrp_p1 rp_p1 rp_p2 sky130_fd_pr__res_generic_po w=1 l=156.6875
xrp_p2 rp_p2 rp_p3 sky130_fd_pr__res_generic_po w=1 l=156.6875
xrp_p3 rp_p3 rp_p4 sky130_fd_pr__res_generic_po w=1 l=156.6875
xrp_p4 rp_p4 rp_p5 sky130_fd_pr__res_generic_po w=1 l=156.6875
xrp_p5 rp_p5 rp_p6 sky130_fd_pr__res_generic_po w=1 l=156.6875
xrp_p6 rp_p6 rp_p7 sky130_fd_pr__res_generic_po w=1 l=156.6875
xrp_p7 rp_p7 VCMI sky130_fd_pr__res_generic_po w=1 l=156.6875
csub_rp_p0 x_p 0 {line_node / 2}
csub_rp_p1 rp_p1 0 {line_node}
csub_rp_p2 rp_p2 0 {line_node}
csub_rp_p3 rp_p3 0 {line_node}
csub_rp_p4 rp_p4 0 {line_node}
csub_rp_p5 rp_p5 0 {line_node}
csub_rp_p6 rp_p6 0 {line_node}
csub_rp_p7 rp_p7 0 {line_node}
csub_rp_p8 VCMI 0 {line_node / 2}

* 5 pF as four 24.85 um square units, each its own instance for mismatch
xcs_p0 s_p x_p sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcs_p1 s_p x_p sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcs_p2 s_p x_p sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcs_p3 s_p x_p sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcp_p0 OUT_P x_p sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcp_p1 OUT_P x_p sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcp_p2 OUT_P x_p sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcp_p3 OUT_P x_p sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85

* bottom plates at X: eight metal3 plates of 26.71 x 25.25 um over field, 12.37 aF/um2
* and 40.99 aF/um of edge
cbottom_p x_p 0 100.8f

* half n
xrs_n0 DRV_B rs_n1 sky130_fd_pr__res_generic_po w=1 l=156.6875
xrs_n1 rs_n1 rs_n2 sky130_fd_pr__res_generic_po w=1 l=156.6875
xrs_n2 rs_n2 rs_n3 sky130_fd_pr__res_generic_po w=1 l=156.6875
xrs_n3 rs_n3 rs_n4 sky130_fd_pr__res_generic_po w=1 l=156.6875
xrs_n4 rs_n4 rs_n5 sky130_fd_pr__res_generic_po w=1 l=156.6875
xrs_n5 rs_n5 rs_n6 sky130_fd_pr__res_generic_po w=1 l=156.6875
xrs_n6 rs_n6 rs_n7 sky130_fd_pr__res_generic_po w=1 l=156.6875
xrs_n7 rs_n7 s_n sky130_fd_pr__res_generic_po w=1 l=156.6875
csub_rs_n0 DRV_B 0 {line_node / 2}
csub_rs_n1 rs_n1 0 {line_node}
csub_rs_n2 rs_n2 0 {line_node}
csub_rs_n3 rs_n3 0 {line_node}
csub_rs_n4 rs_n4 0 {line_node}
csub_rs_n5 rs_n5 0 {line_node}
csub_rs_n6 rs_n6 0 {line_node}
csub_rs_n7 rs_n7 0 {line_node}
csub_rs_n8 s_n 0 {line_node / 2}

xrp_n0 x_n rp_n1 sky130_fd_pr__res_generic_po w=1 l=156.6875
xrp_n1 rp_n1 rp_n2 sky130_fd_pr__res_generic_po w=1 l=156.6875
xrp_n2 rp_n2 rp_n3 sky130_fd_pr__res_generic_po w=1 l=156.6875
xrp_n3 rp_n3 rp_n4 sky130_fd_pr__res_generic_po w=1 l=156.6875
xrp_n4 rp_n4 rp_n5 sky130_fd_pr__res_generic_po w=1 l=156.6875
xrp_n5 rp_n5 rp_n6 sky130_fd_pr__res_generic_po w=1 l=156.6875
xrp_n6 rp_n6 rp_n7 sky130_fd_pr__res_generic_po w=1 l=156.6875
xrp_n7 rp_n7 VCMI sky130_fd_pr__res_generic_po w=1 l=156.6875
csub_rp_n0 x_n 0 {line_node / 2}
csub_rp_n1 rp_n1 0 {line_node}
csub_rp_n2 rp_n2 0 {line_node}
csub_rp_n3 rp_n3 0 {line_node}
csub_rp_n4 rp_n4 0 {line_node}
csub_rp_n5 rp_n5 0 {line_node}
csub_rp_n6 rp_n6 0 {line_node}
csub_rp_n7 rp_n7 0 {line_node}
csub_rp_n8 VCMI 0 {line_node / 2}

xcs_n0 s_n x_n sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcs_n1 s_n x_n sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcs_n2 s_n x_n sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcs_n3 s_n x_n sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcp_n0 OUT_N x_n sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcp_n1 OUT_N x_n sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcp_n2 OUT_N x_n sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcp_n3 OUT_N x_n sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85

cbottom_n x_n 0 100.8f

* estimated wire loads
cw_s_p s_p 0 20f
cw_x_p x_p 0 30f
cw_s_n s_n 0 20f
cw_x_n x_n 0 30f
.ends bridge
