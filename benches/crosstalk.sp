* crosstalk: the in-range outputs while sink 1 and source 1 are held 0.1 V from their own rails
.include ../netlist/stoic_bias.spice
.include setb.inc

.param vsink_set={vddh/2} vsrc_set={vddh/2}

* supplies through the 1 ohm of a board regulator
VCORE vcore 0 {vdd}
RCORE vcore VDD 1
VHIGH vhigh 0 {vddh}
RHIGH vhigh VDDH 1
VGND VSS 0 0

xdut VDD VDDH VSS SINK1 SINK2 SINK3 SINK4 SRC1 SRC2 SRC3 SRC4 PSINK1 PSINK2 PSRC1 PSRC2 EN PCODE0 PCODE1 PCODE2 PCODE3 PCODE4 PCODE5 PCODE6 PCODE7 PCODE8 PCODE9 PCODE10 PCODE11 PCODE12 PCODE13 PCODE14 PCODE15 stoic_bias_a

* loads
* The 1 k and 2 pF of loads.inc, with sink 1 and source 1 on setting sources of their own so
* that they move alone. Each pin is read through a meter placed between its 2 pF and the pin,
* so the meters carry the pin current and none of the load capacitor's.
VSINKSET sinkset 0 {vsink_set}
VSRCSET srcset 0 {vsrc_set}
VSINK1SET sink1set 0 {vsink_set}
VSRC1SET src1set 0 {vsrc_set}

ESK1 nsk1 0 sink1set 0 1
RSK1 nsk1 lsk1 1k
CSK1 lsk1 0 2p
VMSINK1 lsk1 SINK1 0
ESK2 nsk2 0 sinkset 0 1
RSK2 nsk2 lsk2 1k
CSK2 lsk2 0 2p
VMSINK2 lsk2 SINK2 0
ESK3 nsk3 0 sinkset 0 1
RSK3 nsk3 lsk3 1k
CSK3 lsk3 0 2p
VMSINK3 lsk3 SINK3 0
ESK4 nsk4 0 sinkset 0 1
RSK4 nsk4 lsk4 1k
CSK4 lsk4 0 2p
VMSINK4 lsk4 SINK4 0

ESR1 nsr1 0 src1set 0 1
RSR1 nsr1 lsr1 1k
CSR1 lsr1 0 2p
VMSOURCE1 lsr1 SRC1 0
ESR2 nsr2 0 srcset 0 1
RSR2 nsr2 lsr2 1k
CSR2 lsr2 0 2p
VMSOURCE2 lsr2 SRC2 0
ESR3 nsr3 0 srcset 0 1
RSR3 nsr3 lsr3 1k
CSR3 lsr3 0 2p
VMSOURCE3 lsr3 SRC3 0
ESR4 nsr4 0 srcset 0 1
RSR4 nsr4 lsr4 1k
CSR4 lsr4 0 2p
VMSOURCE4 lsr4 SRC4 0

.control
save i(vmsink1) i(vmsink2) i(vmsink3) i(vmsink4) i(vmsource1) i(vmsource2) i(vmsource3) i(vmsource4) v(sink1) v(src1) v(vddh) v(sinkset) v(srcset)
op

* pin currents at mid-domain
let before = vector(8)
let before[0] = i(vmsink1)
let before[1] = i(vmsink2)
let before[2] = i(vmsink3)
let before[3] = i(vmsink4)
let before[4] = i(vmsource1)
let before[5] = i(vmsource2)
let before[6] = i(vmsource3)
let before[7] = i(vmsource4)
let sink1 = before[0]
let sink2 = before[1]
let sink3 = before[2]
let sink4 = before[3]
let source1 = before[4]
let source2 = before[5]
let source3 = before[6]
let source4 = before[7]
let smallest_ua = 1e6 * vecmin(abs(before))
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
set sink_middle = "$&sink_middle"
set source_middle = "$&source_middle"
set source_overload = "$&source_overload"
set smallest = "$&smallest_ua"

* An operating point in the zero state would be its own reference and show no crosstalk.
if smallest_ua < 10
  echo "Error: an output delivers under 10 uA at the operating point"
end

* overload of sink 1 and source 1 from 1 us to 21 us, with 100 ns edges
alter @vsink1set[pwl] = [ 0 $sink_middle 1u $sink_middle 1.1u 0.1 21u 0.1 21.1u $sink_middle ]
alter @vsrc1set[pwl] = [ 0 $source_middle 1u $source_middle 1.1u $source_overload 21u $source_overload 21.1u $source_middle ]
tran 0.02u 41.1u 0 0.05u

* worst error of each bank's in-range outputs, the larger of two vectors being (a + b + |a - b|) / 2
let sink_error = abs(i(vmsink2) / $sk2 - 1)
let next = abs(i(vmsink3) / $sk3 - 1)
let sink_error = 0.5 * (sink_error + next + abs(sink_error - next))
let next = abs(i(vmsink4) / $sk4 - 1)
let sink_error = 0.5 * (sink_error + next + abs(sink_error - next))
let source_error = abs(i(vmsource2) / $sr2 - 1)
let next = abs(i(vmsource3) / $sr3 - 1)
let source_error = 0.5 * (source_error + next + abs(source_error - next))
let next = abs(i(vmsource4) / $sr4 - 1)
let source_error = 0.5 * (source_error + next + abs(source_error - next))
let error = 0.5 * (sink_error + source_error + abs(sink_error - source_error))

let sink_peak_pct = 100 * vecmax(sink_error)
let source_peak_pct = 100 * vecmax(source_error)
let crosstalk_peak_pct = 100 * vecmax(error)

* settling after each edge
* The band is left for the last time at the last sample outside 0.1%, and the crossing is
* interpolated between it and the next sample. A window that ends outside the band reads
* its whole length.
let band = 0.001
let outside = error gt band

let start = 1.1u
let stop = 21u
let window = (time ge start) * (time le stop)
let last_out = vecmax(window * outside * time)
let last_sample = vecmax(window * time)
let overload_settle_us = 0
if last_out >= last_sample
  let overload_settle_us = 1e6 * (stop - start)
else
  if last_out > 0
    let next_in = vecmin(time + (time le last_out))
    let error_out = vecmax(error * (time eq last_out))
    let error_in = vecmax(error * (time eq next_in))
    let crossing = last_out + (next_in - last_out) * (error_out - band) / (error_out - error_in)
    let overload_settle_us = 1e6 * (crossing - start)
  end
end

let start = 21.1u
let stop = 41.1u
let window = (time ge start) * (time le stop)
let last_out = vecmax(window * outside * time)
let last_sample = vecmax(window * time)
let release_settle_us = 0
if last_out >= last_sample
  let release_settle_us = 1e6 * (stop - start)
else
  if last_out > 0
    let next_in = vecmin(time + (time le last_out))
    let error_out = vecmax(error * (time eq last_out))
    let error_in = vecmax(error * (time eq next_in))
    let crossing = last_out + (next_in - last_out) * (error_out - band) / (error_out - error_in)
    let release_settle_us = 1e6 * (crossing - start)
  end
end

let crosstalk_settle_us = overload_settle_us
if release_settle_us > overload_settle_us
  let crosstalk_settle_us = release_settle_us
end

* sink 1 and source 1 really held at their rails
* A failed measure keeps its old value, so each one starts at a sentinel.
let sink1_pin_v = -1e3
let source1_pin_v = -1e3
let high_pin_v = -1e3
let sink1_hold_a = -1e3
let source1_hold_a = -1e3
meas tran sink1_pin_v find v(sink1) at=20u
meas tran source1_pin_v find v(src1) at=20u
meas tran high_pin_v find v(vddh) at=20u
meas tran sink1_hold_a find i(vmsink1) at=20u
meas tran source1_hold_a find i(vmsource1) at=20u
if sink1_pin_v < -100 or source1_pin_v < -100 or high_pin_v < -100 or sink1_hold_a < -100 or source1_hold_a < -100
  echo "Error: a measure of sink 1 or source 1 during the hold found no value"
end
let smallest_ua = $smallest
let source1_headroom_v = high_pin_v - source1_pin_v
let sink1_change_pct = 100 * (sink1_hold_a / $sk1 - 1)
let source1_change_pct = 100 * (source1_hold_a / $sr1 - 1)
if abs(sink1_change_pct) <= 10 and sink1_pin_v >= 0.15
  echo "Error: sink 1 was not overloaded during the hold"
end
if abs(source1_change_pct) <= 10 and source1_headroom_v >= 0.15
  echo "Error: source 1 was not overloaded during the hold"
end

print crosstalk_peak_pct sink_peak_pct source_peak_pct
print crosstalk_settle_us overload_settle_us release_settle_us
print source1_headroom_v sink1_change_pct source1_change_pct smallest_ua
.endc
.end
