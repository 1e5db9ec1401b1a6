* prog_mismatch: set B's group currents, DNL and branch-to-branch spread, one mismatch sample a run
.include ../netlist/stoic_bias.spice
.include loads.inc
.include setb_bits.inc

.param mc_mm_switch=1

* The off halves of the group switches' series pairs leave their middle nodes floating, and at the
* configuration's gmin of 1e-15 S no operating point converges without the transient fallback. 1e-12 S
* puts at most a few pA on any node.
.option gmin=1e-12
.param vsink_set={vddh/2} vsrc_set={vddh/2}
.param code_psink1=1 code_psink2=1 code_psrc1=1 code_psrc2=1

* supplies through the 1 ohm of a board regulator
VCORE vcore 0 {vdd}
RCORE vcore VDD 1
VHIGH vhigh 0 {vddh}
RHIGH vhigh VDDH 1
VGND VSS 0 0

xdut VDD VDDH VSS PSINK1 PSINK2 PSRC1 PSRC2 EN B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 B0B B1B B2B B3B B4B B5B B6B B7B B8B B9B B10B B11B B12B B13B B14B B15B stoic_bias_b

.control
save i(epsk1) i(epsk2) i(epsr1) i(epsr2) v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.vgnb)

* one group at a time on every output
* The group gates' states are printed, so that a switch left in the wrong state shows.
let sink1 = vector(4)
let sink2 = vector(4)
let source1 = vector(4)
let source2 = vector(4)
let states = vector(4)
let step = 0
foreach code 1 2 4 8
  let bit = 0
  while bit < 4
    let on = floor($code / 2^bit) - 2 * floor($code / 2^(bit + 1))
    let n1 = bit
    let n2 = bit + 4
    let n3 = bit + 8
    let n4 = bit + 12
    alter vl$&n1 dc = $&on
    alter vl$&n2 dc = $&on
    alter vl$&n3 dc = $&on
    alter vl$&n4 dc = $&on
    let bit = bit + 1
  end
  op
  let sink1[step] = -i(epsk1)
  let sink2[step] = -i(epsk2)
  let source1[step] = i(epsr1)
  let source2[step] = i(epsr2)
  let half = v(xdut.vgnb) / 2
  let states[step] = (v(xdut.g0) gt half) + 2 * (v(xdut.g1) gt half) + 4 * (v(xdut.g2) gt half) + 8 * (v(xdut.g3) gt half)
  let step = step + 1
end
print states
print sink1 sink2 source1 source2

* DNL from the four group currents of each output
* I(k) is the sum of the groups that k turns on, because each group sits at the same gate and drain
* voltage whatever the others do (at tt the sum of the four groups came within 0.006% of a reading at
* k = 15), and an LSB is a fifteenth of that sum.
let dnl_lsb = 0
foreach output sink1 sink2 source1 source2
  let lsb = ({$output}[0] + {$output}[1] + {$output}[2] + {$output}[3]) / 15
  let k = 0
  while k < 15
    let low = 0
    let high = 0
    let bit = 0
    while bit < 4
      let low = low + {$output}[bit] * (floor(k / 2^bit) - 2 * floor(k / 2^(bit + 1)))
      let high = high + {$output}[bit] * (floor((k + 1) / 2^bit) - 2 * floor((k + 1) / 2^(bit + 1)))
      let bit = bit + 1
    end
    let error = abs((high - low) / lsb - 1)
    if error gt dnl_lsb
      let dnl_lsb = error
    end
    let k = k + 1
  end
end

* branch to branch, the two outputs of a domain at k = 1 and k = 4
let sink_k1_diff_pct = 200 * (sink1[0] - sink2[0]) / (sink1[0] + sink2[0])
let sink_k4_diff_pct = 200 * (sink1[2] - sink2[2]) / (sink1[2] + sink2[2])
let source_k1_diff_pct = 200 * (source1[0] - source2[0]) / (source1[0] + source2[0])
let source_k4_diff_pct = 200 * (source1[2] - source2[2]) / (source1[2] + source2[2])
let states_wrong = (states[0] ne 1) + (states[1] ne 2) + (states[2] ne 4) + (states[3] ne 8)
print dnl_lsb states_wrong
print sink_k1_diff_pct sink_k4_diff_pct source_k1_diff_pct source_k4_diff_pct
.endc
.end
