* Plain cascode sink branch
.subckt plain_sink_branch OUT X VGN VBN VDDH VSS

* mirror M1, four sink-domain units of four 10 um fingers
* M1 must be the sink-domain reference's own unit to hold the ratio, so it stays as in the product
* and the OTA's area goes to MC and the bias stacks.
XM1A1 X VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XM1A2 X VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XM1A3 X VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XM1A4 X VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XM1B1 X VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XM1B2 X VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XM1B3 X VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XM1B4 X VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XM1C1 X VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XM1C2 X VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XM1C3 X VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XM1C4 X VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XM1D1 X VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XM1D2 X VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XM1D3 X VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XM1D4 X VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29

* cascode MC, four units of W=30 L=2.5 nf=3 in one p-well on X
* Wide for a low V_DSsat (0.086 V at tt), since only 0.4 V is left across MC at the bottom of the
* range. Its gm/gds is already near 2000 at L=2.5, so a longer MC would buy little.
XMCA OUT VBN X X sky130_fd_pr__nfet_g5v0d10v5 W=30 L=2.5 nf=3 ad=4.35 as=4.35 pd=30.87 ps=30.87
XMCB OUT VBN X X sky130_fd_pr__nfet_g5v0d10v5 W=30 L=2.5 nf=3 ad=4.35 as=4.35 pd=30.87 ps=30.87
XMCC OUT VBN X X sky130_fd_pr__nfet_g5v0d10v5 W=30 L=2.5 nf=3 ad=4.35 as=4.35 pd=30.87 ps=30.87
XMCD OUT VBN X X sky130_fd_pr__nfet_g5v0d10v5 W=30 L=2.5 nf=3 ad=4.35 as=4.35 pd=30.87 ps=30.87

* MC p-well to deep n-well, pocket about 25 um x 20 um
* Written as its capacitance (the kit's pw2dn at 4.7 V reverse bias), because the kit's diode on
* X breaks the operating point.
CDW X VDDH 110f

* wire loads, estimated
CWX X VSS 5f

.ends plain_sink_branch
