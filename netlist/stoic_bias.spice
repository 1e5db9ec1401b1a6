* stoic-bias top level
.include level_up.spice
.include beta_reference.spice
.include master_array.spice
.include cross_domain.spice
.include set_b_reference.spice
.include sink_mirror.spice
.include source_mirror.spice
.include sink_branch.spice
.include source_branch.spice
.include prog_sink_mirror.spice
.include prog_source_mirror.spice
.include prog_sink_branch.spice
.include prog_source_branch.spice


.subckt stoic_bias VDD VDDH VSS SINK1 SINK2 SINK3 SINK4 SRC1 SRC2 SRC3 SRC4 PSINK1 PSINK2 PSRC1 PSRC2 EN PCODE0 PCODE1 PCODE2 PCODE3 PCODE4 PCODE5 PCODE6 PCODE7 PCODE8 PCODE9 PCODE10 PCODE11 PCODE12 PCODE13 PCODE14 PCODE15

* core side
xbeta VDD VSS G IVCM EN beta_reference
xmaster G DA DB DC DE VSS master_array
xcross VDD VDDH VSS IVCM G DA DB DC VGP XP VGN XN VTP VTN VWN VCP VCN EN ENH ENHB cross_domain
xsetb VDDH VSS IVCM DE VGP VCP VGN VCN ENH ENHB VGPB XPB VGNB XNB VGPR VGNR VTPB VTNB VDB XNF XPF set_b_reference

* each domain's reference and its outputs' mirror devices, one array a domain
xsinkmirror VGN XN X1 X2 X3 X4 VSS sink_mirror
xsourcemirror VGP XP XS1 XS2 XS3 XS4 VDDH source_mirror

* sinks
xsink1 SINK1 X1 XN VTP VWN VDDH VSS sink_branch
xsink2 SINK2 X2 XN VTP VWN VDDH VSS sink_branch
xsink3 SINK3 X3 XN VTP VWN VDDH VSS sink_branch
xsink4 SINK4 X4 XN VTP VWN VDDH VSS sink_branch

* sources
xsrc1 SRC1 XS1 XP VTN VDDH VSS source_branch
xsrc2 SRC2 XS2 XP VTN VDDH VSS source_branch
xsrc3 SRC3 XS3 XP VTN VDDH VSS source_branch
xsrc4 SRC4 XS4 XP VTN VDDH VSS source_branch

* wire loads, estimated until the top is drawn
* Each X net runs about 150 um of 0.5 um met2 from its array to its branch (area and fringe).
* The XS wires run over the source array's n-well (VDDH), like VGP and XP in cross_domain.
CWX1 X1 VSS 20f
CWX2 X2 VSS 20f
CWX3 X3 VSS 20f
CWX4 X4 VSS 20f
CWXS1 XS1 VDDH 20f
CWXS2 XS2 VDDH 20f
CWXS3 XS3 VDDH 20f
CWXS4 XS4 VDDH 20f

* code bits into the high domain, PSINK1 [3:0], PSINK2 [7:4], PSRC1 [11:8], PSRC2 [15:12]
xlevel0 PCODE0 VDD VDDH VSS B0 B0B level_up
xlevel1 PCODE1 VDD VDDH VSS B1 B1B level_up
xlevel2 PCODE2 VDD VDDH VSS B2 B2B level_up
xlevel3 PCODE3 VDD VDDH VSS B3 B3B level_up
xlevel4 PCODE4 VDD VDDH VSS B4 B4B level_up
xlevel5 PCODE5 VDD VDDH VSS B5 B5B level_up
xlevel6 PCODE6 VDD VDDH VSS B6 B6B level_up
xlevel7 PCODE7 VDD VDDH VSS B7 B7B level_up
xlevel8 PCODE8 VDD VDDH VSS B8 B8B level_up
xlevel9 PCODE9 VDD VDDH VSS B9 B9B level_up
xlevel10 PCODE10 VDD VDDH VSS B10 B10B level_up
xlevel11 PCODE11 VDD VDDH VSS B11 B11B level_up
xlevel12 PCODE12 VDD VDDH VSS B12 B12B level_up
xlevel13 PCODE13 VDD VDDH VSS B13 B13B level_up
xlevel14 PCODE14 VDD VDDH VSS B14 B14B level_up
xlevel15 PCODE15 VDD VDDH VSS B15 B15B level_up

* set B's arrays, one a domain
xpsinkmirror VGNB XNB XP1 XP2 G0 G1 G2 G3 G4 G5 G6 G7 VSS prog_sink_mirror
xpsrcmirror VGPB XPB XQ1 XQ2 G8 G9 G10 G11 G12 G13 G14 G15 VDDH prog_source_mirror

* set B's outputs; the switches' turn-on delays run from VDB
xpsink1 PSINK1 XP1 XNF VTPB VGNB VGNR VDB B0 B0B B1 B1B B2 B2B B3 B3B G0 G1 G2 G3 VDDH VSS prog_sink_branch
xpsink2 PSINK2 XP2 XNF VTPB VGNB VGNR VDB B4 B4B B5 B5B B6 B6B B7 B7B G4 G5 G6 G7 VDDH VSS prog_sink_branch
xpsrc1 PSRC1 XQ1 XPF VTNB VGPB VGPR VDB B8 B8B B9 B9B B10 B10B B11 B11B G8 G9 G10 G11 VDDH VSS prog_source_branch
xpsrc2 PSRC2 XQ2 XPF VTNB VGPB VGPR VDB B12 B12B B13 B13B B14 B14B B15 B15B G12 G13 G14 G15 VDDH VSS prog_source_branch

* wire loads, estimated as set A's X wires
CWXP1 XP1 VSS 20f
CWXP2 XP2 VSS 20f
CWXQ1 XQ1 VDDH 20f
CWXQ2 XQ2 VDDH 20f

.ends stoic_bias

* the macro without set B, for set A's DC, loop and small-signal benches
* Set B reaches set A only through the gates of its feeds on VGP, VGN, VCP and VCN. The master
* array's E units have their drains on VSS, and the set B pins and the code pins reach nothing.
.subckt stoic_bias_a VDD VDDH VSS SINK1 SINK2 SINK3 SINK4 SRC1 SRC2 SRC3 SRC4 PSINK1 PSINK2 PSRC1 PSRC2 EN PCODE0 PCODE1 PCODE2 PCODE3 PCODE4 PCODE5 PCODE6 PCODE7 PCODE8 PCODE9 PCODE10 PCODE11 PCODE12 PCODE13 PCODE14 PCODE15

* core side
xbeta VDD VSS G IVCM EN beta_reference
xmaster G DA DB DC VSS VSS master_array
xcross VDD VDDH VSS IVCM G DA DB DC VGP XP VGN XN VTP VTN VWN VCP VCN EN ENH ENHB cross_domain

* each domain's reference and its outputs' mirror devices, one array a domain
xsinkmirror VGN XN X1 X2 X3 X4 VSS sink_mirror
xsourcemirror VGP XP XS1 XS2 XS3 XS4 VDDH source_mirror

* sinks
xsink1 SINK1 X1 XN VTP VWN VDDH VSS sink_branch
xsink2 SINK2 X2 XN VTP VWN VDDH VSS sink_branch
xsink3 SINK3 X3 XN VTP VWN VDDH VSS sink_branch
xsink4 SINK4 X4 XN VTP VWN VDDH VSS sink_branch

* sources
xsrc1 SRC1 XS1 XP VTN VDDH VSS source_branch
xsrc2 SRC2 XS2 XP VTN VDDH VSS source_branch
xsrc3 SRC3 XS3 XP VTN VDDH VSS source_branch
xsrc4 SRC4 XS4 XP VTN VDDH VSS source_branch

* wire loads, estimated until the top is drawn
* Each X net runs about 150 um of 0.5 um met2 from its array to its branch (area and fringe).
* The XS wires run over the source array's n-well (VDDH), like VGP and XP in cross_domain.
CWX1 X1 VSS 20f
CWX2 X2 VSS 20f
CWX3 X3 VSS 20f
CWX4 X4 VSS 20f
CWXS1 XS1 VDDH 20f
CWXS2 XS2 VDDH 20f
CWXS3 XS3 VDDH 20f
CWXS4 XS4 VDDH 20f
.ends stoic_bias_a

* set B without set A's branches and without the code bits' level shifters, for set B's DC and loop
* benches, which drive the group switches' 5 V inputs themselves
* Set A's arrays stay, with their output devices' drains on their own sources, so that set A's
* references drive set B's exactly as in the whole macro.
.subckt stoic_bias_b VDD VDDH VSS PSINK1 PSINK2 PSRC1 PSRC2 EN B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 B0B B1B B2B B3B B4B B5B B6B B7B B8B B9B B10B B11B B12B B13B B14B B15B
xbeta VDD VSS G IVCM EN beta_reference
xmaster G DA DB DC DE VSS master_array
xcross VDD VDDH VSS IVCM G DA DB DC VGP XP VGN XN VTP VTN VWN VCP VCN EN ENH ENHB cross_domain
xsetb VDDH VSS IVCM DE VGP VCP VGN VCN ENH ENHB VGPB XPB VGNB XNB VGPR VGNR VTPB VTNB VDB XNF XPF set_b_reference
xsinkmirror VGN XN VSS VSS VSS VSS VSS sink_mirror
xsourcemirror VGP XP VDDH VDDH VDDH VDDH VDDH source_mirror
xpsinkmirror VGNB XNB XP1 XP2 G0 G1 G2 G3 G4 G5 G6 G7 VSS prog_sink_mirror
xpsrcmirror VGPB XPB XQ1 XQ2 G8 G9 G10 G11 G12 G13 G14 G15 VDDH prog_source_mirror
xpsink1 PSINK1 XP1 XNF VTPB VGNB VGNR VDB B0 B0B B1 B1B B2 B2B B3 B3B G0 G1 G2 G3 VDDH VSS prog_sink_branch
xpsink2 PSINK2 XP2 XNF VTPB VGNB VGNR VDB B4 B4B B5 B5B B6 B6B B7 B7B G4 G5 G6 G7 VDDH VSS prog_sink_branch
xpsrc1 PSRC1 XQ1 XPF VTNB VGPB VGPR VDB B8 B8B B9 B9B B10 B10B B11 B11B G8 G9 G10 G11 VDDH VSS prog_source_branch
xpsrc2 PSRC2 XQ2 XPF VTNB VGPB VGPR VDB B12 B12B B13 B13B B14 B14B B15 B15B G12 G13 G14 G15 VDDH VSS prog_source_branch
CWXP1 XP1 VSS 20f
CWXP2 XP2 VSS 20f
CWXQ1 XQ1 VDDH 20f
CWXQ2 XQ2 VDDH 20f
.ends stoic_bias_b
