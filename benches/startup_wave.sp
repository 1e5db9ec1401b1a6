* startup_wave: I_REF and every output against time as both supplies ramp from zero in 10 us
.include ../netlist/stoic_bias.spice
.include loads.inc
.include setb.inc

.param vsink_set={vddh/2} vsrc_set={vddh/2}

* supplies through the 1 ohm of a board regulator, ramped as in the startup bench
VCORE vcore 0 PWL(0 0 10u {vdd})
RCORE vcore VDD 1
VHIGH vhigh 0 PWL(0 0 10u {vddh})
RHIGH vhigh VDDH 1
VGND VSS 0 0

xdut VDD VDDH VSS SINK1 SINK2 SINK3 SINK4 SRC1 SRC2 SRC3 SRC4 PSINK1 PSINK2 PSRC1 PSRC2 EN PCODE0 PCODE1 PCODE2 PCODE3 PCODE4 PCODE5 PCODE6 PCODE7 PCODE8 PCODE9 PCODE10 PCODE11 PCODE12 PCODE13 PCODE14 PCODE15 stoic_bias

.control
save v(vdd) v(vddh) i(esk1) i(esk2) i(esk3) i(esk4) i(esr1) i(esr2) i(esr3) i(esr4) @m.xdut.xbeta.xmpoa.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbeta.xmpob.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbeta.xmpoc.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbeta.xmpod.msky130_fd_pr__pfet_01v8[id]
tran 0.05u 50u 0 0.2u uic

* waveforms for the plot, currents in A
let iref = abs(@m.xdut.xbeta.xmpoa.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbeta.xmpob.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbeta.xmpoc.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbeta.xmpod.msky130_fd_pr__pfet_01v8[id])
let core = v(vdd)
let high = v(vddh)
let sink1 = -i(esk1)
let sink2 = -i(esk2)
let sink3 = -i(esk3)
let sink4 = -i(esk4)
let source1 = i(esr1)
let source2 = i(esr2)
let source3 = i(esr3)
let source4 = i(esr4)
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt core high iref sink1 sink2 sink3 sink4 source1 source2 source3 source4

* settled values over the last 10 us
meas tran iref_end avg iref from=40u to=50u
meas tran sink1_end avg sink1 from=40u to=50u
meas tran source1_end avg source1 from=40u to=50u
let iref_final_ua = 1e6 * iref_end
let sink1_final_ua = 1e6 * sink1_end
let source1_final_ua = 1e6 * source1_end
print iref_final_ua sink1_final_ua source1_final_ua
.endc
.end
