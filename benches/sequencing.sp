* sequencing: every output after one supply comes up 50 us before the other
.include ../netlist/stoic_bias.spice
.include loads.inc
.include setb.inc

.param core_first=1
.param vsink_set={vddh/2} vsrc_set={vddh/2}

* KLU solves this transient of the whole macro about 1.5 times faster than ngspice's Sparse solver,
* and a relative tolerance of 1e-4 (0.01%, against 1e-5 for the DC decks) halves the iterations of
* the power-up ramp. This deck's rows are settling to 1% or currents read to 0.1% and coarser; at
* tt each of its figures read as under Sparse at 1e-5, or within 0.5% of its limit. DC decks keep
* Sparse, under which the set B top's operating points converge and KLU's did not.
.option klu reltol=1e-4

* supplies
* Each rail ramps in 10 us through 1 ohm, the later one 50 us after the first, so the later
* ramp ends at 60 us in both orders. The DC values give the target operating point.
VCORE vcore 0 DC {vdd} PWL(0 0 10u {vdd}) td={(1 - core_first) * 50u}
RCORE vcore VDD 1
VHIGH vhigh 0 DC {vddh} PWL(0 0 10u {vddh}) td={core_first * 50u}
RHIGH vhigh VDDH 1
VGND VSS 0 0
VORDER order 0 {core_first}
RORDER order 0 1meg


* The off halves of set B's group switches leave their middle nodes floating, and at the
* configuration's gmin of 1e-15 S the operating point that sets this bench's targets falls back
* to a transient one. 1e-12 S converges and puts at most a few pA on any node.
.option gmin=1e-12
xdut VDD VDDH VSS SINK1 SINK2 SINK3 SINK4 SRC1 SRC2 SRC3 SRC4 PSINK1 PSINK2 PSRC1 PSRC2 EN PCODE0 PCODE1 PCODE2 PCODE3 PCODE4 PCODE5 PCODE6 PCODE7 PCODE8 PCODE9 PCODE10 PCODE11 PCODE12 PCODE13 PCODE14 PCODE15 stoic_bias

.control
save i(esk1) i(esk2) i(esk3) i(esk4) i(esr1) i(esr2) i(esr3) i(esr4) v(order) v(sinkset) v(srcset)
op

* targets from the operating point at full supply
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
let sink_level = v(sinkset)
let source_level = v(srcset)
let order = v(order)

* Plain variables carry the operating point into the transient's plot.
set sk1 = "$&sink1"
set sk2 = "$&sink2"
set sk3 = "$&sink3"
set sk4 = "$&sink4"
set sr1 = "$&source1"
set sr2 = "$&source2"
set sr3 = "$&source3"
set sr4 = "$&source4"
set smallest_value = "$&smallest"
set sink_level = "$&sink_level"
set source_level = "$&source_level"

* Hold the outputs at half of the high supply as it ramps. A predriver on a dead high supply
* cannot hold its node at mid-domain, and a source node held above VDDH forward-biases the
* source cascodes' drain junctions.
if order > 0.5
  alter @vsinkset[pwl] = [ 0 0 50u 0 60u $sink_level ]
  alter @vsrcset[pwl] = [ 0 0 50u 0 60u $source_level ]
else
  alter @vsinkset[pwl] = [ 0 0 10u $sink_level ]
  alter @vsrcset[pwl] = [ 0 0 10u $source_level ]
end

tran 0.1u 100u 0 0.2u uic

* worst error of the eight outputs, taking the larger of two vectors as (a + b + |a - b|) / 2
let error = abs(i(esk1) / $sk1 - 1)
let next = abs(i(esk2) / $sk2 - 1)
let error = 0.5 * (error + next + abs(error - next))
let next = abs(i(esk3) / $sk3 - 1)
let error = 0.5 * (error + next + abs(error - next))
let next = abs(i(esk4) / $sk4 - 1)
let error = 0.5 * (error + next + abs(error - next))
let next = abs(i(esr1) / $sr1 - 1)
let error = 0.5 * (error + next + abs(error - next))
let next = abs(i(esr2) / $sr2 - 1)
let error = 0.5 * (error + next + abs(error - next))
let next = abs(i(esr3) / $sr3 - 1)
let error = 0.5 * (error + next + abs(error - next))
let next = abs(i(esr4) / $sr4 - 1)
let error = 0.5 * (error + next + abs(error - next))

* last time any output was more than 1% away from its target
let later_end = 60u
let stop = 100u
let last = length(error) - 1
let settled = stop
if error[last] < 0.01
  let crossing = -1
  meas tran crossing when error=0.01 cross=last
  if crossing > 0
    let settled = crossing
  end
end
let settle_us = 1e6 * (settled - later_end)
if settle_us < 0
  let settle_us = 0
end

* An operating point in the zero state would make a dead macro its own target, so any target
* under the 10 uA that every output must deliver reads as a run that never settled.
let target_ua = 1e6 * $smallest_value
if target_ua < 10
  let settle_us = 1e6 * (stop - later_end)
end
print settle_us target_ua
.endc
.end
