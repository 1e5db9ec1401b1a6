* Set B's references, the replica lines its switches pre-charge from, and its OTA tail lines
.subckt set_b_reference VDDH VSS IVCM DE VGP VCP VGN VCN ENH ENHB VGPB XPB VGNB XNB VGPR VGNR VTPB VTNB VDB XNF XPF

* master cascodes of the four E units, as the B units' in cross_domain
XMCE1 VGPB IVCM DE DE sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCE2 VGPB IVCM DE DE sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCE3 VGPB IVCM DE DE sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCE4 VGPB IVCM DE DE sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* source-domain reference cascode, as set A's; MPRB sits in prog_source_mirror
XMPRBC1 VGPB VCPB XPB XPB sky130_fd_pr__pfet_g5v0d10v5 W=40 L=5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMPRBC2 VGPB VCPB XPB XPB sky130_fd_pr__pfet_g5v0d10v5 W=40 L=5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMPRBC3 VGPB VCPB XPB XPB sky130_fd_pr__pfet_g5v0d10v5 W=40 L=5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMPRBC4 VGPB VCPB XPB XPB sky130_fd_pr__pfet_g5v0d10v5 W=40 L=5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16

* transfer copy on set A's VGP into set B's sink-domain reference, cascoded like set A's copy
* Taking it from VGPB would let the source groups' switching starve the sink reference too.
XMPTB1A XTB VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPTB1B XTB VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPTB1C XTB VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPTB1D XTB VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPTB2A XTB VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPTB2B XTB VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPTB2C XTB VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPTB2D XTB VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPTB3A XTB VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPTB3B XTB VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPTB3C XTB VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPTB3D XTB VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPTB4A XTB VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPTB4B XTB VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPTB4C XTB VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPTB4D XTB VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMPTBC1 VGNB VCPB XTB XTB sky130_fd_pr__pfet_g5v0d10v5 W=40 L=5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMPTBC2 VGNB VCPB XTB XTB sky130_fd_pr__pfet_g5v0d10v5 W=40 L=5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMPTBC3 VGNB VCPB XTB XTB sky130_fd_pr__pfet_g5v0d10v5 W=40 L=5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMPTBC4 VGNB VCPB XTB XTB sky130_fd_pr__pfet_g5v0d10v5 W=40 L=5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16

* sink-domain reference cascode, as set A's; MNRB sits in prog_sink_mirror
XMNRBC1 VGNB VCNB XNB XNB sky130_fd_pr__nfet_g5v0d10v5 W=20 L=5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNRBC2 VGNB VCNB XNB XNB sky130_fd_pr__nfet_g5v0d10v5 W=20 L=5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNRBC3 VGNB VCNB XNB XNB sky130_fd_pr__nfet_g5v0d10v5 W=20 L=5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNRBC4 VGNB VCNB XNB XNB sky130_fd_pr__nfet_g5v0d10v5 W=20 L=5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* sink replica line VGNR
* A group joins VGNR before VGNB, so its gate charge comes from here. The follower XFN sources
* whatever the gates take, and the stack puts VGNR at a unit's V_GS at 5 uA: XRNA and XRNC are
* half units at 2.5 uA, XRNB and XFN are equal at 2.5 uA with their sources at the same voltage.
XRNF1 XRNF VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XRNF2 XRNF VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XRNFC YN VCPB XRNF XRNF sky130_fd_pr__pfet_g5v0d10v5 W=20 L=5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRNB YN YN ZN VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRNA ZN ZN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=10 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XFN VDDH YN VGNR VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRNC VGNR VGNR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=10 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* holds YN while the follower's C_gs kicks it
XRNH VSS YN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29

* source replica line VGPR, the same stack in pfets
XRPF1 XRPF VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XRPF2 XRPF VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XRPFC YP VCNB XRPF VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XRPB YP YP ZP VDDH sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRPA ZP ZP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=40 L=10 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XFP VSS YP VGPR VDDH sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRPC VGPR VGPR VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=40 L=10 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRPH VDDH YP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29

* OTA tail lines of set B, as set A's in cross_domain, so no set B OTA loads VGP or VGN
XMTPB1 VTPB VTPB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMTPB2 VTPB VTPB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMTPB3 VTPB VTPB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMTPB4 VTPB VTPB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMTPBC VTPB VCNB XTPB VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTPBFA XTPB VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMTPBFB XTPB VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMTPBFC XTPB VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMTPBFD XTPB VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMTNBA VTNB VTNB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMTNBB VTNB VTNB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMTNBC VTNB VTNB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMTNBD VTNB VTNB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMTNBC VTNB VCPB XTNB VDDH sky130_fd_pr__pfet_g5v0d10v5 W=40 L=5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMTNBF1 XTNB VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMTNBF2 XTNB VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMTNBF3 XTNB VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMTNBF4 XTNB VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29

* bias line of the group switches' turn-on delays, a tail-line finger's density
* Sixteen delay stages swing their starved devices' drains by 5 V at once, which on VTNB moved the
* source OTAs' tails. This line carries nothing else and holds 1 pF.
XMDBF XDBF VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMDBC VDB VCPB XDBF XDBF sky130_fd_pr__pfet_g5v0d10v5 W=10 L=5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMDB VDB VDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XCDB VDB VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* set B's own cascode bias lines, built as VCP and VCN in cross_domain
* A set B OTA slewing after a code step kicks XNB and XPB through its input pair, and the reference
* cascodes' C_gs carries that onto their gate line. On set A's VCN and VCP it moved XN and XP by 7 mV
* and set A's outputs by 1% (Design failures, Set B's code steps).
XRVCPB VDDH XPSB VSS sky130_fd_pr__res_high_po W=0.69 L=126.3
XMVCPB VCPB VCPB XPSB XPSB sky130_fd_pr__pfet_g5v0d10v5 W=40 L=5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMVCPBC VCPB VCN XVCPB VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMVCPBA XVCPB VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMVCPBB XVCPB VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMVCPBD XVCPB VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMVCPBE XVCPB VGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMVCNB1 XVCNB VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMVCNB2 XVCNB VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMVCNB3 XVCNB VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMVCNB4 XVCNB VGP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=20 L=10 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMVCNBC VCNB VCP XVCNB XVCNB sky130_fd_pr__pfet_g5v0d10v5 W=40 L=5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMVCNB VCNB VCNB XNSB XNSB sky130_fd_pr__nfet_g5v0d10v5 W=20 L=5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRVCNB XNSB VSS VSS sky130_fd_pr__res_high_po W=0.69 L=126.3

* filtered copies of the references' drains for set B's OTA inputs, 100 k and 2 pF (0.2 us)
* An OTA slewing after a code step pushes charge through its input pair's C_gs. On XNB and XPB the
* reference cascodes conveyed all of it onto VGNB and VGPB and moved the other output of the line by
* 7%. Behind the filter it comes back out of the pair before it reaches the reference. The OTAs only
* need the drains' DC value, so the filter's delay costs nothing.
XRXNF XNB XNF VSS sky130_fd_pr__res_high_po W=0.69 L=210
XCXNF XNF VSS sky130_fd_pr__cap_mim_m3_1 W=31 L=31
XRXPF XPB XPF VSS sky130_fd_pr__res_high_po W=0.69 L=210
XCXPF XPF VDDH sky130_fd_pr__cap_mim_m3_1 W=31 L=31

* enable clamps, every line to its own rail while ENH is low
XENP1 VGPB ENH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENP2 YP ENH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENP3 VGPR ENH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENP4 VTPB ENH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENP5 VCPB ENH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENN1 VGNB ENHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENN2 YN ENHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENN3 VGNR ENHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENN4 VTNB ENHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENN5 VCNB ENHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENN6 VDB ENHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, estimated
* set B's lines run over the same n-well on VDDH as set A's source-domain lines
CWVGPB VGPB VDDH 150f
CWXPB XPB VDDH 150f
CWVGPR VGPR VDDH 100f
CWVGNB VGNB VSS 150f
CWXNB XNB VSS 150f
CWVGNR VGNR VSS 100f
CWVTPB VTPB VSS 150f
CWVTNB VTNB VSS 150f

.ends set_b_reference
