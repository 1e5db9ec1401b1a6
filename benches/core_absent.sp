* core_absent: the level shifters and the outputs while VDDH ramps with the core supply at 0 V
.include ../netlist/stoic_bias.spice
.include loads.inc
.include setb.inc

.param vsink_set={vddh/2} vsrc_set={vddh/2}

* KLU solves this transient of the whole macro about 1.5 times faster than ngspice's Sparse solver;
* at tt each figure of the deck read as under Sparse, or within 0.5% of its limit. DC
* decks keep Sparse, under which the set B top's operating points converge and KLU's did not.
.option klu

* The core supply stays at 0 V, so EN and every code pin sit at 0 V through their ties.
VCORE vcore 0 0
RCORE vcore VDD 1
* The DC value only carries the full level to the bench sources below.
VHIGH vhigh 0 DC {vddh} PWL(0 0 10u {vddh})
RHIGH vhigh VDDH 1
VGND VSS 0 0

xdut VDD VDDH VSS SINK1 SINK2 SINK3 SINK4 SRC1 SRC2 SRC3 SRC4 PSINK1 PSINK2 PSRC1 PSRC2 EN PCODE0 PCODE1 PCODE2 PCODE3 PCODE4 PCODE5 PCODE6 PCODE7 PCODE8 PCODE9 PCODE10 PCODE11 PCODE12 PCODE13 PCODE14 PCODE15 stoic_bias

.control
save i(vhigh) i(vcore) i(esk1) i(esk2) i(esk3) i(esk4) i(esr1) i(esr2) i(esr3) i(esr4) i(epsk1) i(epsk2) i(epsr1) i(epsr2) v(xdut.enh) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5) v(xdut.b6) v(xdut.b7) v(xdut.b8) v(xdut.b9) v(xdut.b10) v(xdut.b11) v(xdut.b12) v(xdut.b13) v(xdut.b14) v(xdut.b15)

* A predriver on VDDH follows it up, so every output's bench source ramps to mid-domain with it.
let half = @vhigh[dc] / 2
set half_level = "$&half"
alter @vsinkset[pwl] = [ 0 0 10u $half_level ]
alter @vsrcset[pwl] = [ 0 0 10u $half_level ]
tran 0.05u 40u 0 0.2u uic

* highest OUT of the sixteen code shifters and the enable's, over the whole run
let shifter_out_max_v = 0
foreach node enh b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15
  meas tran top_$node max v(xdut.$node) from=0 to=40u
  let next = top_{$node}
  let shifter_out_max_v = 0.5 * (shifter_out_max_v + next + abs(shifter_out_max_v - next))
end

* largest current of the twelve outputs once the ramp has settled
let output_max_na = 0
foreach name esk1 esk2 esk3 esk4 esr1 esr2 esr3 esr4 epsk1 epsk2 epsr1 epsr2
  let size_$name = abs(i($name))
  meas tran peak_$name max size_$name from=30u to=40u
  let next = 1e9 * peak_{$name}
  let output_max_na = 0.5 * (output_max_na + next + abs(output_max_na - next))
end

meas tran high_current avg i(vhigh) from=30u to=40u
meas tran core_current avg i(vcore) from=30u to=40u
let high_current_na = -1e9 * high_current
let core_current_na = -1e9 * core_current
print shifter_out_max_v output_max_na high_current_na core_current_na
.endc
.end
