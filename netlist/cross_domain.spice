* Cross-domain mirror
.subckt cross_domain VDD VDDH VSS IVCM G DA DB DC VGP XP VGN XN

* master cascodes, unit W=40 L=1.5 nf=2 at 5 uA (20 um fingers)
* sizing tables at tt: gm/ID 17.8, V_DSsat 0.064 V, I_sub/I_D 0.59% for B at 3.55 V
* Bodies on their own sources (isolated p-wells), so impact ionisation in the B and C cascodes
* returns through the master devices. With L=1.5, DB sits 3.3 mV above DA at tt and 2.0 mV at ss_cold.
XMCA1 G IVCM DA DA sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCA2 G IVCM DA DA sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCA3 G IVCM DA DA sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCA4 G IVCM DA DA sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCB1 VGP IVCM DB DB sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCB2 VGP IVCM DB DB sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCB3 VGP IVCM DB DB sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCB4 VGP IVCM DB DB sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCC VCP IVCM DC DC sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* VCM stack, IVCM is the VCM node
* replica of one cascode unit, weak inversion for a low VCM on the core supply
XMVCM IVCM IVCM VCMS VCMS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 152 squares, about 50 k
XRVCM VCMS VSS VSS sky130_fd_pr__res_high_po W=0.69 L=105

* source-domain reference, unit W=80 L=10 nf=8 at 5 uA
* sizing tables: gm/ID 10.0 (tt) and 11.2 (ss), V_SDsat 0.17 V, so it stays saturated at 0.3 V
XMPR1 XP VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMPR2 XP VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMPR3 XP VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMPR4 XP VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32
* its cascode, unit W=40 L=5 nf=4, n-wells on XP (gm/ID 10.2 at tt)
XMPRC1 VGP VCP XP XP sky130_fd_pr__pfet_g5v0d10v5 W=40 L=5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMPRC2 VGP VCP XP XP sky130_fd_pr__pfet_g5v0d10v5 W=40 L=5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMPRC3 VGP VCP XP XP sky130_fd_pr__pfet_g5v0d10v5 W=40 L=5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMPRC4 VGP VCP XP XP sky130_fd_pr__pfet_g5v0d10v5 W=40 L=5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16

* VCP stack, one cascode unit over 0.3 V so that XP sits 0.3 V below VDDH
* 183 squares, about 60 k
XRVCP VDDH XPS VSS sky130_fd_pr__res_high_po W=0.69 L=126.3
XMVCP VCP VCP XPS XPS sky130_fd_pr__pfet_g5v0d10v5 W=40 L=5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16

* transfer copy into the sink domain
* Its cascode matches the reference's, so the copy sits at the V_SD of the reference.
XMPT1 XT VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMPT2 XT VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMPT3 XT VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMPT4 XT VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMPTC1 VGN VCP XT XT sky130_fd_pr__pfet_g5v0d10v5 W=40 L=5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMPTC2 VGN VCP XT XT sky130_fd_pr__pfet_g5v0d10v5 W=40 L=5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMPTC3 VGN VCP XT XT sky130_fd_pr__pfet_g5v0d10v5 W=40 L=5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMPTC4 VGN VCP XT XT sky130_fd_pr__pfet_g5v0d10v5 W=40 L=5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16

* sink-domain reference, unit W=40 L=10 at 5 uA, written finger by finger
* sizing tables: gm/ID 10.7 (tt) and 13.4 (ss), V_DSsat 0.14 V at 0.3 V
* The drawn M1 extracts as single 10 um fingers, and the kit's corner models give four such
* fingers a current up to 1.7% away from one nf=4 device of the same size (sf and fs). Each unit
* is therefore four nf=1 fingers here too, so that the reference and M1 stay like devices.
XMNR1A XN VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNR1B XN VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNR1C XN VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNR1D XN VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNR2A XN VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNR2B XN VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNR2C XN VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNR2D XN VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNR3A XN VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNR3B XN VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNR3C XN VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNR3D XN VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNR4A XN VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNR4B XN VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNR4C XN VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMNR4D XN VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
* its cascode, unit W=20 L=5 nf=2, p-wells on XN (gm/ID 11.1 at tt)
XMNRC1 VGN VCN XN XN sky130_fd_pr__nfet_g5v0d10v5 W=20 L=5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNRC2 VGN VCN XN XN sky130_fd_pr__nfet_g5v0d10v5 W=20 L=5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNRC3 VGN VCN XN XN sky130_fd_pr__nfet_g5v0d10v5 W=20 L=5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNRC4 VGN VCN XN XN sky130_fd_pr__nfet_g5v0d10v5 W=20 L=5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VCN stack, a 5 uA copy into one cascode unit over 0.3 V
XMPQ XQ VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=80 L=10 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMPQC VCN VCP XQ XQ sky130_fd_pr__pfet_g5v0d10v5 W=40 L=5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMVCN VCN VCN XNS XNS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 183 squares, about 60 k
XRVCN XNS VSS VSS sky130_fd_pr__res_high_po W=0.69 L=126.3

* wire loads, estimated
* VGP, XP, VGN and XN run to all eight branches
CWVGP VGP VSS 150f
CWXP XP VSS 150f
CWVGN VGN VSS 150f
CWXN XN VSS 150f
CWVCM IVCM VSS 20f
CWVCP VCP VSS 20f
CWVCN VCN VSS 20f

.ends cross_domain
