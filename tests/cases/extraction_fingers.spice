* fingers and dummies in the form that magic writes them
.subckt block VDD VSS IN OUT TAIL
X0 TAIL IN OUT TAIL sky130_fd_pr__pfet_01v8_lvt ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=1
X1 OUT IN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt ad=3.625 pd=25.29 as=7.25 ps=50.58 w=25 l=1
X2 TAIL IN OUT TAIL sky130_fd_pr__pfet_01v8_lvt ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=2
X3 OUT VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5
X4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=4 l=1
X5 TAIL TAIL TAIL VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=4 l=1
X6 OUT IN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt ad=7.25 pd=50.58 as=7.25 ps=50.58 w=50 l=1
X7 IN OUT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 IN OUT 1.5e-15
.ends
