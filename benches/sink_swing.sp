* sink_swing: each sink's ratio to I_REF as its node moves from 0.7 V to VDDH - 0.5 V
.include ../netlist/stoic_bias.spice
.include loads.inc
.include setb.inc

.param vsink_set=0.7 vsrc_set={vddh/2}

* supplies through the 1 ohm of a board regulator
VCORE vcore 0 {vdd}
RCORE vcore VDD 1
VHIGH vhigh 0 {vddh}
RHIGH vhigh VDDH 1
VGND VSS 0 0

xdut VDD VDDH VSS SINK1 SINK2 SINK3 SINK4 SRC1 SRC2 SRC3 SRC4 PSINK1 PSINK2 PSRC1 PSRC2 EN PCODE0 PCODE1 PCODE2 PCODE3 PCODE4 PCODE5 PCODE6 PCODE7 PCODE8 PCODE9 PCODE10 PCODE11 PCODE12 PCODE13 PCODE14 PCODE15 stoic_bias_a

.control
save v(vddh) v(sinkset) i(esk1) i(esk2) i(esk3) i(esk4) @m.xdut.xbeta.xmpoa.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbeta.xmpob.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbeta.xmpoc.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbeta.xmpod.msky130_fd_pr__pfet_01v8[id]
op
let top = v(vddh) - 0.5
* Under signoff's HSPICE compatibility mode a .dc sweep solves every point from scratch with gmin
* stepping, so the range is swept as a slow ramp instead: 100 s a volt, in steps of at most 20 mV.
* The load capacitors then carry 2 pF x 10 mV/s, 1e-9 of the output current.
set sweep_end = "$&top"
let ramp = 100 * abs($&top - 0.7)
alter @vsinkset[pwl] = [ 0 0.7 $&ramp $&top ]
option method=gear
tran 2 $&ramp 0 2
if abs(v(sinkset)[length(v(sinkset)) - 1] - $sweep_end) > 1e-3
  echo "Error: the ramp of vsinkset ended short of the range"
end

* ratio spread of each sink over the range, in percent of its mean
let iref = (abs(@m.xdut.xbeta.xmpoa.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbeta.xmpob.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbeta.xmpoc.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbeta.xmpod.msky130_fd_pr__pfet_01v8[id]))
let ratio1 = -i(esk1) / iref
let ratio2 = -i(esk2) / iref
let ratio3 = -i(esk3) / iref
let ratio4 = -i(esk4) / iref
let shift = vector(4)
let shift[0] = (vecmax(ratio1) - vecmin(ratio1)) / mean(ratio1)
let shift[1] = (vecmax(ratio2) - vecmin(ratio2)) / mean(ratio2)
let shift[2] = (vecmax(ratio3) - vecmin(ratio3)) / mean(ratio3)
let shift[3] = (vecmax(ratio4) - vecmin(ratio4)) / mean(ratio4)
let shift_pct = 100 * vecmax(shift)
print shift_pct
.endc
.end
