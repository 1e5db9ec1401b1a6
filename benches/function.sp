* function: power-up of the whole macro with every output at mid-domain
.include ../netlist/stoic_bias.spice
.include loads.inc
.include setb.inc

.param vsink_set={vddh/2} vsrc_set={vddh/2}

* KLU solves this transient of the whole macro about 1.5 times faster than ngspice's Sparse solver,
* and a relative tolerance of 1e-4 (0.01%, against 1e-5 for the DC decks) halves the iterations of
* the power-up ramp. This deck's rows are settling to 1% or currents read to 0.1% and coarser; at
* tt each of its figures read as under Sparse at 1e-5, or within 0.5% of its limit. DC decks keep
* Sparse, under which the set B top's operating points converge and KLU's did not.
.option klu reltol=1e-4

* supplies
* Both rails ramp from zero in 10 us through 1 ohm, as a board regulator would.
VCORE vcore 0 PWL(0 0 10u {vdd})
RCORE vcore VDD 1
VHIGH vhigh 0 PWL(0 0 10u {vddh})
RHIGH vhigh VDDH 1
VGND VSS 0 0

xdut VDD VDDH VSS SINK1 SINK2 SINK3 SINK4 SRC1 SRC2 SRC3 SRC4 PSINK1 PSINK2 PSRC1 PSRC2 EN PCODE0 PCODE1 PCODE2 PCODE3 PCODE4 PCODE5 PCODE6 PCODE7 PCODE8 PCODE9 PCODE10 PCODE11 PCODE12 PCODE13 PCODE14 PCODE15 stoic_bias

.control
save i(esk1) i(esk2) i(esk3) i(esk4) i(esr1) i(esr2) i(esr3) i(esr4)
tran 0.05u 80u 0 0.5u uic

* settled outputs
meas tran sink1 avg i(esk1) from=70u to=80u
meas tran sink2 avg i(esk2) from=70u to=80u
meas tran sink3 avg i(esk3) from=70u to=80u
meas tran sink4 avg i(esk4) from=70u to=80u
meas tran src1 avg i(esr1) from=70u to=80u
meas tran src2 avg i(esr2) from=70u to=80u
meas tran src3 avg i(esr3) from=70u to=80u
meas tran src4 avg i(esr4) from=70u to=80u

* A sink draws current out of its bench source, so its current reads negative.
let iout = vector(8)
let iout[0] = -sink1
let iout[1] = -sink2
let iout[2] = -sink3
let iout[3] = -sink4
let iout[4] = src1
let iout[5] = src2
let iout[6] = src3
let iout[7] = src4
let iout_min_ua = vecmin(iout) * 1e6
let iout_max_ua = vecmax(iout) * 1e6
print iout_min_ua iout_max_ua
.endc
.end
