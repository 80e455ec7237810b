* switched-capacitor common-mode feedback on the follower outputs
.subckt cmfb1 VDD VSS IB IN_P IN_N BIAS OUT P1 P2

* clock complements
xinv_p1_n p1_b P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_p1_p p1_b P1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv_p2_n p2_b P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_p2_p p2_b P2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* replica follower with its gate on ground sets the low end of the window
xreplica VDD VSS IB VSS low_ref follower

* sense capacitors
xsense_p IN_P OUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pf
xsense_n IN_N OUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pf

* one refresh capacitor a side is charged from VDD and one from the replica, so that
* together they hold the centre of the window
* refresh, side p
xhigh_p high_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ 0.125 pf, small against the sense capacitors for low ripple
xlow_p low_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ 0.125 pf, small against the sense capacitors for low ripple
xcharge_high_p high_p p1_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg_charge_low_p_n low_p P1 low_ref VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg_charge_low_p_p low_p p1_b low_ref VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg_charge_bottom_p_n bottom_p P1 BIAS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg_charge_bottom_p_p bottom_p p1_b BIAS VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg_share_high_p_n high_p P2 IN_P VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg_share_high_p_p high_p p2_b IN_P VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg_share_low_p_n low_p P2 IN_P VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg_share_low_p_p low_p p2_b IN_P VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg_share_bottom_p_n bottom_p P2 OUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg_share_bottom_p_p bottom_p p2_b OUT VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* refresh, side n
xhigh_n high_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ 0.125 pf, small against the sense capacitors for low ripple
xlow_n low_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ 0.125 pf, small against the sense capacitors for low ripple
xcharge_high_n high_n p1_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg_charge_low_n_n low_n P1 low_ref VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg_charge_low_n_p low_n p1_b low_ref VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg_charge_bottom_n_n bottom_n P1 BIAS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg_charge_bottom_n_p bottom_n p1_b BIAS VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg_share_high_n_n high_n P2 IN_N VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg_share_high_n_p high_n p2_b IN_N VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg_share_low_n_n low_n P2 IN_N VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg_share_low_n_p low_n p2_b IN_N VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg_share_bottom_n_n bottom_n P2 OUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg_share_bottom_n_p bottom_n p2_b OUT VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cmfb1
