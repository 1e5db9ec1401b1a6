* Plain cascode comparison: each domain's reference device
.subckt plain_reference VGP XP VGN XN VDDH VSS

* The product's references in the same fingers (sink_mirror and source_mirror), so that both
* designs mirror from like devices. The plain design has no arrays, so they stand alone here.

* source-domain reference MPR, four units of four 20 um fingers
XMPR1A XP VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPR1B XP VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPR1C XP VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPR1D XP VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPR2A XP VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPR2B XP VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPR2C XP VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPR2D XP VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPR3A XP VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPR3B XP VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPR3C XP VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPR3D XP VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPR4A XP VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPR4B XP VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPR4C XP VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPR4D XP VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29

* sink-domain reference MNR, four units of four 10 um fingers
XMNR1A XN VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNR1B XN VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNR1C XN VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNR1D XN VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNR2A XN VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNR2B XN VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNR2C XN VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNR2D XN VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNR3A XN VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNR3B XN VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNR3C XN VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNR3D XN VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNR4A XN VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNR4B XN VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNR4C XN VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNR4D XN VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29

.ends plain_reference
