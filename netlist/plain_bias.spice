* Cascode bias of the plain cascode outputs
.subckt plain_bias VGP VGN VBP VBN VDDH VSS

* gate of the VBN stack's cascodes
* A quarter of a sink-domain unit (1.25 uA) into a quarter of one MCp unit, under four 60 k in
* series, puts VHP within 10 mV of VBP. VBP itself would close a loop through both stacks that
* can rest at zero current.
XMNH VHP VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMBH VHP VHP XBH XBH sky130_fd_pr__pfet_g5v0d10v5 W=5 L=5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
XRH1 VDDH RH1 VSS sky130_fd_pr__res_high_po W=0.69 L=126.3
XRH2 RH1 RH2 VSS sky130_fd_pr__res_high_po W=0.69 L=126.3
XRH3 RH2 RH3 VSS sky130_fd_pr__res_high_po W=0.69 L=126.3
XRH4 RH3 XBH VSS sky130_fd_pr__res_high_po W=0.69 L=126.3

* VBN stack, four source-domain units (20 uA) into a copy of MC over 0.3 V, so X sits at XN
XMPQA PQ VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMPQB PQ VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMPQC PQ VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMPQD PQ VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32
* cascodes like MCp, which hold the units above at the source reference's 0.3 V, n-wells on PQ
XMPQCA VBN VHP PQ PQ sky130_fd_pr__pfet_g5v0d10v5 W=20 L=5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPQCB VBN VHP PQ PQ sky130_fd_pr__pfet_g5v0d10v5 W=20 L=5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPQCC VBN VHP PQ PQ sky130_fd_pr__pfet_g5v0d10v5 W=20 L=5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPQCD VBN VHP PQ PQ sky130_fd_pr__pfet_g5v0d10v5 W=20 L=5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBNA VBN VBN XBN XBN sky130_fd_pr__nfet_g5v0d10v5 W=30 L=2.5 nf=3 ad=4.35 as=4.35 pd=30.87 ps=30.87
XMBNB VBN VBN XBN XBN sky130_fd_pr__nfet_g5v0d10v5 W=30 L=2.5 nf=3 ad=4.35 as=4.35 pd=30.87 ps=30.87
XMBNC VBN VBN XBN XBN sky130_fd_pr__nfet_g5v0d10v5 W=30 L=2.5 nf=3 ad=4.35 as=4.35 pd=30.87 ps=30.87
XMBND VBN VBN XBN XBN sky130_fd_pr__nfet_g5v0d10v5 W=30 L=2.5 nf=3 ad=4.35 as=4.35 pd=30.87 ps=30.87
* four 60 k in parallel, matched to the VCN stack's resistor in cross_domain
XRN1 XBN VSS VSS sky130_fd_pr__res_high_po W=0.69 L=126.3
XRN2 XBN VSS VSS sky130_fd_pr__res_high_po W=0.69 L=126.3
XRN3 XBN VSS VSS sky130_fd_pr__res_high_po W=0.69 L=126.3
XRN4 XBN VSS VSS sky130_fd_pr__res_high_po W=0.69 L=126.3

* VBP stack, four sink-domain units (20 uA) written finger by finger like the reference
XMNQA1 NQ VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNQA2 NQ VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNQA3 NQ VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNQA4 NQ VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNQB1 NQ VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNQB2 NQ VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNQB3 NQ VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNQB4 NQ VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNQC1 NQ VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNQC2 NQ VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNQC3 NQ VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNQC4 NQ VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNQD1 NQ VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNQD2 NQ VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNQD3 NQ VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNQD4 NQ VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
* cascodes like MC from VBN, which hold the units below at XN, p-wells on NQ
XMNQCA VBP VBN NQ NQ sky130_fd_pr__nfet_g5v0d10v5 W=30 L=2.5 nf=3 ad=4.35 as=4.35 pd=30.87 ps=30.87
XMNQCB VBP VBN NQ NQ sky130_fd_pr__nfet_g5v0d10v5 W=30 L=2.5 nf=3 ad=4.35 as=4.35 pd=30.87 ps=30.87
XMNQCC VBP VBN NQ NQ sky130_fd_pr__nfet_g5v0d10v5 W=30 L=2.5 nf=3 ad=4.35 as=4.35 pd=30.87 ps=30.87
XMNQCD VBP VBN NQ NQ sky130_fd_pr__nfet_g5v0d10v5 W=30 L=2.5 nf=3 ad=4.35 as=4.35 pd=30.87 ps=30.87
* a copy of MCp under 0.3 V, so XS sits at XP, with four 60 k in parallel as in the VCP stack
XMBPA VBP VBP XBP XBP sky130_fd_pr__pfet_g5v0d10v5 W=20 L=5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBPB VBP VBP XBP XBP sky130_fd_pr__pfet_g5v0d10v5 W=20 L=5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBPC VBP VBP XBP XBP sky130_fd_pr__pfet_g5v0d10v5 W=20 L=5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBPD VBP VBP XBP XBP sky130_fd_pr__pfet_g5v0d10v5 W=20 L=5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRP1 VDDH XBP VSS sky130_fd_pr__res_high_po W=0.69 L=126.3
XRP2 VDDH XBP VSS sky130_fd_pr__res_high_po W=0.69 L=126.3
XRP3 VDDH XBP VSS sky130_fd_pr__res_high_po W=0.69 L=126.3
XRP4 VDDH XBP VSS sky130_fd_pr__res_high_po W=0.69 L=126.3

* wire loads, estimated
* VBN and VBP run to four branches each, like VGN and VGP. VBP is a source-domain line, so it is
* routed over an n-well on VDDH as VGP and XP are, and its load sits on VDDH.
CWVBN VBN VSS 150f
CWVBP VBP VDDH 150f
CWVHP VHP VSS 10f
CWPQ PQ VSS 5f
CWNQ NQ VSS 5f

.ends plain_bias
