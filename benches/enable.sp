* enable: supply current with EN low, and the outputs' return after EN rises
.include ../netlist/stoic_bias.spice
.include loads.inc

.param vsink_set={vddh/2} vsrc_set={vddh/2}

* KLU solves this transient of the whole macro about 1.5 times faster than ngspice's Sparse solver,
* and a relative tolerance of 1e-4 (0.01%, against 1e-5 for the DC decks) halves the iterations of
* the power-up ramp. This deck's rows are settling to 1% or currents read to 0.1% and coarser; at
* tt each of its figures read as under Sparse at 1e-5, or within 0.5% of its limit. DC decks keep
* Sparse, under which the set B top's operating points converge and KLU's did not.
.option klu reltol=1e-4

* supplies, both ramped in 10 us through 1 ohm
VCORE vcore 0 PWL(0 0 10u {vdd})
RCORE vcore VDD 1
VHIGH vhigh 0 PWL(0 0 10u {vddh})
RHIGH vhigh VDDH 1
VGND VSS 0 0

* EN follows the core supply up, falls at 40 us and rises at 70 us, 10 ns edges through 10 k
VEN enable 0 PWL(0 0 10u {vdd} 40u {vdd} 40.01u 0 70u 0 70.01u {vdd})
REN enable EN 10k

* set B at k = 4 (PCODE 0x4444), tied like setb.inc
RPC0 PCODE0 0 10k
RPC1 PCODE1 0 10k
RPC2 VDD PCODE2 10k
RPC3 PCODE3 0 10k
RPC4 PCODE4 0 10k
RPC5 PCODE5 0 10k
RPC6 VDD PCODE6 10k
RPC7 PCODE7 0 10k
RPC8 PCODE8 0 10k
RPC9 PCODE9 0 10k
RPC10 VDD PCODE10 10k
RPC11 PCODE11 0 10k
RPC12 PCODE12 0 10k
RPC13 PCODE13 0 10k
RPC14 VDD PCODE14 10k
RPC15 PCODE15 0 10k

* set B loads, as set A's
EPSK1 npsk1 0 sinkset 0 1
RPSK1 npsk1 PSINK1 1k
CPSK1 PSINK1 0 2p
EPSK2 npsk2 0 sinkset 0 1
RPSK2 npsk2 PSINK2 1k
CPSK2 PSINK2 0 2p
EPSR1 npsr1 0 srcset 0 1
RPSR1 npsr1 PSRC1 1k
CPSR1 PSRC1 0 2p
EPSR2 npsr2 0 srcset 0 1
RPSR2 npsr2 PSRC2 1k
CPSR2 PSRC2 0 2p

xdut VDD VDDH VSS SINK1 SINK2 SINK3 SINK4 SRC1 SRC2 SRC3 SRC4 PSINK1 PSINK2 PSRC1 PSRC2 EN PCODE0 PCODE1 PCODE2 PCODE3 PCODE4 PCODE5 PCODE6 PCODE7 PCODE8 PCODE9 PCODE10 PCODE11 PCODE12 PCODE13 PCODE14 PCODE15 stoic_bias

.control
save i(vcore) i(vhigh) i(esk1) i(esk2) i(esk3) i(esk4) i(esr1) i(esr2) i(esr3) i(esr4) i(epsk1) i(epsk2) i(epsr1) i(epsr2) v(xdut.enh) v(xdut.b2) v(xdut.b6) v(xdut.b10) v(xdut.b14)
tran 0.05u 100u 0 0.5u uic

* states the run relies on: EN shifted up and down, and the code bits at k = 4
meas tran enh_running find v(xdut.enh) at=39u
meas tran enh_stopped find v(xdut.enh) at=69u
meas tran enh_restarted find v(xdut.enh) at=100u
meas tran bit2 min v(xdut.b2) from=20u to=100u
meas tran bit6 min v(xdut.b6) from=20u to=100u
meas tran bit10 min v(xdut.b10) from=20u to=100u
meas tran bit14 min v(xdut.b14) from=20u to=100u
let low_pair = 0.5 * (bit2 + bit6 - abs(bit2 - bit6))
let high_pair = 0.5 * (bit10 + bit14 - abs(bit10 - bit14))
let code_bits_min = 0.5 * (low_pair + high_pair - abs(low_pair - high_pair))
print enh_running enh_stopped enh_restarted code_bits_min

* supply current with EN low, 20 us after the falling edge, nothing subtracted
meas tran core_low avg i(vcore) from=60u to=70u
meas tran high_low avg i(vhigh) from=60u to=70u
let enable_low_current_ua = -1e6 * (core_low + high_low)
let enable_low_core_ua = -1e6 * core_low
let enable_low_high_ua = -1e6 * high_low

* every output's current just before EN falls, and while it is low
let outputs_low_na = 0
let smallest_running_ua = 1e3
foreach name esk1 esk2 esk3 esk4 esr1 esr2 esr3 esr4 epsk1 epsk2 epsr1 epsr2
  meas tran run_$name avg i($name) from=35u to=40u
  meas tran low_$name avg i($name) from=60u to=70u
  let next = 1e9 * abs(low_{$name})
  let outputs_low_na = 0.5 * (outputs_low_na + next + abs(outputs_low_na - next))
  let next = 1e6 * abs(run_{$name})
  let smallest_running_ua = 0.5 * (smallest_running_ua + next - abs(smallest_running_ua - next))
end
print enable_low_current_ua enable_low_core_ua enable_low_high_ua outputs_low_na smallest_running_ua

* worst error of the twelve outputs against their currents before EN fell
let error = 0 * time
foreach name esk1 esk2 esk3 esk4 esr1 esr2 esr3 esr4 epsk1 epsk2 epsr1 epsr2
  let next = abs(i($name) / run_{$name} - 1)
  let error = 0.5 * (error + next + abs(error - next))
end

* last time after EN rose that any output was more than 1% away
let last = length(error) - 1
let restart_us = 30
if error[last] < 0.01
  let crossing = -1
  meas tran crossing when error=0.01 cross=last from=70u
  if crossing > 70u
    let restart_us = 1e6 * (crossing - 70.01u)
  end
end

* A macro that never ran before EN fell has nothing to return to, so it reads the whole window.
if smallest_running_ua < 10
  let restart_us = 30
end
let final_error_pct = 100 * error[last]
print restart_us final_error_pct
.endc
.end
