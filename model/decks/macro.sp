* model check: every output of the whole macro against its output voltage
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
save v(vddh) i(vcore) i(vhigh) i(esk1) i(esk2) i(esk3) i(esk4) i(esr1) i(esr2) i(esr3) i(esr4)

op
wrdata macro_op.txt i(vcore) i(vhigh) i(esk1) i(esk2) i(esk3) i(esk4) i(esr1) i(esr2) i(esr3) i(esr4)

* each bank from 0.7 V off its own rail to 0.5 V off the other, the other bank at mid-domain
let sink_top = v(vddh) - 0.5
let source_top = v(vddh) - 0.7
* a vector lives in its plot, so carry the second end across the first sweep as a variable
set source_end = $&source_top
dc VSINKSET 0.7 $&sink_top 0.1
wrdata macro_sinks.txt i(esk1) i(esk2) i(esk3) i(esk4) i(esr1) i(esr2) i(esr3) i(esr4)
dc VSRCSET 0.5 $source_end 0.1
wrdata macro_sources.txt i(esk1) i(esk2) i(esk3) i(esk4) i(esr1) i(esr2) i(esr3) i(esr4)
.endc
.end
