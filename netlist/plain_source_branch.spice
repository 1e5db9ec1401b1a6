* Plain cascode source branch
.subckt plain_source_branch OUT XS VGP VBP VDDH VSS

* mirror M1p, four source-domain units of four 20 um fingers, as the reference in plain_reference
XM1PA1 XS VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XM1PA2 XS VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XM1PA3 XS VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XM1PA4 XS VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XM1PB1 XS VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XM1PB2 XS VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XM1PB3 XS VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XM1PB4 XS VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XM1PC1 XS VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XM1PC2 XS VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XM1PC3 XS VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XM1PC4 XS VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XM1PD1 XS VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XM1PD2 XS VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XM1PD3 XS VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XM1PD4 XS VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29

* cascode MCp, four units of W=20 L=5 nf=2 in one n-well on XS
* L=5 because L=0.9 has nine times the output conductance and 1.2 um to 3.8 um give a large
* substrate current. V_SDsat is 0.23 V at tt, inside the 0.4 V left at the bottom of the range.
XMCPA OUT VBP XS XS sky130_fd_pr__pfet_g5v0d10v5 W=20 L=5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCPB OUT VBP XS XS sky130_fd_pr__pfet_g5v0d10v5 W=20 L=5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCPC OUT VBP XS XS sky130_fd_pr__pfet_g5v0d10v5 W=20 L=5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCPD OUT VBP XS XS sky130_fd_pr__pfet_g5v0d10v5 W=20 L=5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* MCp n-well to substrate, outline about 25 um x 20 um, as its capacitance
CDW XS VSS 150f

* wire loads, estimated
CWXS XS VSS 5f

.ends plain_source_branch
