* overdrive: output currents with every output held 0.3 V beyond a rail, with the high supply on and off
.include ../netlist/stoic_bias.spice
.include loads.inc

.param vsink_set={vddh/2} vsrc_set={vddh/2}

* supplies through the 1 ohm of a board regulator
* The DC values only give the full supply levels. Each case below sets its own ramps.
VCORE vcore 0 DC {vdd} PWL(0 0 10u {vdd})
RCORE vcore VDD 1
VHIGH vhigh 0 DC {vddh} PWL(0 0 10u {vddh})
RHIGH vhigh VDDH 1
VGND VSS 0 0

xdut VDD VDDH VSS SINK1 SINK2 SINK3 SINK4 SRC1 SRC2 SRC3 SRC4 stoic_bias

.control
save i(vhigh) i(esk1) i(esk2) i(esk3) i(esk4) i(esr1) i(esr2) i(esr3) i(esr4) v(vhigh)
op
let high_level = v(vhigh)
let above_level = v(vhigh) + 0.3
set high_level = "$&high_level"
set above_level = "$&above_level"

* Every output current is printed as the current into the macro's output pin, in uA, the
* largest magnitude of each bank. The loads' 1 k limits what a forward junction can draw.

* powered, each bank 0.3 V past its own rail
alter @vsinkset[pwl] = [ 0 0 10u 0 20u -0.3 ]
alter @vsrcset[pwl] = [ 0 0 10u $high_level 20u $above_level ]
tran 0.1u 40u 0 0.5u uic
meas tran own_sink avg i(esk1) from=30u to=40u
meas tran own_source avg i(esr1) from=30u to=40u
let own_rail_sink_ua = -1e6 * own_sink
let own_rail_source_ua = -1e6 * own_source
print own_rail_sink_ua own_rail_source_ua

* powered, each bank 0.3 V past the other rail
alter @vsinkset[pwl] = [ 0 0 10u $high_level 20u $above_level ]
alter @vsrcset[pwl] = [ 0 0 10u 0 20u -0.3 ]
tran 0.1u 40u 0 0.5u uic
meas tran other_sink avg i(esk1) from=30u to=40u
meas tran other_source avg i(esr1) from=30u to=40u
let other_rail_sink_ua = -1e6 * other_sink
let other_rail_source_ua = -1e6 * other_source
print other_rail_sink_ua other_rail_source_ua

* high supply at 0 V, every output 0.3 V above it
alter @vhigh[pwl] = [ 0 0 40u 0 ]
alter @vsinkset[pwl] = [ 0 0 10u 0.3 ]
alter @vsrcset[pwl] = [ 0 0 10u 0.3 ]
tran 0.1u 40u 0 0.5u uic
meas tran off_above_sink avg i(esk1) from=30u to=40u
meas tran off_above_source avg i(esr1) from=30u to=40u
meas tran off_above_high avg i(vhigh) from=30u to=40u
let off_above_sink_ua = -1e6 * off_above_sink
let off_above_source_ua = -1e6 * off_above_source
let off_above_high_return_ua = 1e6 * off_above_high
print off_above_sink_ua off_above_source_ua off_above_high_return_ua

* high supply at 0 V, every output 0.3 V below VSS
alter @vsinkset[pwl] = [ 0 0 10u -0.3 ]
alter @vsrcset[pwl] = [ 0 0 10u -0.3 ]
tran 0.1u 40u 0 0.5u uic
meas tran off_below_sink avg i(esk1) from=30u to=40u
meas tran off_below_source avg i(esr1) from=30u to=40u
let off_below_sink_ua = -1e6 * off_below_sink
let off_below_source_ua = -1e6 * off_below_source
print off_below_sink_ua off_below_source_ua
.endc
.end
