* Plain cascode comparison design, top level
* This top carries the product's name stoic_bias so that the product's bench decks, which
* instantiate stoic_bias, simulate it unchanged (signoff/plain_cascode.toml). It is a second
* design under the same name, so never include it beside netlist/stoic_bias.spice.
.include level_up.spice
.include beta_reference.spice
.include master_array.spice
.include cross_domain.spice
.include plain_reference.spice
.include plain_bias.spice
.include plain_sink_branch.spice
.include plain_source_branch.spice

.subckt stoic_bias VDD VDDH VSS SINK1 SINK2 SINK3 SINK4 SRC1 SRC2 SRC3 SRC4 PSINK1 PSINK2 PSRC1 PSRC2 EN PCODE0 PCODE1 PCODE2 PCODE3 PCODE4 PCODE5 PCODE6 PCODE7 PCODE8 PCODE9 PCODE10 PCODE11 PCODE12 PCODE13 PCODE14 PCODE15
* It has no set B, so its set B and code pins reach nothing.

* core side, as in the product
xbeta VDD VSS G IVCM EN beta_reference
* the master array's E units, which feed set B in the product, are idle with their drains on VSS
xmaster G DA DB DC VSS VSS master_array
xcross VDD VDDH VSS IVCM G DA DB DC VGP XP VGN XN VTP VTN VWN VCP VCN EN ENH ENHB cross_domain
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

* the same design under the name of the product's top for set A's benches, written out so that
* the benches' device paths (xdut.xbeta and the like) reach it as they reach the product
.subckt stoic_bias_a VDD VDDH VSS SINK1 SINK2 SINK3 SINK4 SRC1 SRC2 SRC3 SRC4 PSINK1 PSINK2 PSRC1 PSRC2 EN PCODE0 PCODE1 PCODE2 PCODE3 PCODE4 PCODE5 PCODE6 PCODE7 PCODE8 PCODE9 PCODE10 PCODE11 PCODE12 PCODE13 PCODE14 PCODE15
* It has no set B, so its set B and code pins reach nothing.

* core side, as in the product
xbeta VDD VSS G IVCM EN beta_reference
* the master array's E units, which feed set B in the product, are idle with their drains on VSS
xmaster G DA DB DC VSS VSS master_array
xcross VDD VDDH VSS IVCM G DA DB DC VGP XP VGN XN VTP VTN VWN VCP VCN EN ENH ENHB cross_domain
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

.ends stoic_bias_a
