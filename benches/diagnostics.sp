* diagnostics: body ties, impact ionisation and OTA headroom, device by device on the schematic
.include ../netlist/stoic_bias.spice
.include loads.inc
.include setb.inc

.param vsink_set={vddh/2} vsrc_set={vddh/2}

* supplies through the 1 ohm of a board regulator
VCORE vcore 0 {vdd}
RCORE vcore VDD 1
VHIGH vhigh 0 {vddh}
RHIGH vhigh VDDH 1
VGND VSS 0 0

xdut VDD VDDH VSS SINK1 SINK2 SINK3 SINK4 SRC1 SRC2 SRC3 SRC4 PSINK1 PSINK2 PSRC1 PSRC2 EN PCODE0 PCODE1 PCODE2 PCODE3 PCODE4 PCODE5 PCODE6 PCODE7 PCODE8 PCODE9 PCODE10 PCODE11 PCODE12 PCODE13 PCODE14 PCODE15 stoic_bias_a

* Device probes name schematic instances, so this bench runs only in a configuration that keeps
* every block on its schematic. The benches of the drawn cells read ports and nodes alone.
.control
save v(vddh) v(sinkset) v(srcset) i(esk1) i(esr1) @m.xdut.xsinkmirror.xsk1_1a.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xsinkmirror.xsk1_1b.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xsinkmirror.xsk1_1c.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xsinkmirror.xsk1_1d.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xsinkmirror.xsk1_2a.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xsinkmirror.xsk1_2b.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xsinkmirror.xsk1_2c.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xsinkmirror.xsk1_2d.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xsinkmirror.xsk1_3a.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xsinkmirror.xsk1_3b.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xsinkmirror.xsk1_3c.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xsinkmirror.xsk1_3d.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xsinkmirror.xsk1_4a.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xsinkmirror.xsk1_4b.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xsinkmirror.xsk1_4c.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xsinkmirror.xsk1_4d.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xsourcemirror.xsr1_1a.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xsourcemirror.xsr1_1b.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xsourcemirror.xsr1_1c.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xsourcemirror.xsr1_1d.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xsourcemirror.xsr1_2a.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xsourcemirror.xsr1_2b.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xsourcemirror.xsr1_2c.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xsourcemirror.xsr1_2d.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xsourcemirror.xsr1_3a.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xsourcemirror.xsr1_3b.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xsourcemirror.xsr1_3c.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xsourcemirror.xsr1_3d.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xsourcemirror.xsr1_4a.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xsourcemirror.xsr1_4b.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xsourcemirror.xsr1_4c.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xsourcemirror.xsr1_4d.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xsink1.xota.xinn.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xsink1.xota.xinn.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xsrc1.xota.xinn.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xsrc1.xota.xinn.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
op

* cascode drain current over the current that reaches the mirror devices below it
* [id] is the channel current only, so the drain current adds [isub]. With the body on its own
* source, the impact-ionisation current stays in the branch and this reads 0.
let drain_master_a = abs(@m.xdut.xcross.xmca1.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmca1.msky130_fd_pr__nfet_g5v0d10v5[isub]) + abs(@m.xdut.xcross.xmca2.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmca2.msky130_fd_pr__nfet_g5v0d10v5[isub]) + abs(@m.xdut.xcross.xmca3.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmca3.msky130_fd_pr__nfet_g5v0d10v5[isub]) + abs(@m.xdut.xcross.xmca4.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmca4.msky130_fd_pr__nfet_g5v0d10v5[isub])
let cascode_master_a_pct = 100 * (drain_master_a / (abs(@m.xdut.xmaster.xa1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xmaster.xa2.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xmaster.xa3.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xmaster.xa4.msky130_fd_pr__nfet_01v8[id])) - 1)
let drain_master_b = abs(@m.xdut.xcross.xmcb1.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmcb1.msky130_fd_pr__nfet_g5v0d10v5[isub]) + abs(@m.xdut.xcross.xmcb2.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmcb2.msky130_fd_pr__nfet_g5v0d10v5[isub]) + abs(@m.xdut.xcross.xmcb3.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmcb3.msky130_fd_pr__nfet_g5v0d10v5[isub]) + abs(@m.xdut.xcross.xmcb4.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmcb4.msky130_fd_pr__nfet_g5v0d10v5[isub])
let cascode_master_b_pct = 100 * (drain_master_b / (abs(@m.xdut.xmaster.xb1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xmaster.xb2.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xmaster.xb3.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xmaster.xb4.msky130_fd_pr__nfet_01v8[id])) - 1)
let drain_master_c = abs(@m.xdut.xcross.xmcc.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmcc.msky130_fd_pr__nfet_g5v0d10v5[isub])
let cascode_master_c_pct = 100 * (drain_master_c / (abs(@m.xdut.xmaster.xc1.msky130_fd_pr__nfet_01v8[id])) - 1)
let drain_source_reference = abs(@m.xdut.xcross.xmprc1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmprc1.msky130_fd_pr__pfet_g5v0d10v5[isub]) + abs(@m.xdut.xcross.xmprc2.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmprc2.msky130_fd_pr__pfet_g5v0d10v5[isub]) + abs(@m.xdut.xcross.xmprc3.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmprc3.msky130_fd_pr__pfet_g5v0d10v5[isub]) + abs(@m.xdut.xcross.xmprc4.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmprc4.msky130_fd_pr__pfet_g5v0d10v5[isub])
let cascode_source_reference_pct = 100 * (drain_source_reference / (abs(@m.xdut.xsourcemirror.xmpr1a.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xmpr1b.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xmpr1c.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xmpr1d.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xmpr2a.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xmpr2b.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xmpr2c.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xmpr2d.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xmpr3a.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xmpr3b.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xmpr3c.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xmpr3d.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xmpr4a.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xmpr4b.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xmpr4c.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xmpr4d.msky130_fd_pr__pfet_g5v0d10v5[id])) - 1)
let drain_transfer = abs(@m.xdut.xcross.xmptc1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmptc1.msky130_fd_pr__pfet_g5v0d10v5[isub]) + abs(@m.xdut.xcross.xmptc2.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmptc2.msky130_fd_pr__pfet_g5v0d10v5[isub]) + abs(@m.xdut.xcross.xmptc3.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmptc3.msky130_fd_pr__pfet_g5v0d10v5[isub]) + abs(@m.xdut.xcross.xmptc4.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmptc4.msky130_fd_pr__pfet_g5v0d10v5[isub])
let cascode_transfer_pct = 100 * (drain_transfer / (abs(@m.xdut.xcross.xmpt1a.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmpt1b.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmpt1c.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmpt1d.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmpt2a.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmpt2b.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmpt2c.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmpt2d.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmpt3a.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmpt3b.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmpt3c.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmpt3d.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmpt4a.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmpt4b.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmpt4c.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmpt4d.msky130_fd_pr__pfet_g5v0d10v5[id])) - 1)
let drain_vcn_copy = abs(@m.xdut.xcross.xmpqc.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmpqc.msky130_fd_pr__pfet_g5v0d10v5[isub])
let cascode_vcn_copy_pct = 100 * (drain_vcn_copy / (abs(@m.xdut.xcross.xmpq1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmpq2.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmpq3.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmpq4.msky130_fd_pr__pfet_g5v0d10v5[id])) - 1)
let drain_sink_reference = abs(@m.xdut.xcross.xmnrc1.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmnrc1.msky130_fd_pr__nfet_g5v0d10v5[isub]) + abs(@m.xdut.xcross.xmnrc2.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmnrc2.msky130_fd_pr__nfet_g5v0d10v5[isub]) + abs(@m.xdut.xcross.xmnrc3.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmnrc3.msky130_fd_pr__nfet_g5v0d10v5[isub]) + abs(@m.xdut.xcross.xmnrc4.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xcross.xmnrc4.msky130_fd_pr__nfet_g5v0d10v5[isub])
let cascode_sink_reference_pct = 100 * (drain_sink_reference / (abs(@m.xdut.xsinkmirror.xmnr1a.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xmnr1b.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xmnr1c.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xmnr1d.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xmnr2a.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xmnr2b.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xmnr2c.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xmnr2d.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xmnr3a.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xmnr3b.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xmnr3c.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xmnr3d.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xmnr4a.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xmnr4b.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xmnr4c.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xmnr4d.msky130_fd_pr__nfet_g5v0d10v5[id])) - 1)
let drain_sink1 = abs(@m.xdut.xsink1.xstack.xmc.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsink1.xstack.xmc.msky130_fd_pr__nfet_g5v0d10v5[isub])
let cascode_sink1_pct = 100 * (drain_sink1 / (abs(@m.xdut.xsinkmirror.xsk1_1a.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xsk1_1b.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xsk1_1c.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xsk1_1d.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xsk1_2a.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xsk1_2b.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xsk1_2c.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xsk1_2d.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xsk1_3a.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xsk1_3b.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xsk1_3c.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xsk1_3d.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xsk1_4a.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xsk1_4b.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xsk1_4c.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xsk1_4d.msky130_fd_pr__nfet_g5v0d10v5[id])) - 1)
let drain_source1 = abs(@m.xdut.xsrc1.xstack.xmcp.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsrc1.xstack.xmcp.msky130_fd_pr__pfet_g5v0d10v5[isub])
let cascode_source1_pct = 100 * (drain_source1 / (abs(@m.xdut.xsourcemirror.xsr1_1a.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xsr1_1b.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xsr1_1c.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xsr1_1d.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xsr1_2a.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xsr1_2b.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xsr1_2c.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xsr1_2d.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xsr1_3a.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xsr1_3b.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xsr1_3c.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xsr1_3d.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xsr1_4a.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xsr1_4b.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xsr1_4c.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xsr1_4d.msky130_fd_pr__pfet_g5v0d10v5[id])) - 1)
print cascode_master_a_pct cascode_master_b_pct cascode_master_c_pct cascode_source_reference_pct cascode_transfer_pct cascode_vcn_copy_pct cascode_sink_reference_pct cascode_sink1_pct cascode_source1_pct

* share of each cascode's drain current that is impact ionisation, returned by its body tie
let isub_master_a_pct = 100 * (abs(@m.xdut.xcross.xmca1.msky130_fd_pr__nfet_g5v0d10v5[isub]) + abs(@m.xdut.xcross.xmca2.msky130_fd_pr__nfet_g5v0d10v5[isub]) + abs(@m.xdut.xcross.xmca3.msky130_fd_pr__nfet_g5v0d10v5[isub]) + abs(@m.xdut.xcross.xmca4.msky130_fd_pr__nfet_g5v0d10v5[isub])) / drain_master_a
let isub_master_b_pct = 100 * (abs(@m.xdut.xcross.xmcb1.msky130_fd_pr__nfet_g5v0d10v5[isub]) + abs(@m.xdut.xcross.xmcb2.msky130_fd_pr__nfet_g5v0d10v5[isub]) + abs(@m.xdut.xcross.xmcb3.msky130_fd_pr__nfet_g5v0d10v5[isub]) + abs(@m.xdut.xcross.xmcb4.msky130_fd_pr__nfet_g5v0d10v5[isub])) / drain_master_b
let isub_master_c_pct = 100 * (abs(@m.xdut.xcross.xmcc.msky130_fd_pr__nfet_g5v0d10v5[isub])) / drain_master_c
let isub_source_reference_pct = 100 * (abs(@m.xdut.xcross.xmprc1.msky130_fd_pr__pfet_g5v0d10v5[isub]) + abs(@m.xdut.xcross.xmprc2.msky130_fd_pr__pfet_g5v0d10v5[isub]) + abs(@m.xdut.xcross.xmprc3.msky130_fd_pr__pfet_g5v0d10v5[isub]) + abs(@m.xdut.xcross.xmprc4.msky130_fd_pr__pfet_g5v0d10v5[isub])) / drain_source_reference
let isub_transfer_pct = 100 * (abs(@m.xdut.xcross.xmptc1.msky130_fd_pr__pfet_g5v0d10v5[isub]) + abs(@m.xdut.xcross.xmptc2.msky130_fd_pr__pfet_g5v0d10v5[isub]) + abs(@m.xdut.xcross.xmptc3.msky130_fd_pr__pfet_g5v0d10v5[isub]) + abs(@m.xdut.xcross.xmptc4.msky130_fd_pr__pfet_g5v0d10v5[isub])) / drain_transfer
let isub_vcn_copy_pct = 100 * (abs(@m.xdut.xcross.xmpqc.msky130_fd_pr__pfet_g5v0d10v5[isub])) / drain_vcn_copy
let isub_sink_reference_pct = 100 * (abs(@m.xdut.xcross.xmnrc1.msky130_fd_pr__nfet_g5v0d10v5[isub]) + abs(@m.xdut.xcross.xmnrc2.msky130_fd_pr__nfet_g5v0d10v5[isub]) + abs(@m.xdut.xcross.xmnrc3.msky130_fd_pr__nfet_g5v0d10v5[isub]) + abs(@m.xdut.xcross.xmnrc4.msky130_fd_pr__nfet_g5v0d10v5[isub])) / drain_sink_reference
let isub_sink1_pct = 100 * (abs(@m.xdut.xsink1.xstack.xmc.msky130_fd_pr__nfet_g5v0d10v5[isub])) / drain_sink1
let isub_source1_pct = 100 * (abs(@m.xdut.xsrc1.xstack.xmcp.msky130_fd_pr__pfet_g5v0d10v5[isub])) / drain_source1
print isub_master_a_pct isub_master_b_pct isub_master_c_pct isub_source_reference_pct isub_transfer_pct isub_vcn_copy_pct isub_sink_reference_pct isub_sink1_pct isub_source1_pct

* worst cascode, by magnitude
let cascode = vector(9)
let cascode[0] = cascode_master_a_pct
let cascode[1] = cascode_master_b_pct
let cascode[2] = cascode_master_c_pct
let cascode[3] = cascode_source_reference_pct
let cascode[4] = cascode_transfer_pct
let cascode[5] = cascode_vcn_copy_pct
let cascode[6] = cascode_sink_reference_pct
let cascode[7] = cascode_sink1_pct
let cascode[8] = cascode_source1_pct
let cascode_worst_pct = vecmax(abs(cascode))
print cascode_worst_pct
set sink_top = "$&v(vddh)"
set source_top = "$&v(vddh)"
set sink_middle = "$&v(sinkset)"

* sink range, 0.7 V to VDDH - 0.5 V
* All of OUT must pass through M1 at both ends, and the OTA's output-side input device must
* stay saturated while it drives the MC gate.
let sink_top = $sink_top - 0.5
* Under signoff's HSPICE compatibility mode a .dc sweep solves every point from scratch with gmin
* stepping, so each range is swept as a slow ramp instead: 100 s a volt, in steps of at most 20 mV.
* The load capacitors then carry 2 pF x 10 mV/s, 1e-9 of the output current.
set sweep_end = "$&sink_top"
let ramp = 100 * abs($&sink_top - 0.7)
alter @vsinkset[pwl] = [ 0 0.7 $&ramp $&sink_top ]
option method=gear
tran 2 $&ramp 0 2
if abs(v(sinkset)[length(v(sinkset)) - 1] - $sweep_end) > 1e-3
  echo "Error: the ramp of vsinkset ended short of the range"
end
let body = -i(esk1) / (abs(@m.xdut.xsinkmirror.xsk1_1a.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xsk1_1b.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xsk1_1c.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xsk1_1d.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xsk1_2a.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xsk1_2b.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xsk1_2c.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xsk1_2d.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xsk1_3a.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xsk1_3b.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xsk1_3c.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xsk1_3d.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xsk1_4a.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xsk1_4b.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xsk1_4c.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsinkmirror.xsk1_4d.msky130_fd_pr__nfet_g5v0d10v5[id])) - 1
let last = length(body) - 1
let sink_body_low_pct = 100 * body[0]
let sink_body_high_pct = 100 * body[last]
let sink_body_pct = 100 * vecmax(abs(body))
let headroom = abs(@m.xdut.xsink1.xota.xinn.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xsink1.xota.xinn.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let sink_headroom_low_v = headroom[0]
let sink_headroom_high_v = headroom[last]
let sink_headroom_min_v = vecmin(headroom)
print sink_body_low_pct sink_body_high_pct sink_body_pct sink_headroom_low_v sink_headroom_high_v sink_headroom_min_v

* source range, VDDH - 0.7 V down to 0.5 V
let source_top = $source_top - 0.7
alter @vsinkset[pwl] = [ 0 $sink_middle 1 $sink_middle ]
set sweep_end = "$&source_top"
let ramp = 100 * abs($&source_top - 0.5)
alter @vsrcset[pwl] = [ 0 0.5 $&ramp $&source_top ]
tran 2 $&ramp 0 2
if abs(v(srcset)[length(v(srcset)) - 1] - $sweep_end) > 1e-3
  echo "Error: the ramp of vsrcset ended short of the range"
end
if abs(v(sinkset)[0] - $sink_middle) > 1e-3
  echo "Error: the sinks did not return to mid-domain for the source range"
end
let body = i(esr1) / (abs(@m.xdut.xsourcemirror.xsr1_1a.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xsr1_1b.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xsr1_1c.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xsr1_1d.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xsr1_2a.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xsr1_2b.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xsr1_2c.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xsr1_2d.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xsr1_3a.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xsr1_3b.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xsr1_3c.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xsr1_3d.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xsr1_4a.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xsr1_4b.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xsr1_4c.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsourcemirror.xsr1_4d.msky130_fd_pr__pfet_g5v0d10v5[id])) - 1
let last = length(body) - 1
let source_body_low_pct = 100 * body[0]
let source_body_high_pct = 100 * body[last]
let source_body_pct = 100 * vecmax(abs(body))
let headroom = @m.xdut.xsrc1.xota.xinn.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xsrc1.xota.xinn.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let source_headroom_low_v = headroom[0]
let source_headroom_high_v = headroom[last]
let source_headroom_min_v = vecmin(headroom)
print source_body_low_pct source_body_high_pct source_body_pct source_headroom_low_v source_headroom_high_v source_headroom_min_v
.endc
.end
