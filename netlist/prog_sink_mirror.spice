* Programmable sink mirror array: set B's sink-domain reference and both programmable sinks
.subckt prog_sink_mirror VGNB XNB XP1 XP2 G0 G1 G2 G3 G4 G5 G6 G7 VSS

* unit W=40 L=10 at 5 uA, set A's sink unit written as one nf=4 device
* The kit scales mismatch with the whole gate area, so the unit's sigma is that of four fingers.

* reference MNRB, four units, drain XNB held at 0.3 V by its cascode in set_b_reference
XMNRB1 XNB VGNB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMNRB2 XNB VGNB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMNRB3 XNB VGNB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMNRB4 XNB VGNB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16

* PSINK1, groups of 1, 2, 4 and 8 units on one drain
XS1G0_1 XP1 G0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XS1G1_1 XP1 G1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XS1G1_2 XP1 G1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XS1G2_1 XP1 G2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XS1G2_2 XP1 G2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XS1G2_3 XP1 G2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XS1G2_4 XP1 G2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XS1G3_1 XP1 G3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XS1G3_2 XP1 G3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XS1G3_3 XP1 G3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XS1G3_4 XP1 G3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XS1G3_5 XP1 G3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XS1G3_6 XP1 G3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XS1G3_7 XP1 G3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XS1G3_8 XP1 G3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16

* PSINK2
XS2G0_1 XP2 G4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XS2G1_1 XP2 G5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XS2G1_2 XP2 G5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XS2G2_1 XP2 G6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XS2G2_2 XP2 G6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XS2G2_3 XP2 G6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XS2G2_4 XP2 G6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XS2G3_1 XP2 G7 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XS2G3_2 XP2 G7 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XS2G3_3 XP2 G7 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XS2G3_4 XP2 G7 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XS2G3_5 XP2 G7 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XS2G3_6 XP2 G7 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XS2G3_7 XP2 G7 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XS2G3_8 XP2 G7 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16

.ends prog_sink_mirror
