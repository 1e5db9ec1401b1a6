* absent_supply: current drawn from each supply while the other one stays at 0 V
.include ../netlist/stoic_bias.spice
.include loads.inc
.include setb.inc

.param vsink_set={vddh/2} vsrc_set={vddh/2}

* supplies through the 1 ohm of a board regulator
* The DC values only give the full supply levels. Each case below sets its own ramps.
VCORE vcore 0 DC {vdd} PWL(0 0 10u {vdd})
RCORE vcore VDD 1
VHIGH vhigh 0 DC {vddh} PWL(0 0 10u {vddh})
RHIGH vhigh VDDH 1
VGND VSS 0 0

xdut VDD VDDH VSS SINK1 SINK2 SINK3 SINK4 SRC1 SRC2 SRC3 SRC4 PSINK1 PSINK2 PSRC1 PSRC2 EN PCODE0 PCODE1 PCODE2 PCODE3 PCODE4 PCODE5 PCODE6 PCODE7 PCODE8 PCODE9 PCODE10 PCODE11 PCODE12 PCODE13 PCODE14 PCODE15 stoic_bias

.control
save i(vcore) i(vhigh) i(vgnd) i(esk1) i(esk2) i(esk3) i(esk4) i(esr1) i(esr2) i(esr3) i(esr4) v(vcore) v(vhigh)
op
let core_level = v(vcore)
let high_level = v(vhigh)
let half_level = v(vhigh) / 2
set core_level = "$&core_level"
set high_level = "$&high_level"
set half_level = "$&half_level"

* core supply alone
* A predriver on the dead high supply cannot hold its node up, so every output sits at 0 V.
alter @vhigh[pwl] = [ 0 0 40u 0 ]
alter @vsinkset[pwl] = [ 0 0 40u 0 ]
alter @vsrcset[pwl] = [ 0 0 40u 0 ]
tran 0.1u 40u 0 0.5u uic
meas tran core_alone_core avg i(vcore) from=30u to=40u
meas tran core_alone_high avg i(vhigh) from=30u to=40u
let core_alone_core_ua = -1e6 * core_alone_core
let core_alone_high_ua = -1e6 * core_alone_high
print core_alone_core_ua core_alone_high_ua

* high supply alone, every output at mid-domain as it ramps
alter @vcore[pwl] = [ 0 0 40u 0 ]
alter @vhigh[pwl] = [ 0 0 10u $high_level ]
alter @vsinkset[pwl] = [ 0 0 10u $half_level ]
alter @vsrcset[pwl] = [ 0 0 10u $half_level ]
tran 0.1u 40u 0 0.5u uic
meas tran high_alone_core avg i(vcore) from=30u to=40u
meas tran high_alone_high avg i(vhigh) from=30u to=40u
meas tran high_alone_sink1 avg i(esk1) from=30u to=40u
meas tran high_alone_source1 avg i(esr1) from=30u to=40u
let high_alone_core_ua = -1e6 * high_alone_core
let high_alone_high_ua = -1e6 * high_alone_high
let high_alone_sink1_ua = -1e6 * high_alone_sink1
let high_alone_source1_ua = 1e6 * high_alone_source1
print high_alone_core_ua high_alone_high_ua high_alone_sink1_ua high_alone_source1_ua

* high supply at 0 V with every output held at 2.5 V
* This is outside the absolute maximum ratings. The source cascodes' drain junctions conduct
* into VDDH, and the current is limited only by the 1 k of each load.
alter @vcore[pwl] = [ 0 0 10u $core_level ]
alter @vhigh[pwl] = [ 0 0 40u 0 ]
alter @vsinkset[pwl] = [ 0 2.5 40u 2.5 ]
alter @vsrcset[pwl] = [ 0 2.5 40u 2.5 ]
tran 0.1u 40u 0 0.5u uic
meas tran clamp_core avg i(vcore) from=30u to=40u
meas tran clamp_high avg i(vhigh) from=30u to=40u
meas tran clamp_sink1 avg i(esk1) from=30u to=40u
meas tran clamp_sink2 avg i(esk2) from=30u to=40u
meas tran clamp_sink3 avg i(esk3) from=30u to=40u
meas tran clamp_sink4 avg i(esk4) from=30u to=40u
meas tran clamp_source1 avg i(esr1) from=30u to=40u
meas tran clamp_source2 avg i(esr2) from=30u to=40u
meas tran clamp_source3 avg i(esr3) from=30u to=40u
meas tran clamp_source4 avg i(esr4) from=30u to=40u
let clamp_core_ua = -1e6 * clamp_core
let clamp_high_return_ma = 1e3 * clamp_high
let clamp_sinks_in_ma = -1e3 * (clamp_sink1 + clamp_sink2 + clamp_sink3 + clamp_sink4)
let clamp_sources_in_ma = -1e3 * (clamp_source1 + clamp_source2 + clamp_source3 + clamp_source4)
print clamp_core_ua clamp_high_return_ma clamp_sinks_in_ma clamp_sources_in_ma
.endc
.end
