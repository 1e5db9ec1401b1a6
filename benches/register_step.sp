* register_step: one serial frame through the register's RTL in Icarus (d_cosim) steps PSINK1 from k = 4 to 15
.include ../netlist/stoic_bias.spice
.include loads.inc

.param vsink_set={vddh/2} vsrc_set={vddh/2}

* frame timing
* CSB falls at frame_start, SCK runs at 10 MHz from 50 ns later, and CSB rises 50 ns after the
* sixteenth falling SCK edge. SDI changes with each falling edge and carries 16'h444F, MSB first.
.param frame_start=40u bit=100n edge=2n
.param frame_end={frame_start + 16.5 * bit}
.param stop={frame_end + 10u}

* KLU solves this transient of the whole macro about 1.5 times faster than ngspice's Sparse solver,
* and a relative tolerance of 1e-4 (0.01%, against 1e-5 for the DC decks) halves the iterations of
* the power-up ramp. This deck's rows are settling to 1% or currents read to 0.1% and coarser; at
* tt each of its figures read as under Sparse at 1e-5, or within 0.5% of its limit. DC decks keep
* Sparse, under which the set B top's operating points converge and KLU's did not.
.option klu reltol=1e-4
.csparam frame_start={frame_start}
.csparam stop={stop}

* supplies
* Both rails ramp from zero in 10 us through 1 ohm, as in the function bench.
VCORE vcore 0 PWL(0 0 10u {vdd})
RCORE vcore VDD 1
VHIGH vhigh 0 PWL(0 0 10u {vddh})
RHIGH vhigh VDDH 1
VGND VSS 0 0

xdut VDD VDDH VSS SINK1 SINK2 SINK3 SINK4 SRC1 SRC2 SRC3 SRC4 PSINK1 PSINK2 PSRC1 PSRC2 EN
+ PCODE0 PCODE1 PCODE2 PCODE3 PCODE4 PCODE5 PCODE6 PCODE7
+ PCODE8 PCODE9 PCODE10 PCODE11 PCODE12 PCODE13 PCODE14 PCODE15 stoic_bias

* enable, tied to the core supply
REN VDD EN 10k

* set B loads, as set A's
EPSK1 npsk1 0 sinkset 0 1
RPSK1 npsk1 PSINK1 1k
CPSK1 PSINK1 0 2p
EPSK2 npsk2 0 sinkset 0 1
RPSK2 npsk2 PSINK2 1k
CPSK2 PSINK2 0 2p
EPSR1 npsr1 0 srcset 0 1
RPSR1 npsr1 PSRC1 1k
CPSR1 PSRC1 0 2p
EPSR2 npsr2 0 srcset 0 1
RPSR2 npsr2 PSRC2 1k
CPSR2 PSRC2 0 2p

* controller
* Each line leaves a 1.8 V driver with 2 ns edges through 100 ohm and reaches the register's
* input pin and its wire (10 fF). CSB follows the core supply up, and RSTN is released at 15 us.
VSCK sck_drive 0 PULSE(0 {vdd} {frame_start + bit / 2} {edge} {edge} {bit / 2 - edge} {bit} 16)
VSDI sdi_drive 0 PWL(0 0
+ {frame_start + 1 * bit} 0 {frame_start + 1 * bit + edge} {vdd}
+ {frame_start + 2 * bit} {vdd} {frame_start + 2 * bit + edge} 0
+ {frame_start + 5 * bit} 0 {frame_start + 5 * bit + edge} {vdd}
+ {frame_start + 6 * bit} {vdd} {frame_start + 6 * bit + edge} 0
+ {frame_start + 9 * bit} 0 {frame_start + 9 * bit + edge} {vdd}
+ {frame_start + 10 * bit} {vdd} {frame_start + 10 * bit + edge} 0
+ {frame_start + 12 * bit} 0 {frame_start + 12 * bit + edge} {vdd}
+ {frame_start + 16 * bit} {vdd} {frame_start + 16 * bit + edge} 0)
VCSB csb_drive 0 PWL(0 0 10u {vdd} {frame_start} {vdd} {frame_start + edge} 0
+ {frame_end} 0 {frame_end + edge} {vdd})
VRSTN rstn_drive 0 PWL(0 0 15u 0 {15u + edge} {vdd})
RSCK sck_drive SCK 100
RSDI sdi_drive SDI 100
RCSB csb_drive CSB 100
RRSTN rstn_drive RSTN 100
CSCK SCK 0 10f
CSDI SDI 0 10f
CCSB CSB 0 10f
CRSTN RSTN 0 10f

* register
* Each input switches at half the core supply. An adc_bridge gives an unknown between in_low
* and in_high, and the RTL would count 0 to x and x to 1 as two edges, so the two are equal.
* The bridges' 100 ps and the register's 300 ps stand for a sky130hd input buffer and a
* flip-flop. Each output follows the core supply through 1 kohm and a 20 fF wire to the macro.
AIN [SCK SDI CSB RSTN] [sck_d sdi_d csb_d rstn_d] register_in
.model register_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=100p fall_delay=100p
AREG [sck_d sdi_d csb_d rstn_d] [sdo_d pcode15_d pcode14_d pcode13_d pcode12_d pcode11_d pcode10_d
+ pcode9_d pcode8_d pcode7_d pcode6_d pcode5_d pcode4_d pcode3_d pcode2_d pcode1_d pcode0_d] register
* The reset at power-up reaches the outputs within the first time step, which d_cosim reports once
* as an output with an impossible delay at 0.5 ns. That warning is expected.
.model register d_cosim simulation="ivlng" sim_args=["register_step.vvp"] delay=300p
AOUT [sdo_d pcode0_d pcode1_d pcode2_d pcode3_d pcode4_d pcode5_d pcode6_d pcode7_d
+ pcode8_d pcode9_d pcode10_d pcode11_d pcode12_d pcode13_d pcode14_d pcode15_d]
+ [sdo_a pcode0_a pcode1_a pcode2_a pcode3_a pcode4_a pcode5_a pcode6_a pcode7_a
+ pcode8_a pcode9_a pcode10_a pcode11_a pcode12_a pcode13_a pcode14_a pcode15_a] register_out
.model register_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1f
+ t_rise=100p t_fall=100p
.subckt register_pin level out VDD
BDRIVE drive 0 V = min(v(level), v(VDD))
RDRIVE drive out 1k
COUT out 0 20f
.ends
XSDO sdo_a SDO VDD register_pin
XP0 pcode0_a PCODE0 VDD register_pin
XP1 pcode1_a PCODE1 VDD register_pin
XP2 pcode2_a PCODE2 VDD register_pin
XP3 pcode3_a PCODE3 VDD register_pin
XP4 pcode4_a PCODE4 VDD register_pin
XP5 pcode5_a PCODE5 VDD register_pin
XP6 pcode6_a PCODE6 VDD register_pin
XP7 pcode7_a PCODE7 VDD register_pin
XP8 pcode8_a PCODE8 VDD register_pin
XP9 pcode9_a PCODE9 VDD register_pin
XP10 pcode10_a PCODE10 VDD register_pin
XP11 pcode11_a PCODE11 VDD register_pin
XP12 pcode12_a PCODE12 VDD register_pin
XP13 pcode13_a PCODE13 VDD register_pin
XP14 pcode14_a PCODE14 VDD register_pin
XP15 pcode15_a PCODE15 VDD register_pin

.control
* The RTL is compiled into the run's own folder, and a failed compile voids the run. The
* shell commands hold no && because ngspice splits lines at &.
shell rm -f register_step.vvp
shell iverilog -g2012 -o register_step.vvp -s register_cosim $ROOT/rtl/stoic_bias_regs.sv $ROOT/benches/register_cosim.sv || echo "Error: iverilog could not compile the register"
shell test -s register_step.vvp || echo "Error: the register was not compiled"

save v(VDD) v(CSB) v(PCODE0) v(PCODE1) v(PCODE2) v(PCODE3) v(PCODE4) v(PCODE5) v(PCODE6) v(PCODE7) v(PCODE8) v(PCODE9) v(PCODE10) v(PCODE11) v(PCODE12) v(PCODE13) v(PCODE14) v(PCODE15) i(epsk1) i(esk1) i(esk2) i(esk3) i(esk4) i(esr1) i(esr2) i(esr3) i(esr4)
tran 0.05u $&stop 0 0.1u uic

* code on the pins, read 1 us before the frame and at the end of the run
let half = v(VDD)[length(v(VDD)) - 1] / 2
let before_at = frame_start - 1u
let after_at = stop - 0.1u
let code_before = 0
let code_after = 0
let weight = 1
foreach pin PCODE0 PCODE1 PCODE2 PCODE3 PCODE4 PCODE5 PCODE6 PCODE7 PCODE8 PCODE9 PCODE10 PCODE11 PCODE12 PCODE13 PCODE14 PCODE15
  let level_before = -1
  meas tran level_before find v($pin) at=$&before_at
  let level_after = -1
  meas tran level_after find v($pin) at=$&after_at
  if level_before < -0.5
    echo "Error: $pin has no value before the frame"
  end
  if level_after < -0.5
    echo "Error: $pin has no value after the frame"
  end
  if level_before > half
    let code_before = code_before + weight
  end
  if level_after > half
    let code_after = code_after + weight
  end
  let weight = 2 * weight
end
if code_before ne 17476
  echo "Error: PCODE reads $&code_before before the frame, not 17476 (16'h4444)"
end
if code_after ne 17487
  echo "Error: PCODE reads $&code_after after the frame, not 17487 (16'h444F)"
end

* CSB's rising edge at the end of the frame
let csb_rise = -1
meas tran csb_rise when v(CSB)=$&half rise=1 from=$&frame_start
if csb_rise < 0
  echo "Error: CSB did not rise at the end of the frame"
end

* PSINK1 over the 5 us before the frame and the last 2 us of the run
* A sink draws current out of its bench source, so its current reads negative.
let window_start = frame_start - 5u
let tail_start = stop - 2u
let psink1_before = 1
meas tran psink1_before avg i(epsk1) from=$&window_start to=$&frame_start
let psink1_after = 1
meas tran psink1_after avg i(epsk1) from=$&tail_start to=$&stop
if psink1_before > 0
  echo "Error: no PSINK1 current before the frame"
end
if psink1_after > 0
  echo "Error: no PSINK1 current after the frame"
end
let psink1_before_ua = -1e6 * psink1_before
let psink1_after_ua = -1e6 * psink1_after

* last time PSINK1 was more than 1% away from its new current
let error = abs(i(epsk1) / psink1_after - 1)
let tail_error = -1
meas tran tail_error max error from=$&tail_start to=$&stop
let crossing = -1
meas tran crossing when error=0.01 cross=last from=$&csb_rise to=$&stop
let settled = stop
if tail_error < 0
  echo "Error: no PSINK1 error over the last 2 us"
end
if crossing < 0
  echo "Error: PSINK1 never left 1% of its new current after CSB rose"
end
if tail_error < 0.01
  if crossing > 0
    let settled = crossing
  end
end
let psink1_settle_us = 1e6 * (settled - csb_rise)

* set A's largest change from its current before the frame, CSB's rising edge to the end
let set_a_disturbance_pct = -1
foreach source esk1 esk2 esk3 esk4 esr1 esr2 esr3 esr4
  let reference = 0
  meas tran reference avg i($source) from=$&window_start to=$&frame_start
  if reference eq 0
    echo "Error: no current in $source before the frame"
  end
  let change = abs(i($source) / reference - 1)
  let largest = -1
  meas tran largest max change from=$&csb_rise to=$&stop
  if largest < 0
    echo "Error: no change found in $source after the frame"
  end
  if 100 * largest > set_a_disturbance_pct
    let set_a_disturbance_pct = 100 * largest
  end
end

print code_before code_after psink1_before_ua psink1_after_ua psink1_settle_us set_a_disturbance_pct
.endc
.end
