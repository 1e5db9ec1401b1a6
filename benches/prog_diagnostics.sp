* prog_diagnostics: set B's cascodes and OTAs at k = 15, at both ends of each output range
.include ../netlist/stoic_bias.spice
.include loads.inc
.include setb_bits.inc

.param vsink_set=0.7 vsrc_set=0.5
.param code_psink1=15 code_psink2=15 code_psrc1=15 code_psrc2=15

* The off halves of the group switches' series pairs leave their middle nodes floating, and at the
* configuration's gmin of 1e-15 S no operating point converges without the transient fallback.
.option gmin=1e-12
.csparam vddh_value={vddh}

* supplies through the 1 ohm of a board regulator
VCORE vcore 0 {vdd}
RCORE vcore VDD 1
VHIGH vhigh 0 {vddh}
RHIGH vhigh VDDH 1
VGND VSS 0 0

xdut VDD VDDH VSS PSINK1 PSINK2 PSRC1 PSRC2 EN B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 B0B B1B B2B B3B B4B B5B B6B B7B B8B B9B B10B B11B B12B B13B B14B B15B stoic_bias_b

.control
* every vector is made before the first analysis, in the constant plot, so that later runs see it
let isub = vector(12)
let body = vector(4)
let sink_headroom = vector(2)
let source_headroom = vector(2)
let end = 0
let sink_level = 0.7
let source_level = 0.5

* bottom ends, then top ends of both ranges
while end lt 2
  if end eq 1
    let sink_level = vddh_value - 0.5
    let source_level = vddh_value - 0.7
  end
  alter vsinkset dc = $&sink_level
  alter vsrcset dc = $&source_level
  op
  
let sink_output = 100 * (abs(@m.xdut.xpsink1.xstack.xmc.msky130_fd_pr__nfet_g5v0d10v5[isub])) / (abs(@m.xdut.xpsink1.xstack.xmc.msky130_fd_pr__nfet_g5v0d10v5[id]))
  let source_output = 100 * (abs(@m.xdut.xpsrc1.xstack.xmcp.msky130_fd_pr__pfet_g5v0d10v5[isub])) / (abs(@m.xdut.xpsrc1.xstack.xmcp.msky130_fd_pr__pfet_g5v0d10v5[id]))
  let sink_reference = 100 * (abs(@m.xdut.xsetb.xmnrbc1.msky130_fd_pr__nfet_g5v0d10v5[isub]) + abs(@m.xdut.xsetb.xmnrbc2.msky130_fd_pr__nfet_g5v0d10v5[isub]) + abs(@m.xdut.xsetb.xmnrbc3.msky130_fd_pr__nfet_g5v0d10v5[isub]) + abs(@m.xdut.xsetb.xmnrbc4.msky130_fd_pr__nfet_g5v0d10v5[isub])) / (abs(@m.xdut.xsetb.xmnrbc1.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsetb.xmnrbc2.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsetb.xmnrbc3.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsetb.xmnrbc4.msky130_fd_pr__nfet_g5v0d10v5[id]))
  let source_reference = 100 * (abs(@m.xdut.xsetb.xmprbc1.msky130_fd_pr__pfet_g5v0d10v5[isub]) + abs(@m.xdut.xsetb.xmprbc2.msky130_fd_pr__pfet_g5v0d10v5[isub]) + abs(@m.xdut.xsetb.xmprbc3.msky130_fd_pr__pfet_g5v0d10v5[isub]) + abs(@m.xdut.xsetb.xmprbc4.msky130_fd_pr__pfet_g5v0d10v5[isub])) / (abs(@m.xdut.xsetb.xmprbc1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsetb.xmprbc2.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsetb.xmprbc3.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsetb.xmprbc4.msky130_fd_pr__pfet_g5v0d10v5[id]))
  let transfer = 100 * (abs(@m.xdut.xsetb.xmptbc1.msky130_fd_pr__pfet_g5v0d10v5[isub]) + abs(@m.xdut.xsetb.xmptbc2.msky130_fd_pr__pfet_g5v0d10v5[isub]) + abs(@m.xdut.xsetb.xmptbc3.msky130_fd_pr__pfet_g5v0d10v5[isub]) + abs(@m.xdut.xsetb.xmptbc4.msky130_fd_pr__pfet_g5v0d10v5[isub])) / (abs(@m.xdut.xsetb.xmptbc1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsetb.xmptbc2.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsetb.xmptbc3.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xsetb.xmptbc4.msky130_fd_pr__pfet_g5v0d10v5[id]))
  let master_e = 100 * (abs(@m.xdut.xsetb.xmce1.msky130_fd_pr__nfet_g5v0d10v5[isub]) + abs(@m.xdut.xsetb.xmce2.msky130_fd_pr__nfet_g5v0d10v5[isub]) + abs(@m.xdut.xsetb.xmce3.msky130_fd_pr__nfet_g5v0d10v5[isub]) + abs(@m.xdut.xsetb.xmce4.msky130_fd_pr__nfet_g5v0d10v5[isub])) / (abs(@m.xdut.xsetb.xmce1.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsetb.xmce2.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsetb.xmce3.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xsetb.xmce4.msky130_fd_pr__nfet_g5v0d10v5[id]))

  let isub[6 * end] = sink_output
  let isub[6 * end + 1] = source_output
  let isub[6 * end + 2] = sink_reference
  let isub[6 * end + 3] = source_reference
  let isub[6 * end + 4] = transfer
  let isub[6 * end + 5] = master_e
  let body[2 * end] = 100 * (-i(epsk1) / (abs(@m.xdut.xpsinkmirror.xs1g0_1.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xpsinkmirror.xs1g1_1.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xpsinkmirror.xs1g1_2.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xpsinkmirror.xs1g2_1.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xpsinkmirror.xs1g2_2.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xpsinkmirror.xs1g2_3.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xpsinkmirror.xs1g2_4.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xpsinkmirror.xs1g3_1.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xpsinkmirror.xs1g3_2.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xpsinkmirror.xs1g3_3.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xpsinkmirror.xs1g3_4.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xpsinkmirror.xs1g3_5.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xpsinkmirror.xs1g3_6.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xpsinkmirror.xs1g3_7.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xpsinkmirror.xs1g3_8.msky130_fd_pr__nfet_g5v0d10v5[id])) - 1)
  let body[2 * end + 1] = 100 * (i(epsr1) / (abs(@m.xdut.xpsrcmirror.xr1g0_1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpsrcmirror.xr1g1_1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpsrcmirror.xr1g1_2.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpsrcmirror.xr1g2_1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpsrcmirror.xr1g2_2.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpsrcmirror.xr1g2_3.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpsrcmirror.xr1g2_4.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpsrcmirror.xr1g3_1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpsrcmirror.xr1g3_2.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpsrcmirror.xr1g3_3.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpsrcmirror.xr1g3_4.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpsrcmirror.xr1g3_5.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpsrcmirror.xr1g3_6.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpsrcmirror.xr1g3_7.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpsrcmirror.xr1g3_8.msky130_fd_pr__pfet_g5v0d10v5[id])) - 1)
  let sink_headroom[end] = abs(@m.xdut.xpsink1.xota.xinn.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xpsink1.xota.xinn.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let source_headroom[end] = @m.xdut.xpsrc1.xota.xinn.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xpsrc1.xota.xinn.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let end = end + 1
end

print isub body sink_headroom source_headroom
let set_b_isub_pct = vecmax(isub)
let set_b_body_pct = vecmax(abs(body))
let set_b_sink_headroom_v = vecmin(sink_headroom)
let set_b_source_headroom_v = vecmin(source_headroom)
print set_b_isub_pct set_b_body_pct set_b_sink_headroom_v set_b_source_headroom_v
.endc
.end
