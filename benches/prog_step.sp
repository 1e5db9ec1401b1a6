* prog_step: set B code steps from k = 1 to 15, 15 to 0, 0 to 15 and 15 to 1, on PSINK1 and PSRC1 together
.include ../netlist/stoic_bias.spice
.include loads.inc

.param vsink_set={vddh/2} vsrc_set={vddh/2}

* KLU solves this transient of the whole macro about 1.5 times faster than ngspice's Sparse solver.
* When the bench still started from a power-up, each of its figures at tt read as under Sparse, or
* within 0.5% of its limit, and its operating point below converges under both solvers.
.option klu

* Settled limits of 0.02% on 20 uA are 4 nA, below the default tolerance of a transient.
.option reltol=1e-6

* supplies through the 1 ohm of a board regulator
* The run starts from an operating point with the code inputs applied, not from a power-up: at
* 1e-6 the 10 us ramp and 20 us of settling took half of the run's time, and the start-up,
* sequencing and enable benches cover power-up. With VDD up and every shifter's input driven,
* each latch has one state; the bench prints the states that it relies on and a row judges them.
* That operating point converges with gmin at 1e-12, as in set B's DC decks. At the default every
* stepping method failed at tt and ngspice fell back to a transient operating point, which left
* PSINK2 drifting by 0.0009% through the control window; from the converged one it drifts by
* less than 0.000001%.
.option gmin=1e-12
VCORE vcore 0 DC {vdd}
RCORE vcore VDD 1
VHIGH vhigh 0 DC {vddh}
RHIGH vhigh VDDH 1
VGND VSS 0 0
REN VDD EN 10k

* set B's loads, as set A's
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

* code inputs from a 1.8 V controller through 1 k with 5 ns edges
* PSINK1 and PSRC1: k = 1 from the start, 15 at 15 us, 0 at 30 us, 15 at 45 us, 1 at 60 us
* PSINK2 and PSRC2: k = 4 throughout
VPC0 pc0 0 PWL(0 {1*vdd} 30u {1*vdd} 30.005u {0*vdd} 45u {0*vdd} 45.005u {1*vdd})
RPC0 pc0 PCODE0 1k
VPC1 pc1 0 PWL(0 {0*vdd} 15u {0*vdd} 15.005u {1*vdd} 30u {1*vdd} 30.005u {0*vdd} 45u {0*vdd} 45.005u {1*vdd} 60u {1*vdd} 60.005u {0*vdd})
RPC1 pc1 PCODE1 1k
VPC2 pc2 0 PWL(0 {0*vdd} 15u {0*vdd} 15.005u {1*vdd} 30u {1*vdd} 30.005u {0*vdd} 45u {0*vdd} 45.005u {1*vdd} 60u {1*vdd} 60.005u {0*vdd})
RPC2 pc2 PCODE2 1k
VPC3 pc3 0 PWL(0 {0*vdd} 15u {0*vdd} 15.005u {1*vdd} 30u {1*vdd} 30.005u {0*vdd} 45u {0*vdd} 45.005u {1*vdd} 60u {1*vdd} 60.005u {0*vdd})
RPC3 pc3 PCODE3 1k
VPC4 pc4 0 PWL(0 {0*vdd})
RPC4 pc4 PCODE4 1k
VPC5 pc5 0 PWL(0 {0*vdd})
RPC5 pc5 PCODE5 1k
VPC6 pc6 0 PWL(0 {1*vdd})
RPC6 pc6 PCODE6 1k
VPC7 pc7 0 PWL(0 {0*vdd})
RPC7 pc7 PCODE7 1k
VPC8 pc8 0 PWL(0 {1*vdd} 30u {1*vdd} 30.005u {0*vdd} 45u {0*vdd} 45.005u {1*vdd})
RPC8 pc8 PCODE8 1k
VPC9 pc9 0 PWL(0 {0*vdd} 15u {0*vdd} 15.005u {1*vdd} 30u {1*vdd} 30.005u {0*vdd} 45u {0*vdd} 45.005u {1*vdd} 60u {1*vdd} 60.005u {0*vdd})
RPC9 pc9 PCODE9 1k
VPC10 pc10 0 PWL(0 {0*vdd} 15u {0*vdd} 15.005u {1*vdd} 30u {1*vdd} 30.005u {0*vdd} 45u {0*vdd} 45.005u {1*vdd} 60u {1*vdd} 60.005u {0*vdd})
RPC10 pc10 PCODE10 1k
VPC11 pc11 0 PWL(0 {0*vdd} 15u {0*vdd} 15.005u {1*vdd} 30u {1*vdd} 30.005u {0*vdd} 45u {0*vdd} 45.005u {1*vdd} 60u {1*vdd} 60.005u {0*vdd})
RPC11 pc11 PCODE11 1k
VPC12 pc12 0 PWL(0 {0*vdd})
RPC12 pc12 PCODE12 1k
VPC13 pc13 0 PWL(0 {0*vdd})
RPC13 pc13 PCODE13 1k
VPC14 pc14 0 PWL(0 {1*vdd})
RPC14 pc14 PCODE14 1k
VPC15 pc15 0 PWL(0 {0*vdd})
RPC15 pc15 PCODE15 1k

xdut VDD VDDH VSS SINK1 SINK2 SINK3 SINK4 SRC1 SRC2 SRC3 SRC4 PSINK1 PSINK2 PSRC1 PSRC2 EN PCODE0 PCODE1 PCODE2 PCODE3 PCODE4 PCODE5 PCODE6 PCODE7 PCODE8 PCODE9 PCODE10 PCODE11 PCODE12 PCODE13 PCODE14 PCODE15 stoic_bias

.control
save i(esk1) i(esk2) i(esk3) i(esk4) i(esr1) i(esr2) i(esr3) i(esr4) i(epsk1) i(epsk2) i(epsr1) i(epsr2) v(xdut.b0) v(xdut.b3) v(xdut.b6) v(xdut.b8) v(xdut.b11) v(xdut.b14)
tran 5n 75u 0 0.2u

* level shifter states the bench relies on, before the first step and after the 0 to 15 step
meas tran b0_before find v(xdut.b0) at=14u
meas tran b3_before find v(xdut.b3) at=14u
meas tran b6_before find v(xdut.b6) at=14u
meas tran b8_before find v(xdut.b8) at=14u
meas tran b11_before find v(xdut.b11) at=14u
meas tran b14_before find v(xdut.b14) at=14u
meas tran b3_high find v(xdut.b3) at=59u
meas tran b11_high find v(xdut.b11) at=59u
echo "shifters at 14 us: B0 $&b0_before, B3 $&b3_before, B6 $&b6_before, B8 $&b8_before, B11 $&b11_before, B14 $&b14_before V"
echo "shifters at 59 us: B3 $&b3_high, B11 $&b11_high V"
let states_wrong = (b0_before lt 4) + (b3_before gt 0.5) + (b6_before lt 4) + (b8_before lt 4) + (b11_before gt 0.5) + (b14_before lt 4) + (b3_high lt 4) + (b11_high lt 4)

let settle_us = 0
let other_peak_pct = 0
let other_tail_pct = 0
let seta_peak_pct = 0
let seta_tail_pct = 0
let control_seta_pct = 0
let control_other_pct = 0
let measured = 0

* control window with no step, 0 to 15 us, against each output's value over its first 0.5 us
foreach output esk1 esk2 esk3 esk4 esr1 esr2 esr3 esr4
  meas tran start avg i($output) from=0 to=0.5u
  let deviation = 100 * abs(i($output) / start - 1)
  let drift = -1
  meas tran drift max deviation from=0 to=15u
  if drift lt 0
    echo "Error: no drift measure for $output"
  end
  if drift gt control_seta_pct
    let control_seta_pct = drift
  end
end
foreach output epsk2 epsr2
  meas tran start avg i($output) from=0 to=0.5u
  let deviation = 100 * abs(i($output) / start - 1)
  let drift = -1
  meas tran drift max deviation from=0 to=15u
  if drift lt 0
    echo "Error: no drift measure for $output"
  end
  if drift gt control_other_pct
    let control_other_pct = drift
  end
end

* each step, 15 us to the next event, against each output's value just before it
foreach edge 15 30 45 60
  let t0 = $edge * 1e-6
  let t_before = t0 - 0.5e-6
  let t5 = t0 + 5e-6
  let t_end = t0 + 15e-6
  let t_final = t_end - 0.5e-6

  foreach output epsk1 epsr1
    meas tran before avg i($output) from=$&t_before to=$&t0
    meas tran final avg i($output) from=$&t_final to=$&t_end
    let scale = (abs(before) ge abs(final)) * abs(before) + (abs(before) lt abs(final)) * abs(final)
    let away = abs(i($output) - final) / scale
    let settled = -1
    meas tran settled when away=0.01 fall=last from=$&t0 to=$&t_end
    if settled lt t0
      echo "Error: $output never settled after the step at $edge us"
    end
    let time_us = (settled - t0) * 1e6
    echo "step at $edge us: $output from $&before A to $&final A, within 1% after $&time_us us"
    if time_us gt settle_us
      let settle_us = time_us
    end
    let measured = measured + 1
  end

  foreach output esk1 esk2 esk3 esk4 esr1 esr2 esr3 esr4
    meas tran before avg i($output) from=$&t_before to=$&t0
    let deviation = 100 * abs(i($output) / before - 1)
    let peak = -1
    let tail = -1
    meas tran peak max deviation from=$&t0 to=$&t_end
    meas tran tail max deviation from=$&t5 to=$&t_end
    if (peak lt 0) | (tail lt 0)
      echo "Error: no deviation measure for $output at $edge us"
    end
    if peak gt seta_peak_pct
      let seta_peak_pct = peak
    end
    if tail gt seta_tail_pct
      let seta_tail_pct = tail
    end
  end
  foreach output epsk2 epsr2
    meas tran before avg i($output) from=$&t_before to=$&t0
    let deviation = 100 * abs(i($output) / before - 1)
    let peak = -1
    let tail = -1
    meas tran peak max deviation from=$&t0 to=$&t_end
    meas tran tail max deviation from=$&t5 to=$&t_end
    if (peak lt 0) | (tail lt 0)
      echo "Error: no deviation measure for $output at $edge us"
    end
    if peak gt other_peak_pct
      let other_peak_pct = peak
    end
    if tail gt other_tail_pct
      let other_tail_pct = tail
    end
  end
end

print states_wrong measured
print settle_us other_peak_pct other_tail_pct seta_peak_pct seta_tail_pct control_seta_pct control_other_pct
.endc
.end
