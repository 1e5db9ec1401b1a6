* Gate area test: leaf cells
.subckt pair A B VSS
* 2 x 1 um2 with nf=2, which must not count twice
XN1 A A VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 3 x 0.5 um2, two copies by m
XN2 B A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 nf=1 m=2 ad=0.435 as=0.435 pd=3.29 ps=3.29
* not a MOSFET
XR1 A VSS VSS sky130_fd_pr__res_high_po W=0.69 L=10
C1 A VSS 10f
.ends pair
