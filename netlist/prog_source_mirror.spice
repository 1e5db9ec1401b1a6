* Programmable source mirror array: set B's source-domain reference and both programmable sources
.subckt prog_source_mirror VGPB XPB XQ1 XQ2 G8 G9 G10 G11 G12 G13 G14 G15 VDDH

* unit W=80 L=10 at 5 uA, set A's source unit written as one nf=4 device

* reference MPRB, four units, drain XPB held 0.3 V below VDDH by its cascode in set_b_reference
XMPRB1 XPB VGPB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XMPRB2 XPB VGPB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XMPRB3 XPB VGPB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XMPRB4 XPB VGPB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16

* PSRC1, groups of 1, 2, 4 and 8 units on one drain
XR1G0_1 XQ1 G8 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XR1G1_1 XQ1 G9 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XR1G1_2 XQ1 G9 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XR1G2_1 XQ1 G10 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XR1G2_2 XQ1 G10 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XR1G2_3 XQ1 G10 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XR1G2_4 XQ1 G10 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XR1G3_1 XQ1 G11 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XR1G3_2 XQ1 G11 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XR1G3_3 XQ1 G11 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XR1G3_4 XQ1 G11 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XR1G3_5 XQ1 G11 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XR1G3_6 XQ1 G11 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XR1G3_7 XQ1 G11 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XR1G3_8 XQ1 G11 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16

* PSRC2
XR2G0_1 XQ2 G12 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XR2G1_1 XQ2 G13 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XR2G1_2 XQ2 G13 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XR2G2_1 XQ2 G14 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XR2G2_2 XQ2 G14 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XR2G2_3 XQ2 G14 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XR2G2_4 XQ2 G14 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XR2G3_1 XQ2 G15 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XR2G3_2 XQ2 G15 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XR2G3_3 XQ2 G15 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XR2G3_4 XQ2 G15 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XR2G3_5 XQ2 G15 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XR2G3_6 XQ2 G15 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XR2G3_7 XQ2 G15 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
XR2G3_8 XQ2 G15 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16

.ends prog_source_mirror
