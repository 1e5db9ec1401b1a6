* compliance: one sink bank and one source bank swept past both rails, with output resistance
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
save v(vddh) v(sink1) v(src1) i(esk1) i(esr1)
op
let high_supply_v = v(vddh)
print high_supply_v

* Plain variables carry the supply levels from the operating point into the sweeps.
let middle = v(vddh) / 2
let bottom = -0.2
let top = v(vddh) + 0.2
let sink_other = v(vddh) - 0.5
let source_own = v(vddh) - 0.7
let source_knee = v(vddh) - 1
let sink_mid = -i(esk1)
let source_mid = i(esr1)
set high = "$&v(vddh)"
set middle = "$&middle"
set bottom = "$&bottom"
set top = "$&top"
set sink_other = "$&sink_other"
set source_own = "$&source_own"
set source_knee = "$&source_knee"
set sink_mid = "$&sink_mid"
set source_mid = "$&source_mid"
set wr_singlescale
set wr_vecnames

* Every DC point of the macro falls back to gmin stepping and takes 0.3 s at tt (1 s cold), so
* only the volt next to each own rail is swept in 5 mV steps and the rest in 50 mV steps.

* sink 1, curve and compliance
dc VSINKSET 1 $bottom -0.005
let sink_voltage = v(sink1)
let sink_current = -i(esk1)
wrdata compliance_sink_rail.txt sink_voltage sink_current

* A failed measure keeps its old value, so each one starts at -1 and a miss voids the run.
let sink_ratio = sink_current / $sink_mid
let sink_compliance_1pct_v = -1
let sink_compliance_0p1pct_v = -1
meas dc sink_compliance_1pct_v find sink_voltage when sink_ratio=0.99 fall=1
meas dc sink_compliance_0p1pct_v find sink_voltage when sink_ratio=0.999 fall=1
if sink_compliance_1pct_v < 0 or sink_compliance_0p1pct_v < 0
  echo "Error: the sink current never fell 1% below its mid-domain value"
end
let sink_mid_ua = 1e6 * $sink_mid
print sink_mid_ua
dc VSINKSET 1 $top 0.05
let sink_voltage = v(sink1)
let sink_current = -i(esk1)
wrdata compliance_sink_domain.txt sink_voltage sink_current
alter vsinkset dc = $middle

* source 1, read as headroom below VDDH
dc VSRCSET $source_knee $top 0.005
let source_voltage = v(src1)
let source_current = i(esr1)
wrdata compliance_source_rail.txt source_voltage source_current
let source_ratio = source_current / $source_mid
let source_output_1pct_v = -1
let source_output_0p1pct_v = -1
meas dc source_output_1pct_v find source_voltage when source_ratio=0.99 fall=1
meas dc source_output_0p1pct_v find source_voltage when source_ratio=0.999 fall=1
if source_output_1pct_v < 0 or source_output_0p1pct_v < 0
  echo "Error: the source current never fell 1% below its mid-domain value"
end
let source_mid_ua = 1e6 * $source_mid
let source_compliance_1pct_v = $high - source_output_1pct_v
let source_compliance_0p1pct_v = $high - source_output_0p1pct_v
print source_mid_ua source_compliance_1pct_v source_compliance_0p1pct_v
dc VSRCSET $source_knee $bottom -0.05
let source_voltage = v(src1)
let source_current = i(esr1)
wrdata compliance_source_domain.txt source_voltage source_current

* output resistance dV/dI from a 1 mHz probe on each bank's setting source
* At 1 mHz the 2 pF load is above 1e13 ohm, so the real part of the probe's impedance, less the
* 1 k load resistor, is the output resistance. Each node sits about 20 mV off its setting.
alter vsinkset acmag = 1
alter vsinkset dc = 0.7
ac lin 1 1m 1m
let sink_rout_own_gohm = 1e-9 * (real(-1 / i(esk1)) - 1k)
print sink_rout_own_gohm
alter vsinkset dc = $middle
ac lin 1 1m 1m
let sink_rout_mid_gohm = 1e-9 * (real(-1 / i(esk1)) - 1k)
print sink_rout_mid_gohm
alter vsinkset dc = $sink_other
ac lin 1 1m 1m
let sink_rout_other_gohm = 1e-9 * (real(-1 / i(esk1)) - 1k)
print sink_rout_other_gohm
alter vsinkset acmag = 0
alter vsinkset dc = $middle

alter vsrcset acmag = 1
alter vsrcset dc = $source_own
ac lin 1 1m 1m
let source_rout_own_gohm = 1e-9 * (real(-1 / i(esr1)) - 1k)
print source_rout_own_gohm
alter vsrcset dc = $middle
ac lin 1 1m 1m
let source_rout_mid_gohm = 1e-9 * (real(-1 / i(esr1)) - 1k)
print source_rout_mid_gohm
alter vsrcset dc = 0.5
ac lin 1 1m 1m
let source_rout_other_gohm = 1e-9 * (real(-1 / i(esr1)) - 1k)
print source_rout_other_gohm
.endc
.end
