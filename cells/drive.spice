* drive buffer, two inverters
.subckt drive VDD VSS IN OUT

* input stage
* 48 um from the logic's 1 kohm; rise and fall delays within 30 ps
xmp1 mid IN VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn1 mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output stage
* 10 to 25 ohm, which moves by at most 4 ohm between 1.62 and 1.98 V; fanout 5 from the input stage
xmp2 OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=12 ad=1.74 as=1.74 pd=12.58 ps=12.58

* estimated wire loads
cw_mid mid VSS 5f
cw_out OUT VSS 20f
.ends drive
