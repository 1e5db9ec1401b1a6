* Cross-domain mirror
.subckt cross_domain VDD VDDH VSS IVCM G DA DB DC VGP XP VGN XN VTP VTN VWN VCP VCN EN ENH ENHB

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

* source-domain reference cascode, unit W=40 L=5 nf=4, n-wells on XP (gm/ID 10.2 at tt)
* MPR itself sits in source_mirror, in one array with the source mirror devices.
XMPRC1 VGP VCP XP XP sky130_fd_pr__pfet_g5v0d10v5 W=40 L=5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMPRC2 VGP VCP XP XP sky130_fd_pr__pfet_g5v0d10v5 W=40 L=5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMPRC3 VGP VCP XP XP sky130_fd_pr__pfet_g5v0d10v5 W=40 L=5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMPRC4 VGP VCP XP XP sky130_fd_pr__pfet_g5v0d10v5 W=40 L=5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16

* VCP stack, one cascode unit over 0.3 V so that XP sits 0.3 V below VDDH
* 183 squares, about 60 k
XRVCP VDDH XPS VSS sky130_fd_pr__res_high_po W=0.69 L=126.3
XMVCP VCP VCP XPS XPS sky130_fd_pr__pfet_g5v0d10v5 W=40 L=5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16

* transfer copy into the sink domain
* Its cascode matches the reference's, so the copy sits at the V_SD of the reference. It is
* written in MPR's 20 um fingers, as the source mirror array extracts, so that the two match.
XMPT1A XT VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPT1B XT VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPT1C XT VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPT1D XT VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPT2A XT VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPT2B XT VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPT2C XT VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPT2D XT VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPT3A XT VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPT3B XT VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPT3C XT VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPT3D XT VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPT4A XT VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPT4B XT VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPT4C XT VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPT4D XT VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPTC1 VGN VCP XT XT sky130_fd_pr__pfet_g5v0d10v5 W=40 L=5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMPTC2 VGN VCP XT XT sky130_fd_pr__pfet_g5v0d10v5 W=40 L=5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMPTC3 VGN VCP XT XT sky130_fd_pr__pfet_g5v0d10v5 W=40 L=5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMPTC4 VGN VCP XT XT sky130_fd_pr__pfet_g5v0d10v5 W=40 L=5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16

* sink-domain reference cascode, unit W=20 L=5 nf=2, p-wells on XN (gm/ID 11.1 at tt)
* MNR itself sits in sink_mirror, in one array with the sink mirror devices.
XMNRC1 VGN VCN XN XN sky130_fd_pr__nfet_g5v0d10v5 W=20 L=5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNRC2 VGN VCN XN XN sky130_fd_pr__nfet_g5v0d10v5 W=20 L=5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNRC3 VGN VCN XN XN sky130_fd_pr__nfet_g5v0d10v5 W=20 L=5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNRC4 VGN VCN XN XN sky130_fd_pr__nfet_g5v0d10v5 W=20 L=5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VCN stack, a 5 uA copy into one cascode unit over 0.3 V
XMPQ1 XQ VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPQ2 XQ VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPQ3 XQ VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPQ4 XQ VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPQC VCN VCP XQ XQ sky130_fd_pr__pfet_g5v0d10v5 W=40 L=5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMVCN VCN VCN XNS XNS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 183 squares, about 60 k
XRVCN XNS VSS VSS sky130_fd_pr__res_high_po W=0.69 L=126.3

* OTA tail lines, one diode a domain that no mirror device shares
* Each OTA tail's drain moves with VDDH, and its C_gd on a gate line that the outputs share put
* that ripple into every output. The diodes below take that charge instead, and their feeds are
* cascoded copies, so nothing moving reaches VGP or VGN. 10 uA from VDDH in all.
* sink OTAs (pfet tails): one source-domain unit as a diode, fed by one sink-domain unit on VGN
XMTP1 VTP VTP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMTP2 VTP VTP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMTP3 VTP VTP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMTP4 VTP VTP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMTPC VTP VCN XTP VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTPA XTP VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMTPB XTP VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMTPD XTP VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMTPE XTP VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
* source OTAs (nfet tails): one sink-domain unit as a diode, fed by one source-domain unit on VGP
XMTNA VTN VTN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMTNB VTN VTN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMTND VTN VTN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMTNE VTN VTN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMTNC VTN VCP XTN VDDH sky130_fd_pr__pfet_g5v0d10v5 W=40 L=5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMTN1 XTN VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMTN2 XTN VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMTN3 XTN VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMTN4 XTN VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29

* n-well line of the sink OTAs' input pairs, 3.4 to 4.0 V from VSS over the corners
* The pairs need body effect for the OTA's output reach, but a well on VDDH pumps its ripple into
* XN and X through the pairs. Three diodes on VSS hold the well instead, fed by a cascoded quarter
* unit on VGP (1.25 uA). W=2 L=2 puts each diode near 1.2 V there, so the well sits 1.5 to 1.9 V
* above the pairs' common source at every corner and still below VDDH.
XMW XW VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMWC VWN VCP XW VDDH sky130_fd_pr__pfet_g5v0d10v5 W=10 L=5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMWD1 VWN VWN XWD1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWD2 XWD1 XWD1 XWD2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWD3 XWD2 XWD2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* enable, shifted to the high domain for every clamp on a 5 V line
XLEVEL EN VDD VDDH VSS ENH ENHB level_up

* enable clamps, every gate line to its own rail while ENH is low
* W=1 L=1 leaks under 0.1 nA at ff_hot (125 C), 5 ppm of the 20 uA that VGP and VGN carry, and
* still pulls each line to its rail within about 1 us. With VGP at VDDH every pfet copy is off,
* the VWN feed too, and VCN and VCP at their rails cut the cascodes of every copy.
XENP1 VGP ENH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENP2 VCP ENH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENP3 VTP ENH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENN1 VGN ENHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENN2 VCN ENHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENN3 VTN ENHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, estimated
* VGP, XP, VGN and XN run to both arrays and all eight branches. The source-domain lines (VGP,
* XP, VCP) are to be routed over an n-well on VDDH, so their loads sit on VDDH. Over the
* substrate the same 150 fF would turn VDDH ripple into about 0.09 uA/V at 100 kHz on VGP and XP,
* which was the largest share of the outputs' ripple (Design failures, VDDH ripple paths).
CWVGP VGP VDDH 150f
CWXP XP VDDH 150f
CWVGN VGN VSS 150f
CWXN XN VSS 150f
CWVCM IVCM VSS 20f
CWVCP VCP VDDH 20f
CWVTP VTP VSS 150f
CWVTN VTN VSS 150f
CWVWN VWN VSS 150f
CWVCN VCN VSS 20f

.ends cross_domain
