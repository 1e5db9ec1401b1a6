* mismatch: each output's deviation from its bank, one mismatch sample a run
.include ../netlist/stoic_bias.spice
.include loads.inc
.include setb.inc

.param mc_mm_switch=1
.param vsink_set={vddh/2} vsrc_set={vddh/2}

* supplies through the 1 ohm of a board regulator
VCORE vcore 0 {vdd}
RCORE vcore VDD 1
VHIGH vhigh 0 {vddh}
RHIGH vhigh VDDH 1
VGND VSS 0 0

xdut VDD VDDH VSS SINK1 SINK2 SINK3 SINK4 SRC1 SRC2 SRC3 SRC4 PSINK1 PSINK2 PSRC1 PSRC2 EN PCODE0 PCODE1 PCODE2 PCODE3 PCODE4 PCODE5 PCODE6 PCODE7 PCODE8 PCODE9 PCODE10 PCODE11 PCODE12 PCODE13 PCODE14 PCODE15 stoic_bias_a

.control
save i(esk1) i(esk2) i(esk3) i(esk4) i(esr1) i(esr2) i(esr3) i(esr4)
op

* Scaling by sqrt(8/3) turns a deviation from the mean of four into the spread of the difference
* between two branches, which is what branch-to-branch mismatch means.
let scale = 100 * sqrt(8 / 3)
let sinks = (i(esk1) + i(esk2) + i(esk3) + i(esk4)) / 4
let sources = (i(esr1) + i(esr2) + i(esr3) + i(esr4)) / 4
let sink1_dev_pct = scale * (i(esk1) / sinks - 1)
let sink2_dev_pct = scale * (i(esk2) / sinks - 1)
let sink3_dev_pct = scale * (i(esk3) / sinks - 1)
let sink4_dev_pct = scale * (i(esk4) / sinks - 1)
let source1_dev_pct = scale * (i(esr1) / sources - 1)
let source2_dev_pct = scale * (i(esr2) / sources - 1)
let source3_dev_pct = scale * (i(esr3) / sources - 1)
let source4_dev_pct = scale * (i(esr4) / sources - 1)
print sink1_dev_pct sink2_dev_pct sink3_dev_pct sink4_dev_pct
print source1_dev_pct source2_dev_pct source3_dev_pct source4_dev_pct
.endc
.end
