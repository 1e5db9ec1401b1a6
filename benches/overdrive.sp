* overdrive: output current against the pin's own voltage past each rail, with the high supply on and off
.include ../netlist/stoic_bias.spice
.include loads.inc
.include setb.inc

.param vsink_set={vddh/2} vsrc_set={vddh/2}

* supplies through the 1 ohm of a board regulator
VCORE vcore 0 {vdd}
RCORE vcore VDD 1
VHIGH vhigh 0 {vddh}
RHIGH vhigh VDDH 1
VGND VSS 0 0

xdut VDD VDDH VSS SINK1 SINK2 SINK3 SINK4 SRC1 SRC2 SRC3 SRC4 PSINK1 PSINK2 PSRC1 PSRC2 EN PCODE0 PCODE1 PCODE2 PCODE3 PCODE4 PCODE5 PCODE6 PCODE7 PCODE8 PCODE9 PCODE10 PCODE11 PCODE12 PCODE13 PCODE14 PCODE15 stoic_bias_a

.control
save v(vddh) v(sink1) v(src1) i(esk1) i(esr1) i(vhigh)
op
let middle = v(vddh) / 2
let source_start = v(vddh) - 0.2
let source_end = v(vddh) + 1
let other_start = v(vddh) - 0.2
let other_end = v(vddh) + 0.6
set middle = "$&middle"
set source_start = "$&source_start"
set source_end = "$&source_end"
set other_start = "$&other_start"
set other_end = "$&other_end"

* Each figure is the current into the output pin in uA, read where the pin itself reaches the
* named voltage. The setting sits behind the load's 1 k, so the sweeps run well past the pin's
* target. A sink normally reads +20 uA and a source -20 uA. Every measure starts at a value
* it cannot take, and a miss voids the run.

* powered, sinks pulled below VSS, the sources at mid-domain
dc VSINKSET 0.2 -1.2 -0.02
let sink_voltage = v(sink1)
let sink_current = -1e6 * i(esk1)
let own_rail_sink_0v_ua = 1e9
let own_rail_sink_0p1v_ua = 1e9
let own_rail_sink_0p2v_ua = 1e9
let own_rail_sink_0p3v_ua = 1e9
meas dc own_rail_sink_0v_ua find sink_current when sink_voltage=0
meas dc own_rail_sink_0p1v_ua find sink_current when sink_voltage=-0.1
meas dc own_rail_sink_0p2v_ua find sink_current when sink_voltage=-0.2
meas dc own_rail_sink_0p3v_ua find sink_current when sink_voltage=-0.3
if own_rail_sink_0v_ua > 1e8 or own_rail_sink_0p1v_ua > 1e8 or own_rail_sink_0p2v_ua > 1e8 or own_rail_sink_0p3v_ua > 1e8
  echo "Error: the sink pin never reached 0.3 V below VSS"
end
alter VSINKSET dc = $middle

* powered, sources pushed above VDDH, the pin read from the VDDH pin
dc VSRCSET $source_start $source_end 0.02
let source_voltage = v(src1) - v(vddh)
let source_current = -1e6 * i(esr1)
let own_rail_source_0v_ua = 1e9
let own_rail_source_0p1v_ua = 1e9
let own_rail_source_0p2v_ua = 1e9
let own_rail_source_0p3v_ua = 1e9
meas dc own_rail_source_0v_ua find source_current when source_voltage=0
meas dc own_rail_source_0p1v_ua find source_current when source_voltage=0.1
meas dc own_rail_source_0p2v_ua find source_current when source_voltage=0.2
meas dc own_rail_source_0p3v_ua find source_current when source_voltage=0.3
if own_rail_source_0v_ua > 1e8 or own_rail_source_0p1v_ua > 1e8 or own_rail_source_0p2v_ua > 1e8 or own_rail_source_0p3v_ua > 1e8
  echo "Error: the source pin never reached 0.3 V above VDDH"
end
alter VSRCSET dc = $middle

* powered, each bank 0.3 V past the other rail
dc VSINKSET $other_start $other_end 0.05
let sink_above = v(sink1) - v(vddh)
let sink_current = -1e6 * i(esk1)
let other_rail_sink_ua = 1e9
meas dc other_rail_sink_ua find sink_current when sink_above=0.3
if other_rail_sink_ua > 1e8
  echo "Error: the sink pin never reached 0.3 V above VDDH"
end
alter VSINKSET dc = $middle
dc VSRCSET 0.2 -0.6 -0.05
let source_voltage = v(src1)
let source_current = -1e6 * i(esr1)
let other_rail_source_ua = 1e9
meas dc other_rail_source_ua find source_current when source_voltage=-0.3
if other_rail_source_ua > 1e8
  echo "Error: the source pin never reached 0.3 V below VSS"
end
alter VSRCSET dc = $middle

* High supply at 0 V with the core supply on, every output at +0.3 V and then at -0.3 V. The
* currents are far below 1 uA, so each pin sits within 1 mV of its setting, which
* off_pin_offset_mv confirms.
alter VHIGH dc = 0
alter VSINKSET dc = 0.3
alter VSRCSET dc = 0.3
op
let off_above_sink_ua = -1e6 * i(esk1)
let off_above_source_ua = -1e6 * i(esr1)
let off_above_high_return_ua = 1e6 * i(vhigh)
print off_above_sink_ua off_above_source_ua off_above_high_return_ua
let offset = abs(v(sink1) - 0.3)
if abs(v(src1) - 0.3) > offset
  let offset = abs(v(src1) - 0.3)
end
set offset_above = "$&offset"
alter VSINKSET dc = -0.3
alter VSRCSET dc = -0.3
op
let off_below_sink_ua = -1e6 * i(esk1)
let off_below_source_ua = -1e6 * i(esr1)
print off_below_sink_ua off_below_source_ua
let offset = $offset_above
if abs(v(sink1) + 0.3) > offset
  let offset = abs(v(sink1) + 0.3)
end
if abs(v(src1) + 0.3) > offset
  let offset = abs(v(src1) + 0.3)
end
let off_pin_offset_mv = 1e3 * offset
print off_pin_offset_mv
.endc
.end
