* supply_rejection: small-signal output current per volt of ripple on VDDH and on VDD, 1 kHz to 10 MHz
.include ../netlist/stoic_bias.spice
.include loads.inc
.include setb.inc

.param vsink_set={vddh/2} vsrc_set={vddh/2}

* supplies through the 1 ohm of a board regulator, each ripple source switched on in turn
VCORE vcore 0 DC {vdd} AC 0
RCORE vcore VDD 1
VHIGH vhigh 0 DC {vddh} AC 1
RHIGH vhigh VDDH 1
VGND VSS 0 0

* every output reaches its load through a meter that reads the current into the pin
xdut VDD VDDH VSS SINK1_PIN SINK2_PIN SINK3_PIN SINK4_PIN SRC1_PIN SRC2_PIN SRC3_PIN SRC4_PIN PSINK1 PSINK2 PSRC1 PSRC2 EN PCODE0 PCODE1 PCODE2 PCODE3 PCODE4 PCODE5 PCODE6 PCODE7 PCODE8 PCODE9 PCODE10 PCODE11 PCODE12 PCODE13 PCODE14 PCODE15 stoic_bias_a
VMSINK1 SINK1 SINK1_PIN 0
VMSINK2 SINK2 SINK2_PIN 0
VMSINK3 SINK3 SINK3_PIN 0
VMSINK4 SINK4 SINK4_PIN 0
VMSOURCE1 SRC1 SRC1_PIN 0
VMSOURCE2 SRC2 SRC2_PIN 0
VMSOURCE3 SRC3 SRC3_PIN 0
VMSOURCE4 SRC4 SRC4_PIN 0

.control
save v(vdd) v(vddh) i(vmsink1) i(vmsink2) i(vmsink3) i(vmsink4) i(vmsource1) i(vmsource2) i(vmsource3) i(vmsource4)
op
let sink_dc_ua = 1e6 * abs(i(vmsink1))
let source_dc_ua = 1e6 * abs(i(vmsource1))
print sink_dc_ua source_dc_ua
set sink_dc = "$&sink_dc_ua"
set source_dc = "$&source_dc_ua"
set wr_singlescale
set wr_vecnames

* Each figure is the magnitude of the pin's small-signal current over the ripple at the
* supply pin, in uA/V, and the same in dB relative to the output's own DC current per volt.
* The curves and the 1 kHz and 10 MHz figures are those of sink 1 and source 1. With ten
* points a decade from 1 kHz, points 10, 20, 30 and 40 fall on 10 kHz, 100 kHz, 1 MHz and
* 10 MHz, which the checks below confirm.

* ripple on VDDH
ac dec 10 1k 10meg
let sink_high = 1e6 * mag(i(vmsink1) / v(vddh))
let source_high = 1e6 * mag(i(vmsource1) / v(vddh))
wrdata supply_rejection_high.txt sink_high source_high
let last = length(frequency) - 1
if abs(frequency[0] / 1e3 - 1) > 1e-6 or abs(frequency[last] / 1e7 - 1) > 1e-6
  echo "Error: the VDDH sweep does not start at 1 kHz and end at 10 MHz"
end
if abs(frequency[10] / 1e4 - 1) > 1e-6 or abs(frequency[20] / 1e5 - 1) > 1e-6 or abs(frequency[30] / 1e6 - 1) > 1e-6
  echo "Error: the VDDH sweep misses 10 kHz, 100 kHz or 1 MHz"
end
let sink_high_1khz_ua_per_v = sink_high[0]
let sink_high_10mhz_ua_per_v = sink_high[last]
let source_high_1khz_ua_per_v = source_high[0]
let source_high_10mhz_ua_per_v = source_high[last]
let sink_high_1khz_db = 20 * log10(sink_high[0] / $sink_dc)
let sink_high_10mhz_db = 20 * log10(sink_high[last] / $sink_dc)
let source_high_1khz_db = 20 * log10(source_high[0] / $source_dc)
let source_high_10mhz_db = 20 * log10(source_high[last] / $source_dc)
print sink_high_1khz_ua_per_v sink_high_10mhz_ua_per_v source_high_1khz_ua_per_v source_high_10mhz_ua_per_v
print sink_high_1khz_db sink_high_10mhz_db source_high_1khz_db source_high_10mhz_db

* largest of each bank, the larger of two vectors being (a + b + |a - b|) / 2
let sink_most = sink_high
let next = 1e6 * mag(i(vmsink2) / v(vddh))
let sink_most = 0.5 * (sink_most + next + abs(sink_most - next))
let next = 1e6 * mag(i(vmsink3) / v(vddh))
let sink_most = 0.5 * (sink_most + next + abs(sink_most - next))
let next = 1e6 * mag(i(vmsink4) / v(vddh))
let sink_most = 0.5 * (sink_most + next + abs(sink_most - next))
let source_most = source_high
let next = 1e6 * mag(i(vmsource2) / v(vddh))
let source_most = 0.5 * (source_most + next + abs(source_most - next))
let next = 1e6 * mag(i(vmsource3) / v(vddh))
let source_most = 0.5 * (source_most + next + abs(source_most - next))
let next = 1e6 * mag(i(vmsource4) / v(vddh))
let source_most = 0.5 * (source_most + next + abs(source_most - next))
let sink_high_10khz_ua_per_v = sink_most[10]
let sink_high_100khz_ua_per_v = sink_most[20]
let sink_high_1mhz_ua_per_v = sink_most[30]
let source_high_10khz_ua_per_v = source_most[10]
let source_high_100khz_ua_per_v = source_most[20]
let source_high_1mhz_ua_per_v = source_most[30]
print sink_high_10khz_ua_per_v sink_high_100khz_ua_per_v sink_high_1mhz_ua_per_v
print source_high_10khz_ua_per_v source_high_100khz_ua_per_v source_high_1mhz_ua_per_v

* ripple on VDD
alter @vhigh[acmag] = 0
alter @vcore[acmag] = 1
ac dec 10 1k 10meg
let sink_core = 1e6 * mag(i(vmsink1) / v(vdd))
let source_core = 1e6 * mag(i(vmsource1) / v(vdd))
wrdata supply_rejection_core.txt sink_core source_core
let last = length(frequency) - 1
if abs(frequency[0] / 1e3 - 1) > 1e-6 or abs(frequency[last] / 1e7 - 1) > 1e-6
  echo "Error: the VDD sweep does not start at 1 kHz and end at 10 MHz"
end
let sink_core_1khz_ua_per_v = sink_core[0]
let sink_core_10mhz_ua_per_v = sink_core[last]
let source_core_1khz_ua_per_v = source_core[0]
let source_core_10mhz_ua_per_v = source_core[last]
let sink_core_1khz_db = 20 * log10(sink_core[0] / $sink_dc)
let sink_core_10mhz_db = 20 * log10(sink_core[last] / $sink_dc)
let source_core_1khz_db = 20 * log10(source_core[0] / $source_dc)
let source_core_10mhz_db = 20 * log10(source_core[last] / $source_dc)
print sink_core_1khz_ua_per_v sink_core_10mhz_ua_per_v source_core_1khz_ua_per_v source_core_10mhz_ua_per_v
print sink_core_1khz_db sink_core_10mhz_db source_core_1khz_db source_core_10mhz_db
.endc
.end
