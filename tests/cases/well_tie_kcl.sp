* well tie: one sink stack with its deep n-well tie on X, tt, 27 C
* tests/test_well_tie.py adds the kit's .lib line for tt and runs it as it stands and with the tie
* replaced by the kit's p+ diode in an n-well, the device Magic extracts for a p+ diode there.
.option reltol=1e-5 abstol=1e-13 gmin=1e-15
VS VSS 0 0
VH VDDH 0 5
VO OUT 0 2.5
VG GATE 0 1.2
IB VSS VGN 5u
XREF VGN VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XM1 X VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMC OUT GATE X X sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1.5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XTIE X VDDH X VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
op
let output_ua = -1e6 * i(vo)
let mirror_ua = 1e6 * @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
let x_v = v(x)
let kcl_ua = 1e6 * (i(vo) + i(vh) + i(vg) + i(vs))
print output_ua mirror_ua x_v kcl_ua
.endc
.end
