* drive buffer, two inverters
.subckt drive VDD VSS IN OUT

* input stage
* 60 um from the logic's 1 kohm; rise and fall delays within 65 ps of each other
* hvt pmos here and below: a plain pfet_01v8 of l=0.15 leaks 0.17 uA/um at ff, 125 C
xmp1 mid IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 m=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn1 mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output stage
* 6 to 24 ohm; the mean of pull-up and pull-down moves by at most 4.1 ohm between 1.62 and 1.98 V
* fanout 5 from the input stage
xmp2 OUT mid VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 m=26 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=12 ad=1.74 as=1.74 pd=12.58 ps=12.58

* estimated wire loads
cw_mid mid VSS 5f
cw_out OUT VSS 20f
.ends drive
