* Bootstrapped source branch

.subckt source_ota INP INN OUT TAIL VDDH VSS
* tail, 5 uA from the VTN diode in cross_domain, drawn in that diode's four 10 um fingers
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
.ends source_ota

.subckt source_stack OUT GATE XS VDDH VSS
* cascode in its own n-well, W=40 in four 10 um fingers, gm/ID 12.9 and V_SDsat 0.13 V at 20 uA
* Its gate overlap and drain junction are the output's capacitance, so it is kept narrow (14.4 fF
* at the pin at 1 MHz with the branch extracted, against 54 fF at W=160). The OTA's reach to
* its gate at sf_cold falls from 0.27 V to 0.19 V of margin for it.
* L below 1.2 um because the 1.2 um to 3.8 um bins give a large substrate current at high V_SD
XMCP OUT GATE XS XS sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.9 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* VDDH reaches no device here. It is a port only so that both stacks have the same pins.
* The n-well to substrate junction (XS to VSS) is not written here. Magic extracts the well's
* area as a fixed 120 aF/um2 with no diode (12.9 fF), so the extracted netlist counts it once.
.ends source_stack

* XS is the drain of this source's mirror device in source_mirror
.subckt source_branch OUT XS XP VTN VDDH VSS
XOTA XP XS GATE VTN VDDH VSS source_ota
XSTACK OUT GATE XS VDDH VSS source_stack
.ends source_branch
