* drive buffer, two inverters
.subckt drive VDD VSS VDRV IN OUT

* input stage
* 60 um from the logic's 1 kohm
* hvt pmos: a plain pfet_01v8 of l=0.15 leaks 0.17 uA/um at ff, 125 C
xmp1 mid IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 m=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn1 mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output stage on the rail; the input stage stays on VDD, since the logic drives it from VDD
* lvt pmos in its own n-well on VDRV: its gate swings to VDD, above its source, so it is off hard;
* the kit has no lvt model at l=0.15, and 240 um keeps its gate light for the input stage
xmp2 OUT mid VDRV VDRV sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=30 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=12 ad=1.74 as=1.74 pd=12.58 ps=12.58

* estimated wire loads
cw_mid mid VSS 5f
cw_out OUT VSS 20f
.ends drive
