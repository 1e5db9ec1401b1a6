* Plain cascode comparison design, top level
* This top carries the product's name stoic_bias so that the product's bench decks, which
* instantiate stoic_bias, simulate it unchanged (signoff/plain_cascode.toml). It is a second
* design under the same name, so never include it beside netlist/stoic_bias.spice.
.include beta_reference.spice
.include master_array.spice
.include cross_domain.spice
.include plain_reference.spice
.include plain_bias.spice
.include plain_sink_branch.spice
.include plain_source_branch.spice

.subckt stoic_bias VDD VDDH VSS SINK1 SINK2 SINK3 SINK4 SRC1 SRC2 SRC3 SRC4

* core side, as in the product
xbeta VDD VSS G IVCM beta_reference
xmaster G DA DB DC VSS master_array
xcross VDD VDDH VSS IVCM G DA DB DC VGP XP VGN XN VTP VTN VWN cross_domain
xreference VGP XP VGN XN VDDH VSS plain_reference

* fixed cascode bias
xbias VGP VGN VBP VBN VDDH VSS plain_bias

* sinks
xsink1 SINK1 X1 VGN VBN VDDH VSS plain_sink_branch
xsink2 SINK2 X2 VGN VBN VDDH VSS plain_sink_branch
xsink3 SINK3 X3 VGN VBN VDDH VSS plain_sink_branch
xsink4 SINK4 X4 VGN VBN VDDH VSS plain_sink_branch

* sources
xsrc1 SRC1 XS1 VGP VBP VDDH VSS plain_source_branch
xsrc2 SRC2 XS2 VGP VBP VDDH VSS plain_source_branch
xsrc3 SRC3 XS3 VGP VBP VDDH VSS plain_source_branch
xsrc4 SRC4 XS4 VGP VBP VDDH VSS plain_source_branch

.ends stoic_bias
