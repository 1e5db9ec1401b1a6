* Bootstrapped source branch

.subckt source_ota INP INN OUT TAIL VDDH VSS
* tail, one sink-domain unit at 5 uA
XTAIL COMMON TAIL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=10 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
* input pair, bodies on VSS
* strong inversion with body effect on purpose, so that V_GS exceeds V_SG(MCp) and the output reaches the MCp gate
XINP MIRROR INP COMMON VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XINN OUT INN COMMON VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* mirror load
XLOADD MIRROR MIRROR VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLOADO OUT MIRROR VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* compensation, referred to VDDH like the MCp gate, about 0.8 pF for a unity gain near
* 4.2 MHz at tt (80 degrees of margin)
XCC OUT VDDH sky130_fd_pr__cap_mim_m3_1 W=20 L=20
.ends source_ota

.subckt source_stack OUT GATE XS VDDH VSS
* cascode in its own n-well, wide for a low V_SG (gm/ID 17.0, V_SDsat 0.074 V at tt)
* L below 1.2 um because the 1.2 um to 3.8 um bins give a large substrate current at high V_SD
XMCP OUT GATE XS XS sky130_fd_pr__pfet_g5v0d10v5 W=160 L=0.9 nf=16 ad=23.2 as=23.2 pd=164.64 ps=164.64
* MCp n-well to substrate, outline about 30 um x 16 um
* Written as its capacitance (the kit's pd2nw diode at 4.7 V reverse bias), for the
* same ngspice fault as the sink's p-well diode.
CDW XS VSS 150f
* wire loads
CWXS XS VSS 5f
CWGATE GATE VSS 5f
.ends source_stack

* XS is the drain of this source's mirror device in source_mirror
.subckt source_branch OUT XS XP VGN VDDH VSS
XOTA XP XS GATE VGN VDDH VSS source_ota
XSTACK OUT GATE XS VDDH VSS source_stack
.ends source_branch
