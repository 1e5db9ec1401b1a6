* Bootstrapped sink branch

.subckt sink_ota INP INN OUT TAIL VDDH VSS
* tail, one source-domain unit at 5 uA
XTAIL COMMON TAIL VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* input pair
* strong inversion on purpose, so that V_SG exceeds V_GS(MC) and the output reaches the MC gate
XINP MIRROR INP COMMON VDDH sky130_fd_pr__pfet_g5v0d10v5 W=10 L=5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XINN OUT INN COMMON VDDH sky130_fd_pr__pfet_g5v0d10v5 W=10 L=5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
* end dummies, held off
XDUMPA MIRROR VDDH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=10 L=5 nf=1 ad=1.45 as=2.9 pd=10.29 ps=20.58
XDUMPB OUT VDDH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=10 L=5 nf=1 ad=1.45 as=2.9 pd=10.29 ps=20.58
* mirror load, its V_GS (1.02 V) near the output's 1.19 V at tt, so the systematic offset at X
* stays at 0.7 mV
XLOADD MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
XLOADO OUT MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
* end dummies, held off
XDUMNA MIRROR VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1 ad=0.725 as=1.45 pd=5.29 ps=10.58
XDUMNB OUT VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1 ad=0.725 as=1.45 pd=5.29 ps=10.58
* compensation, about 0.8 pF, which puts the loop's unity gain near 3.3 MHz at tt,
* a quarter or less of the X-node and OTA mirror poles (82 degrees of margin)
XCC OUT VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
.ends sink_ota

.subckt sink_stack OUT GATE X VDDH VSS
* cascode in its own p-well, gm/ID 13.7 and V_DSsat 0.10 V at 20 uA from the sizing tables
XMC OUT GATE X X sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* The p-well to deep n-well junction under MC is not written here. Magic extracts the
* pocket's overlap as a fixed capacitance from X to VDDH (120 aF/um2, no diode), so the
* extracted netlist counts it once and the schematic leaves it out.
.ends sink_stack

* X is the drain of this sink's mirror device in sink_mirror
.subckt sink_branch OUT X XN VGP VDDH VSS
XOTA XN X GATE VGP VDDH VSS sink_ota
XSTACK OUT GATE X VDDH VSS sink_stack
.ends sink_branch
