* recovery: every output after its node is held 0.1 V from its own rail for 20 us
.include ../netlist/stoic_bias.spice
.include loads.inc
.include setb.inc

.param vsink_set={vddh/2} vsrc_set={vddh/2}

* KLU solves this transient of the whole macro about 1.5 times faster than ngspice's Sparse solver,
* and a relative tolerance of 1e-4 (0.01%, against 1e-5 for the DC decks) halves the iterations of
* the power-up ramp. This deck's rows are settling to 1% or currents read to 0.1% and coarser; at
* tt each of its figures read as under Sparse at 1e-5, or within 0.5% of its limit. DC decks keep
* Sparse, under which the set B top's operating points converge and KLU's did not.
.option klu reltol=1e-4

* supplies through the 1 ohm of a board regulator
VCORE vcore 0 {vdd}
RCORE vcore VDD 1
VHIGH vhigh 0 {vddh}
RHIGH vhigh VDDH 1
VGND VSS 0 0


* The off halves of set B's group switches leave their middle nodes floating, and at the
* configuration's gmin of 1e-15 S the operating point that sets this bench's targets falls back
* to a transient one. 1e-12 S converges and puts at most a few pA on any node.
.option gmin=1e-12
xdut VDD VDDH VSS SINK1 SINK2 SINK3 SINK4 SRC1 SRC2 SRC3 SRC4 PSINK1 PSINK2 PSRC1 PSRC2 EN PCODE0 PCODE1 PCODE2 PCODE3 PCODE4 PCODE5 PCODE6 PCODE7 PCODE8 PCODE9 PCODE10 PCODE11 PCODE12 PCODE13 PCODE14 PCODE15 stoic_bias

.control
save i(esk1) i(esk2) i(esk3) i(esk4) i(esr1) i(esr2) i(esr3) i(esr4) v(vddh) v(sinkset) v(srcset)
op

* targets at mid-domain
let target = vector(8)
let target[0] = i(esk1)
let target[1] = i(esk2)
let target[2] = i(esk3)
let target[3] = i(esk4)
let target[4] = i(esr1)
let target[5] = i(esr2)
let target[6] = i(esr3)
let target[7] = i(esr4)
let sink1 = target[0]
let sink2 = target[1]
let sink3 = target[2]
let sink4 = target[3]
let source1 = target[4]
let source2 = target[5]
let source3 = target[6]
let source4 = target[7]
let smallest = vecmin(abs(target))
let sink_middle = v(sinkset)
let source_middle = v(srcset)
let source_overload = v(vddh) - 0.1
set sk1 = "$&sink1"
set sk2 = "$&sink2"
set sk3 = "$&sink3"
set sk4 = "$&sink4"
set sr1 = "$&source1"
set sr2 = "$&source2"
set sr3 = "$&source3"
set sr4 = "$&source4"
set smallest_value = "$&smallest"
set sink_middle = "$&sink_middle"
set source_middle = "$&source_middle"
set source_overload = "$&source_overload"

* overload
* Both banks are driven 0.1 V from their own rail with 100 ns edges from 1 us to 21 us,
* and are released to mid-domain at 21 us. loads.inc moves a bank's four nodes together.
alter @vsinkset[pwl] = [ 0 $sink_middle 1u $sink_middle 1.1u 0.1 21u 0.1 21.1u $sink_middle ]
alter @vsrcset[pwl] = [ 0 $source_middle 1u $source_middle 1.1u $source_overload 21u $source_overload 21.1u $source_middle ]
tran 0.02u 41.1u 0 0.05u

* worst error of each bank
let sink_error = abs(i(esk1) / $sk1 - 1)
let next = abs(i(esk2) / $sk2 - 1)
let sink_error = 0.5 * (sink_error + next + abs(sink_error - next))
let next = abs(i(esk3) / $sk3 - 1)
let sink_error = 0.5 * (sink_error + next + abs(sink_error - next))
let next = abs(i(esk4) / $sk4 - 1)
let sink_error = 0.5 * (sink_error + next + abs(sink_error - next))
let source_error = abs(i(esr1) / $sr1 - 1)
let next = abs(i(esr2) / $sr2 - 1)
let source_error = 0.5 * (source_error + next + abs(source_error - next))
let next = abs(i(esr3) / $sr3 - 1)
let source_error = 0.5 * (source_error + next + abs(source_error - next))
let next = abs(i(esr4) / $sr4 - 1)
let source_error = 0.5 * (source_error + next + abs(source_error - next))

* last time each bank was more than 1% away, counted from the end of the release edge
* A bank that never left 1% was not overloaded at all, so it reads as the whole run.
let release = 21.1u
let stop = 41.1u
let last = length(sink_error) - 1
let sink_settled = stop
if sink_error[last] < 0.01 & vecmax(sink_error) >= 0.01
  let sink_crossing = -1
  meas tran sink_crossing when sink_error=0.01 cross=last
  if sink_crossing > 0
    let sink_settled = sink_crossing
  end
end
let source_settled = stop
if source_error[last] < 0.01 & vecmax(source_error) >= 0.01
  let source_crossing = -1
  meas tran source_crossing when source_error=0.01 cross=last
  if source_crossing > 0
    let source_settled = source_crossing
  end
end
let sink_recovery_us = 1e6 * (sink_settled - release)
if sink_recovery_us < 0
  let sink_recovery_us = 0
end
let source_recovery_us = 1e6 * (source_settled - release)
if source_recovery_us < 0
  let source_recovery_us = 0
end
let recovery_us = sink_recovery_us
if source_recovery_us > sink_recovery_us
  let recovery_us = source_recovery_us
end

* A zero-state operating point would be its own target, so any output under 10 uA there
* reads as a run that never recovered.
let target_ua = 1e6 * $smallest_value
if target_ua < 10
  let recovery_us = 1e6 * (stop - release)
end
print recovery_us sink_recovery_us source_recovery_us target_ua
.endc
.end
