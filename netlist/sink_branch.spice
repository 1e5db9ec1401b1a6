* Bootstrapped sink branch

.subckt sink_ota INP INN OUT TAIL WELL VDDH VSS
* tail, 5 uA from the VTP diode in cross_domain, drawn in that diode's four 20 um fingers
XTAIL1 COMMON TAIL VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
XTAIL2 COMMON TAIL VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XTAIL3 COMMON TAIL VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XTAIL4 COMMON TAIL VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=5.8 pd=20.29 ps=40.58
* input pair, W=10 L=5 a side in two 5 um fingers, drawn ABBA, in an n-well of its own on WELL
* strong inversion on purpose, so that V_SG exceeds V_GS(MC) and the output reaches the MC gate
* WELL sits near 3.7 V and holds still when VDDH moves. A well on VDDH pumped VDDH ripple into
* XN and X through the pair, and a well on COMMON lost the body effect that the reach needs.
XINP MIRROR INP COMMON WELL sky130_fd_pr__pfet_g5v0d10v5 W=5 L=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
XINN OUT INN COMMON WELL sky130_fd_pr__pfet_g5v0d10v5 W=5 L=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
XINN2 OUT INN COMMON WELL sky130_fd_pr__pfet_g5v0d10v5 W=5 L=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
XINP2 MIRROR INP COMMON WELL sky130_fd_pr__pfet_g5v0d10v5 W=5 L=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
* end dummies, held off in the pair's well
XDUMPA MIRROR WELL WELL WELL sky130_fd_pr__pfet_g5v0d10v5 W=5 L=5 nf=1 ad=0.725 as=1.45 pd=5.29 ps=10.58
XDUMPB MIRROR WELL WELL WELL sky130_fd_pr__pfet_g5v0d10v5 W=5 L=5 nf=1 ad=0.725 as=1.45 pd=5.29 ps=10.58
* mirror load, W=5 L=5 a side in two 2.5 um fingers, drawn ABBA
* its V_GS is near the output's at tt, so the systematic offset at X stays under 1 mV (0.95 mV in
* the ratio bench at tt with the branches extracted)
XLOADD MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=5 nf=1 ad=0.3625 as=0.3625 pd=2.79 ps=2.79
XLOADO OUT MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=5 nf=1 ad=0.3625 as=0.3625 pd=2.79 ps=2.79
XLOADO2 OUT MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=5 nf=1 ad=0.3625 as=0.3625 pd=2.79 ps=2.79
XLOADD2 MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=5 nf=1 ad=0.3625 as=0.3625 pd=2.79 ps=2.79
* end dummies, held off
XDUMNA MIRROR VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=5 nf=1 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XDUMNB MIRROR VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=5 nf=1 ad=0.3625 as=0.725 pd=2.79 ps=5.58
* compensation, about 0.8 pF, which puts the loop's unity gain near 3.1 MHz at tt,
* a quarter or less of the X-node and OTA mirror poles (80.5 degrees of margin, sink_loop at tt)
XCC OUT VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
.ends sink_ota

.subckt sink_stack OUT GATE X VDDH VSS
* cascode in its own p-well, gm/ID 13.7 and V_DSsat 0.10 V at 20 uA from the sizing tables
XMC OUT GATE X X sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* deep n-well tie, a pfet in a bay of the pocket's n-well ring, held off, source and drain on X
* It gives VDDH a device here, so LVS sees the ring's strap. The kit's p+ diode (pd2nw_11v0)
* would do the same but breaks KCL on X in ngspice.
XTIE X VDDH X VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The p-well to deep n-well junction under MC is not written here. Magic extracts the pocket's
* overlap as a fixed 120 aF/um2 from X to VDDH with no diode (14.9 fF), so the extracted netlist
* counts it once. The kit's pw2dn gives 32.3 fF for the same area and perimeter at 4.7 V. Magic
* also gives the tie's source the p-tap ring's area, 9.7 fF too much, so the extracted X is about
* 8 fF short. 20 fF more on X moves the loop's phase margin by 0.1 degrees (Design failures,
* Well junctions counted once).
.ends sink_stack

* X is the drain of this sink's mirror device in sink_mirror
.subckt sink_branch OUT X XN VTP VWN VDDH VSS
XOTA XN X GATE VTP VWN VDDH VSS sink_ota
XSTACK OUT GATE X VDDH VSS sink_stack
.ends sink_branch
