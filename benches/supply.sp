* supply: output currents against the core supply from 1.62 to 1.98 V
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
save i(esk1) i(esk2) i(esk3) i(esk4) i(esr1) i(esr2) i(esr3) i(esr4)
dc VCORE 1.62 1.98 0.02

* spread of each output over the sweep, in percent of its mean
let change = vector(8)
let change[0] = (vecmax(i(esk1)) - vecmin(i(esk1))) / abs(mean(i(esk1)))
let change[1] = (vecmax(i(esk2)) - vecmin(i(esk2))) / abs(mean(i(esk2)))
let change[2] = (vecmax(i(esk3)) - vecmin(i(esk3))) / abs(mean(i(esk3)))
let change[3] = (vecmax(i(esk4)) - vecmin(i(esk4))) / abs(mean(i(esk4)))
let change[4] = (vecmax(i(esr1)) - vecmin(i(esr1))) / abs(mean(i(esr1)))
let change[5] = (vecmax(i(esr2)) - vecmin(i(esr2))) / abs(mean(i(esr2)))
let change[6] = (vecmax(i(esr3)) - vecmin(i(esr3))) / abs(mean(i(esr3)))
let change[7] = (vecmax(i(esr4)) - vecmin(i(esr4))) / abs(mean(i(esr4)))
let iout_change_pct = 100 * vecmax(change)
print iout_change_pct
.endc
.end
