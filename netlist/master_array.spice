* Master mirror array
.subckt master_array G DA DB DC DE VSS

* row order D A B E A B E C E B A E B A D
* unit W=20 L=4 nf=2 at 5 uA, gm/ID 17.6 and V_DSsat 0.095 V from the sizing tables at tt
* E feeds set B's source-domain reference, so it carries four units like A and B
XD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=2.9 as=4.35 pd=20.58 ps=30.87
XA1 DA G VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XB1 DB G VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XE1 DE G VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XA2 DA G VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XB2 DB G VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XE2 DE G VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1 DC G VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XE3 DE G VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XB3 DB G VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XA3 DA G VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XE4 DE G VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XB4 DB G VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XA4 DA G VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XD2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=2.9 as=4.35 pd=20.58 ps=30.87

.ends master_array
