* stoic-bias top level
.include beta_reference.spice
.include master_array.spice
.include cross_domain.spice
.include sink_mirror.spice
.include source_mirror.spice
.include sink_branch.spice
.include source_branch.spice

.subckt stoic_bias VDD VDDH VSS SINK1 SINK2 SINK3 SINK4 SRC1 SRC2 SRC3 SRC4

* core side
xbeta VDD VSS G IVCM beta_reference
xmaster G DA DB DC VSS master_array
xcross VDD VDDH VSS IVCM G DA DB DC VGP XP VGN XN VTP VTN VWN cross_domain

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

.ends stoic_bias
