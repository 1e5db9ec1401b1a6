* startup: I_REF and every output after both supplies ramp from zero in ramp_us
.include ../netlist/stoic_bias.spice
.include loads.inc
.include setb.inc

.param ramp_us=10
.param vsink_set={vddh/2} vsrc_set={vddh/2}

* KLU solves this transient of the whole macro about 1.5 times faster than ngspice's Sparse solver,
* and a relative tolerance of 1e-4 (0.01%, against 1e-5 for the DC decks) halves the iterations of
* the power-up ramp. This deck's rows are settling to 1% or currents read to 0.1% and coarser; at
* tt each of its figures read as under Sparse at 1e-5, or within 0.5% of its limit. DC decks keep
* Sparse, under which the set B top's operating points converge and KLU's did not.
.option klu reltol=1e-4

* The DC values give the target operating point, the ramps the transient.
VCORE vcore 0 DC {vdd} PWL(0 0 {ramp_us*1u} {vdd})
RCORE vcore VDD 1
VHIGH vhigh 0 DC {vddh} PWL(0 0 {ramp_us*1u} {vddh})
RHIGH vhigh VDDH 1
VGND VSS 0 0
VRAMP ramp_length 0 {ramp_us}
RRAMP ramp_length 0 1meg


* The off halves of set B's group switches leave their middle nodes floating, and at the
* configuration's gmin of 1e-15 S the operating point that sets this bench's targets falls back
* to a transient one. 1e-12 S converges and puts at most a few pA on any node.
.option gmin=1e-12
xdut VDD VDDH VSS SINK1 SINK2 SINK3 SINK4 SRC1 SRC2 SRC3 SRC4 PSINK1 PSINK2 PSRC1 PSRC2 EN PCODE0 PCODE1 PCODE2 PCODE3 PCODE4 PCODE5 PCODE6 PCODE7 PCODE8 PCODE9 PCODE10 PCODE11 PCODE12 PCODE13 PCODE14 PCODE15 stoic_bias

.control
save i(esk1) i(esk2) i(esk3) i(esk4) i(esr1) i(esr2) i(esr3) i(esr4) @m.xdut.xbeta.xmpoa.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbeta.xmpob.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbeta.xmpoc.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbeta.xmpod.msky130_fd_pr__pfet_01v8[id] v(ramp_length)
op
let target = (abs(@m.xdut.xbeta.xmpoa.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbeta.xmpob.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbeta.xmpoc.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbeta.xmpod.msky130_fd_pr__pfet_01v8[id]))
let ramp_end = v(ramp_length) * 1u
let outputs = vector(8)
let outputs[0] = i(esk1)
let outputs[1] = i(esk2)
let outputs[2] = i(esk3)
let outputs[3] = i(esk4)
let outputs[4] = i(esr1)
let outputs[5] = i(esr2)
let outputs[6] = i(esr3)
let outputs[7] = i(esr4)
let sink1 = outputs[0]
let sink2 = outputs[1]
let sink3 = outputs[2]
let sink4 = outputs[3]
let source1 = outputs[4]
let source2 = outputs[5]
let source3 = outputs[6]
let source4 = outputs[7]
let smallest = vecmin(abs(outputs))
let stop = ramp_end + 100u

* Plain variables carry the operating point into the transient's plot. The transient starts
* from every node at 0 V (uic), so the supplies' DC values serve the target alone.
set target_value = "$&target"
set ramp_end_value = "$&ramp_end"
set stop_value = "$&stop"
* at most 0.2 us a step, or a five-hundredth of the ramp for the 1 ms ramp (2 us against the
* 20 us limit), which the whole macro with set B needs to stay inside CI's time
let step_max = 0.2u + (ramp_end gt 100u) * (ramp_end / 500 - 0.2u)
set step_value = "$&step_max"
set sk1 = "$&sink1"
set sk2 = "$&sink2"
set sk3 = "$&sink3"
set sk4 = "$&sink4"
set sr1 = "$&source1"
set sr2 = "$&source2"
set sr3 = "$&source3"
set sr4 = "$&source4"
set smallest_value = "$&smallest"
tran 0.1u $stop_value 0 $step_value uic

* last time I_REF was more than 1% away from the operating point
let target = $target_value
let ramp_end = $ramp_end_value
let stop = $stop_value
let iref = (abs(@m.xdut.xbeta.xmpoa.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbeta.xmpob.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbeta.xmpoc.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbeta.xmpod.msky130_fd_pr__pfet_01v8[id]))
let error = abs(iref / target - 1)
let last = length(error) - 1
let settled = 0
if error[last] > 0.01
  let settled = stop
else
  if vecmax(error) > 0.01
    let crossing = -1
    meas tran crossing when error=0.01 cross=last
    let settled = crossing
    if crossing < 0
      let settled = stop
    end
  end
end
let settle_us = 1e6 * (settled - ramp_end)
if settle_us < 0
  let settle_us = 0
end

* A reference stuck in its zero state is within 1% of nothing, so a dead one reads the whole run.
if iref[last] < 0.5 * target
  let settle_us = 1e6 * stop
end
let target_ua = target * 1e6
let final_ua = iref[last] * 1e6
print settle_us target_ua final_ua

* worst error of the eight outputs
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

* last time any output was more than 1% away from the operating point
let outputs_settled = stop
if error[last] < 0.01
  let output_crossing = -1
  meas tran output_crossing when error=0.01 cross=last
  if output_crossing > 0
    let outputs_settled = output_crossing
  end
end
let outputs_settle_us = 1e6 * (outputs_settled - ramp_end)
if outputs_settle_us < 0
  let outputs_settle_us = 0
end

* A zero-state operating point would be its own target, so any output under 10 uA there
* reads as the whole run.
let smallest_target_ua = 1e6 * $smallest_value
if smallest_target_ua < 10
  let outputs_settle_us = 1e6 * stop
end
print outputs_settle_us smallest_target_ua
.endc
.end
