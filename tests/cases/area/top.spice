* Gate area test: two levels above the leaf
.include leaf.spice

.subckt middle A B VDD VSS
* 4 x 2 um2 PMOS, its parameters continued on a second line
XP1 B B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4
+ L=2 nf=4 ad=0.58 as=0.58 pd=5.16 ps=5.16
* dummy, held off, still counted
XD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
xpair A B VSS pair
.ends middle

.subckt top VDD VSS
xm1 A1 B1 VDD VSS middle
xm2 A2 B2 VDD VSS middle
xm3 A3 B3 VDD VSS middle
xleaf A4 B4 VSS pair
.ends top
