* quiescent: supply current less the delivered outputs, from a settled transient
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

VCORE vcore 0 PWL(0 0 10u {vdd})
RCORE vcore VDD 1
VHIGH vhigh 0 PWL(0 0 10u {vddh})
RHIGH vhigh VDDH 1
VGND VSS 0 0

xdut VDD VDDH VSS SINK1 SINK2 SINK3 SINK4 SRC1 SRC2 SRC3 SRC4 PSINK1 PSINK2 PSRC1 PSRC2 EN PCODE0 PCODE1 PCODE2 PCODE3 PCODE4 PCODE5 PCODE6 PCODE7 PCODE8 PCODE9 PCODE10 PCODE11 PCODE12 PCODE13 PCODE14 PCODE15 stoic_bias

.control
save i(vcore) i(vhigh) i(vgnd) i(esk1) i(esk2) i(esk3) i(esk4) i(esr1) i(esr2) i(esr3) i(esr4) i(epsk1) i(epsk2) i(epsr1) i(epsr2)
tran 0.05u 80u 0 0.5u uic

* supply side: the sources' currents leave through VDDH, the sinks' never pass a supply
* Set B sits at k = 4 (setb.inc), and its outputs are left out like set A's.
meas tran core avg i(vcore) from=70u to=80u
meas tran high avg i(vhigh) from=70u to=80u
meas tran ground avg i(vgnd) from=70u to=80u
meas tran sink1 avg i(esk1) from=70u to=80u
meas tran sink2 avg i(esk2) from=70u to=80u
meas tran sink3 avg i(esk3) from=70u to=80u
meas tran sink4 avg i(esk4) from=70u to=80u
meas tran src1 avg i(esr1) from=70u to=80u
meas tran src2 avg i(esr2) from=70u to=80u
meas tran src3 avg i(esr3) from=70u to=80u
meas tran src4 avg i(esr4) from=70u to=80u
meas tran psink1 avg i(epsk1) from=70u to=80u
meas tran psink2 avg i(epsk2) from=70u to=80u
meas tran psrc1 avg i(epsr1) from=70u to=80u
meas tran psrc2 avg i(epsr2) from=70u to=80u

let sources = src1 + src2 + src3 + src4 + psrc1 + psrc2
let sinks = -(sink1 + sink2 + sink3 + sink4 + psink1 + psink2)
let iq_ua = 1e6 * (-core - high - sources)
let iq_ground_ua = 1e6 * (ground - sinks)
let iq_disagree_ua = iq_ua - iq_ground_ua
print iq_ua iq_ground_ua iq_disagree_ua
.endc
.end
