* supply_rejection: small-signal output current per volt of ripple on VDDH and on VDD, 1 kHz to 10 MHz
.include ../netlist/stoic_bias.spice
.include loads.inc

.param vsink_set={vddh/2} vsrc_set={vddh/2}

* supplies through the 1 ohm of a board regulator, each ripple source switched on in turn
VCORE vcore 0 DC {vdd} AC 0
RCORE vcore VDD 1
VHIGH vhigh 0 DC {vddh} AC 1
RHIGH vhigh VDDH 1
VGND VSS 0 0

* sink 1 and source 1 reach their loads through meters that read the current into the pin
xdut VDD VDDH VSS SINK1_PIN SINK2 SINK3 SINK4 SRC1_PIN SRC2 SRC3 SRC4 stoic_bias
VMSINK SINK1 SINK1_PIN 0
VMSOURCE SRC1 SRC1_PIN 0

.control
save v(vdd) v(vddh) i(vmsink) i(vmsource)
op
let sink_dc_ua = 1e6 * abs(i(vmsink))
let source_dc_ua = 1e6 * abs(i(vmsource))
print sink_dc_ua source_dc_ua
set sink_dc = "$&sink_dc_ua"
set source_dc = "$&source_dc_ua"
set wr_singlescale
set wr_vecnames

* Each figure is the magnitude of the pin's small-signal current over the ripple at the
* supply pin, in uA/V, and the same in dB relative to the output's own DC current per volt.
* The sweep starts and ends on 1 kHz and 10 MHz, which the checks below confirm.

* ripple on VDDH
ac dec 10 1k 10meg
let sink_high = 1e6 * mag(i(vmsink) / v(vddh))
let source_high = 1e6 * mag(i(vmsource) / v(vddh))
wrdata supply_rejection_high.txt sink_high source_high
let last = length(frequency) - 1
if abs(frequency[0] / 1e3 - 1) > 1e-6 or abs(frequency[last] / 1e7 - 1) > 1e-6
  echo "Error: the VDDH sweep does not start at 1 kHz and end at 10 MHz"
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

* ripple on VDD
alter @vhigh[acmag] = 0
alter @vcore[acmag] = 1
ac dec 10 1k 10meg
let sink_core = 1e6 * mag(i(vmsink) / v(vdd))
let source_core = 1e6 * mag(i(vmsource) / v(vdd))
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
