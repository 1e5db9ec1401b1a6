* Programmable source branch: set A's OTA, a cascode for 75 uA and the four group switches

.subckt source_group_switch GATES LINE REPLICA BIT BITB BIAS VDDH VSS
* turn-on delay, as in sink_group_switch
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
XS4P S4 S3 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4N S4 S3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* break before make in pfets, each pair conducts while both its gates are low
* PRE from BIT rising until S1 rises, ON once S4 falls after it, OFF once S1 falls after BIT falls.
* The ON pair is weak (about 30 k), as in sink_group_switch.
XPRE1 REPLICA BITB PRE VDDH sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPRE2 PRE S1 GATES VDDH sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XON1 LINE BITB ON VDDH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XON2 ON S4 GATES VDDH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF1 GATES BIT OFF VDDH sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOFF2 OFF S1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends source_group_switch

* set A's source OTA, its own leaf so that set B can be drawn and compensated apart
.subckt prog_source_ota INP INN OUT TAIL VDDH VSS
* tail, 5 uA from set B's VTNB diode in set_b_reference, drawn in that diode's four 10 um fingers
XTAIL1 COMMON TAIL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=2.9 pd=10.29 ps=20.58
XTAIL2 COMMON TAIL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XTAIL3 COMMON TAIL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XTAIL4 COMMON TAIL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=2.9 pd=10.29 ps=20.58
* input pair, W=5 L=5 a side in two 2.5 um fingers, drawn ABBA, bodies on VSS
* strong inversion with body effect on purpose, so that V_GS exceeds V_SG(MCp) and the output reaches the MCp gate
XINP MIRROR INP COMMON VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=5 nf=1 ad=0.3625 as=0.3625 pd=2.79 ps=2.79
XINN OUT INN COMMON VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=5 nf=1 ad=0.3625 as=0.3625 pd=2.79 ps=2.79
XINN2 OUT INN COMMON VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=5 nf=1 ad=0.3625 as=0.3625 pd=2.79 ps=2.79
XINP2 MIRROR INP COMMON VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=5 nf=1 ad=0.3625 as=0.3625 pd=2.79 ps=2.79
* end dummies, held off
XDUMNA MIRROR VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=5 nf=1 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XDUMNB MIRROR VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=5 nf=1 ad=0.3625 as=0.725 pd=2.79 ps=5.58
* mirror load, W=10 L=5 a side in two 5 um fingers, drawn ABBA
XLOADD MIRROR MIRROR VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=5 L=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
XLOADO OUT MIRROR VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=5 L=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
XLOADO2 OUT MIRROR VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=5 L=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
XLOADD2 MIRROR MIRROR VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=5 L=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
* end dummies, held off
XDUMPA MIRROR VDDH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=5 L=5 nf=1 ad=0.725 as=1.45 pd=5.29 ps=10.58
XDUMPB MIRROR VDDH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=5 L=5 nf=1 ad=0.725 as=1.45 pd=5.29 ps=10.58
* compensation, referred to VDDH like the MCp gate, about 0.8 pF for a unity gain near
* 4.1 MHz at tt (77.2 degrees of margin, source_loop at tt)
XCC OUT VDDH sky130_fd_pr__cap_mim_m3_1 W=20 L=20
.ends prog_source_ota

.subckt prog_source_stack OUT GATE XS VDDH VSS
* cascode in its own n-well, four times set A's for 75 uA at k = 15
XMCP OUT GATE XS XS sky130_fd_pr__pfet_g5v0d10v5 W=160 L=0.9 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
.ends prog_source_stack

* XS is the shared drain of this output's groups in prog_source_mirror
.subckt prog_source_branch OUT XS XPB VTNB VGPB VGPR BIAS B0 B0B B1 B1B B2 B2B B3 B3B G0 G1 G2 G3 VDDH VSS
XOTA XPB XS GATE VTNB VDDH VSS prog_source_ota
XSTACK OUT GATE XS VDDH VSS prog_source_stack
XSW0 G0 VGPB VGPR B0 B0B BIAS VDDH VSS source_group_switch
XSW1 G1 VGPB VGPR B1 B1B BIAS VDDH VSS source_group_switch
XSW2 G2 VGPB VGPR B2 B2B BIAS VDDH VSS source_group_switch
XSW3 G3 VGPB VGPR B3 B3B BIAS VDDH VSS source_group_switch
.ends prog_source_branch
