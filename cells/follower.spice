* pmos source follower
.subckt follower VDD VSS IB IN OUT
xsource OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 3 ua, vdsat under 0.1 v
xfollower VSS IN OUT OUT sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ body on its source, own well
.ends follower
