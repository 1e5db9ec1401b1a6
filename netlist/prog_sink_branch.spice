* Programmable sink branch: set A's OTA, a cascode for 75 uA and the four group switches

.subckt sink_group_switch GATES LINE REPLICA BIT BITB BIAS VDDH VSS
* turn-on delay, about 1 us
* DELAY falls on a starved 0.25 uA (a fifth of the VDB diode's) into about 100 fF and rises at once,
* so only a group turning on waits. S1 to S4 follow it one inverter each.
XDP DELAY BIT VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN DELAY BIT STARVE VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDS STARVE BIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC VSS DELAY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XS1P S1 DELAY VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1N S1 DELAY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS2P S2 S1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2N S2 S1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS3P S3 S2 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3N S3 S2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* break before make, pre-charge from the replica line first
* PRE conducts from BIT rising until S2 falls, ON once S3 rises after it, OFF once S2 rises after BIT
* falls. The gates never see VGNB and VSS, or VGNB and VGNR, at once. The ON pair is weak (about
* 40 k), so what the replica left of a group's charge reaches VGNB over about 0.5 us for eight units,
* slowly enough for the reference's diode loop to follow.
XPRE1 REPLICA BIT PRE VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPRE2 PRE S2 GATES VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XON1 LINE BIT ON VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XON2 ON S3 GATES VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF1 GATES BITB OFF VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOFF2 OFF S2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sink_group_switch

* set A's sink OTA, its own leaf so that set B can be drawn and compensated apart
.subckt prog_sink_ota INP INN OUT TAIL WELL VDDH VSS
* tail, 5 uA from set B's VTPB diode in set_b_reference, drawn in that diode's four 20 um fingers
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
.ends prog_sink_ota

.subckt prog_sink_stack OUT GATE X VDDH VSS
* cascode in its own p-well, four times set A's for 75 uA at k = 15
XMC OUT GATE X X sky130_fd_pr__nfet_g5v0d10v5 W=160 L=1.5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
* deep n-well tie, as in sink_stack
XTIE X VDDH X VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends prog_sink_stack

* X is the shared drain of this output's groups in prog_sink_mirror
.subckt prog_sink_branch OUT X XNB VTPB VGNB VGNR BIAS B0 B0B B1 B1B B2 B2B B3 B3B G0 G1 G2 G3 VDDH VSS
* the pair's well on VDDH, which holds still when the other output's OTA slews
XOTA XNB X GATE VTPB VDDH VDDH VSS prog_sink_ota
XSTACK OUT GATE X VDDH VSS prog_sink_stack
XSW0 G0 VGNB VGNR B0 B0B BIAS VDDH VSS sink_group_switch
XSW1 G1 VGNB VGNR B1 B1B BIAS VDDH VSS sink_group_switch
XSW2 G2 VGNB VGNR B2 B2B BIAS VDDH VSS sink_group_switch
XSW3 G3 VGNB VGNR B3 B3B BIAS VDDH VSS sink_group_switch
.ends prog_sink_branch
