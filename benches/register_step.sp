* register_step: one serial frame through the register's RTL in Icarus (d_cosim) writes PSINK1 = 15
* frame timing
* CSB falls at frame_start, SCK runs at 10 MHz from 50 ns later, and CSB rises 50 ns after the
* sixteenth falling SCK edge. SDI changes with each falling edge and carries 16'h444F, MSB first.
.param frame_start=40u bit=100n edge=2n
.param frame_end={frame_start + 16.5 * bit}
.csparam frame_start={frame_start}
.csparam frame_end={frame_end}

* supplies
VCORE vcore 0 PWL(0 0 10u {vdd})
RCORE vcore VDD 1
VHIGH vhigh 0 PWL(0 0 10u {vddh})
RHIGH vhigh VDDH 1
VGND VSS 0 0

* controller
* Each line leaves a 1.8 V driver with 2 ns edges through 100 ohm and reaches the register's
* input pin and its wire (10 fF). RSTN is released at 15 us, once the core supply is up.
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
* flip-flop. Each output follows the core supply through 1 kohm.
AIN [SCK SDI CSB RSTN] [sck_d sdi_d csb_d rstn_d] register_in
.model register_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=100p fall_delay=100p
AREG [sck_d sdi_d csb_d rstn_d] [sdo_d pcode15_d pcode14_d pcode13_d pcode12_d pcode11_d pcode10_d
+ pcode9_d pcode8_d pcode7_d pcode6_d pcode5_d pcode4_d pcode3_d pcode2_d pcode1_d pcode0_d] register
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
CSDO SDO 0 10f

* PCODE loads until set B is in the macro
CP0 PCODE0 0 20f
CP1 PCODE1 0 20f
CP2 PCODE2 0 20f
CP3 PCODE3 0 20f
CP4 PCODE4 0 20f
CP5 PCODE5 0 20f
CP6 PCODE6 0 20f
CP7 PCODE7 0 20f
CP8 PCODE8 0 20f
CP9 PCODE9 0 20f
CP10 PCODE10 0 20f
CP11 PCODE11 0 20f
CP12 PCODE12 0 20f
CP13 PCODE13 0 20f
CP14 PCODE14 0 20f
CP15 PCODE15 0 20f

.control
* The RTL is compiled into the run's own folder, and a failed compile voids the run. The
* shell commands hold no && because ngspice splits lines at &.
shell rm -f register_step.vvp
shell iverilog -g2012 -o register_step.vvp -s register_cosim $ROOT/rtl/stoic_bias_regs.sv $ROOT/benches/register_cosim.sv || echo "Error: iverilog could not compile the register"
shell test -s register_step.vvp || echo "Error: the register was not compiled"

save v(VDD) v(CSB) v(SDO) v(PCODE0) v(PCODE1) v(PCODE2) v(PCODE3) v(PCODE4) v(PCODE5) v(PCODE6) v(PCODE7) v(PCODE8) v(PCODE9) v(PCODE10) v(PCODE11) v(PCODE12) v(PCODE13) v(PCODE14) v(PCODE15)
tran 1n 50u 0 10n

* code on the pins, read 1 us before the frame and at the end of the run
let half = v(VDD)[length(v(VDD)) - 1] / 2
let before_at = frame_start - 1u
let after_at = 49u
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

* time from CSB's rising edge to PCODE0's
let csb_rise = -1
meas tran csb_rise when v(CSB)=$&half rise=1 from=$&frame_start
let pcode0_rise = -1
meas tran pcode0_rise when v(PCODE0)=$&half rise=1 from=$&frame_start
if csb_rise < 0
  echo "Error: CSB did not rise at the end of the frame"
end
if pcode0_rise < 0
  echo "Error: PCODE0 did not rise after the frame"
end
let apply_ns = 1e9 * (pcode0_rise - csb_rise)
print code_before code_after apply_ns
.endc
.end
