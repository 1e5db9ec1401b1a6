* ratio: systematic ratio error of every output to I_REF, outputs at mid-domain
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

.control
save v(xdut.xn) v(xdut.xp) v(xdut.x1) v(xdut.x2) v(xdut.x3) v(xdut.x4) v(xdut.xs1) v(xdut.xs2) v(xdut.xs3) v(xdut.xs4) i(esk1) i(esk2) i(esk3) i(esk4) i(esr1) i(esr2) i(esr3) i(esr4) @m.xdut.xbeta.xmpoa.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbeta.xmpob.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbeta.xmpoc.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbeta.xmpod.msky130_fd_pr__pfet_01v8[id]
op
let iref = (abs(@m.xdut.xbeta.xmpoa.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbeta.xmpob.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbeta.xmpoc.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbeta.xmpod.msky130_fd_pr__pfet_01v8[id]))

* signed errors in percent
let sink = vector(4)
let sink[0] = -i(esk1) / iref - 1
let sink[1] = -i(esk2) / iref - 1
let sink[2] = -i(esk3) / iref - 1
let sink[3] = -i(esk4) / iref - 1
let source = vector(4)
let source[0] = i(esr1) / iref - 1
let source[1] = i(esr2) / iref - 1
let source[2] = i(esr3) / iref - 1
let source[3] = i(esr4) / iref - 1

* largest magnitude, sign kept
let sink_error_pct = 100 * vecmax(sink)
if abs(vecmin(sink)) > abs(vecmax(sink))
  let sink_error_pct = 100 * vecmin(sink)
end
let source_error_pct = 100 * vecmax(source)
if abs(vecmin(source)) > abs(vecmax(source))
  let source_error_pct = 100 * vecmin(source)
end
let iref_ua = iref * 1e6
print sink_error_pct source_error_pct iref_ua
* bootstrap: each branch's mirror drain against its domain reference's drain, in mV
let sink_x = vector(4)
let sink_x[0] = 1000 * (v(xdut.x1) - v(xdut.xn))
let sink_x[1] = 1000 * (v(xdut.x2) - v(xdut.xn))
let sink_x[2] = 1000 * (v(xdut.x3) - v(xdut.xn))
let sink_x[3] = 1000 * (v(xdut.x4) - v(xdut.xn))
let source_x = vector(4)
let source_x[0] = 1000 * (v(xdut.xs1) - v(xdut.xp))
let source_x[1] = 1000 * (v(xdut.xs2) - v(xdut.xp))
let source_x[2] = 1000 * (v(xdut.xs3) - v(xdut.xp))
let source_x[3] = 1000 * (v(xdut.xs4) - v(xdut.xp))
let sink_x_offset_mv = vecmax(abs(sink_x))
let source_x_offset_mv = vecmax(abs(source_x))
let xn_v = v(xdut.xn)
let xp_v = v(xdut.xp)
print sink_x_offset_mv source_x_offset_mv xn_v xp_v
.endc
.end
