* model sweeps: output currents against the supplies, temperature and load
.include header.spice
.include dut.spice
.include loads.inc

.param vsink_set={vddh/2} vsrc_set={vddh/2}

* supplies through the 1 ohm of a board regulator
VCORE vcore 0 {vdd}
RCORE vcore VDD 1
VHIGH vhigh 0 {vddh}
RHIGH vhigh VDDH 1
VGND VSS 0 0

.control
set num_threads=1
save v(vddh) v(sink1) v(src1) i(esk1) i(esr1)

dc VHIGH 4.5 5.5 0.01
wrdata sweep_high.txt i(esk1) i(esr1)

dc VCORE 1.62 1.98 0.005
wrdata sweep_core.txt i(esk1) i(esr1)

dc temp -40 125 5
wrdata sweep_temp.txt i(esk1) i(esr1)

* load: each bank across the whole domain in 5 mV steps
op
let top = v(vddh)
set top_end = $&top
dc VSINKSET 0 $top_end 0.005
wrdata sweep_sink_load.txt v(vddh) v(sink1) i(esk1)
dc VSRCSET 0 $top_end 0.005
wrdata sweep_source_load.txt v(vddh) v(src1) i(esr1)
.endc
.end
