* strongarm comparator with nand latch
.subckt comparator VDD VSS CLK IN_P IN_N OUT

* strongarm
* every pmos is 0.3 um long, which keeps its leakage at ff and 125 C in nanoamperes
xtail common CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for low leakage
xin_p fall_p IN_P common VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for the 0.72 v input level at 1.62 v
xin_n fall_n IN_N common VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for the 0.72 v input level at 1.62 v
xlatch_np decide_n decide_p fall_p VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for low leakage
xlatch_nn decide_p decide_n fall_n VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for low leakage
xlatch_pp decide_n decide_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the nmos latch
xlatch_pn decide_p decide_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the nmos latch

* precharge
xpre_dp decide_p CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xpre_dn decide_n CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xpre_fp fall_p CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xpre_fn fall_n CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum

* buffers
* the latch's gate capacitance depends on its state, so it is kept off the decision nodes
xbuf1_pp set_inverted decide_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xbuf1_pn set_inverted decide_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xbuf1_np reset_inverted decide_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xbuf1_nn reset_inverted decide_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xbuf2_pp set_b set_inverted VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xbuf2_pn set_b set_inverted VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xbuf2_np reset_b reset_inverted VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xbuf2_nn reset_b reset_inverted VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum

* nand sr latch
xnand_q_pa q set_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xnand_q_pb q q_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xnand_q_na q set_b stack_q VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xnand_q_nb stack_q q_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xnand_qb_pa q_b reset_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xnand_qb_pb q_b q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xnand_qb_na q_b reset_b stack_qb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xnand_qb_nb stack_qb q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum

* output buffer
xout_p OUT q_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the bit register
xout_n OUT q_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the bit register

* estimated wire loads
cw_common common VSS 5f
cw_fall_p fall_p VSS 3f
cw_fall_n fall_n VSS 3f
cw_decide_p decide_p VSS 5f
cw_decide_n decide_n VSS 5f
cw_set_inverted set_inverted VSS 2f
cw_reset_inverted reset_inverted VSS 2f
cw_set_b set_b VSS 3f
cw_reset_b reset_b VSS 3f
cw_q q VSS 3f
cw_q_b q_b VSS 3f
cw_out OUT VSS 10f
.ends comparator
