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
.param code_psink1=15 code_psink2=15 code_psrc1=15 code_psrc2=15

* supplies through the 1 ohm of a board regulator
VCORE vcore 0 {vdd}
RCORE vcore VDD 1
VHIGH vhigh 0 {vddh}
RHIGH vhigh VDDH 1
VGND VSS 0 0

xdut VDD VDDH VSS PSINK1 PSINK2 PSRC1 PSRC2 EN B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 B0B B1B B2B B3B B4B B5B B6B B7B B8B B9B B10B B11B B12B B13B B14B B15B stoic_bias_b

.control
save v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.vgnb) @m.xdut.xpsinkmirror.xs1g0_1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xpsinkmirror.xs1g1_1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xpsinkmirror.xs1g1_2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xpsinkmirror.xs1g2_1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xpsinkmirror.xs1g2_2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xpsinkmirror.xs1g2_3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xpsinkmirror.xs1g2_4.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xpsinkmirror.xs1g3_1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xpsinkmirror.xs1g3_2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xpsinkmirror.xs1g3_3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xpsinkmirror.xs1g3_4.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xpsinkmirror.xs1g3_5.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xpsinkmirror.xs1g3_6.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xpsinkmirror.xs1g3_7.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xpsinkmirror.xs1g3_8.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xpsinkmirror.xs2g0_1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xpsinkmirror.xs2g1_1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xpsinkmirror.xs2g1_2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xpsinkmirror.xs2g2_1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xpsinkmirror.xs2g2_2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xpsinkmirror.xs2g2_3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xpsinkmirror.xs2g2_4.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xpsinkmirror.xs2g3_1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xpsinkmirror.xs2g3_2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xpsinkmirror.xs2g3_3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xpsinkmirror.xs2g3_4.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xpsinkmirror.xs2g3_5.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xpsinkmirror.xs2g3_6.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xpsinkmirror.xs2g3_7.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xpsinkmirror.xs2g3_8.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xpsrcmirror.xr1g0_1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpsrcmirror.xr1g1_1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpsrcmirror.xr1g1_2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpsrcmirror.xr1g2_1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpsrcmirror.xr1g2_2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpsrcmirror.xr1g2_3.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpsrcmirror.xr1g2_4.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpsrcmirror.xr1g3_1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpsrcmirror.xr1g3_2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpsrcmirror.xr1g3_3.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpsrcmirror.xr1g3_4.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpsrcmirror.xr1g3_5.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpsrcmirror.xr1g3_6.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpsrcmirror.xr1g3_7.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpsrcmirror.xr1g3_8.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpsrcmirror.xr2g0_1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpsrcmirror.xr2g1_1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpsrcmirror.xr2g1_2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpsrcmirror.xr2g2_1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpsrcmirror.xr2g2_2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpsrcmirror.xr2g2_3.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpsrcmirror.xr2g2_4.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpsrcmirror.xr2g3_1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpsrcmirror.xr2g3_2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpsrcmirror.xr2g3_3.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpsrcmirror.xr2g3_4.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpsrcmirror.xr2g3_5.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpsrcmirror.xr2g3_6.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpsrcmirror.xr2g3_7.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpsrcmirror.xr2g3_8.msky130_fd_pr__pfet_g5v0d10v5[id]

* every group of every output on at once, each group's current the sum of its units' currents
* One operating point at k = 15 gives all sixteen groups, where four code readings of the pins cost
* four. It reads the units by their schematic names in set B's arrays.
let sink1 = vector(4)
let sink2 = vector(4)
let source1 = vector(4)
let source2 = vector(4)
let dnl_lsb = 0
let lsb = 0
let k = 0
let low = 0
let high = 0
let bit = 0
let error = 0
op
let sink1[0] = abs(@m.xdut.xpsinkmirror.xs1g0_1.msky130_fd_pr__nfet_g5v0d10v5[id])
let sink1[1] = abs(@m.xdut.xpsinkmirror.xs1g1_1.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xpsinkmirror.xs1g1_2.msky130_fd_pr__nfet_g5v0d10v5[id])
let sink1[2] = abs(@m.xdut.xpsinkmirror.xs1g2_1.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xpsinkmirror.xs1g2_2.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xpsinkmirror.xs1g2_3.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xpsinkmirror.xs1g2_4.msky130_fd_pr__nfet_g5v0d10v5[id])
let sink1[3] = abs(@m.xdut.xpsinkmirror.xs1g3_1.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xpsinkmirror.xs1g3_2.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xpsinkmirror.xs1g3_3.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xpsinkmirror.xs1g3_4.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xpsinkmirror.xs1g3_5.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xpsinkmirror.xs1g3_6.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xpsinkmirror.xs1g3_7.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xpsinkmirror.xs1g3_8.msky130_fd_pr__nfet_g5v0d10v5[id])
let sink2[0] = abs(@m.xdut.xpsinkmirror.xs2g0_1.msky130_fd_pr__nfet_g5v0d10v5[id])
let sink2[1] = abs(@m.xdut.xpsinkmirror.xs2g1_1.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xpsinkmirror.xs2g1_2.msky130_fd_pr__nfet_g5v0d10v5[id])
let sink2[2] = abs(@m.xdut.xpsinkmirror.xs2g2_1.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xpsinkmirror.xs2g2_2.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xpsinkmirror.xs2g2_3.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xpsinkmirror.xs2g2_4.msky130_fd_pr__nfet_g5v0d10v5[id])
let sink2[3] = abs(@m.xdut.xpsinkmirror.xs2g3_1.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xpsinkmirror.xs2g3_2.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xpsinkmirror.xs2g3_3.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xpsinkmirror.xs2g3_4.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xpsinkmirror.xs2g3_5.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xpsinkmirror.xs2g3_6.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xpsinkmirror.xs2g3_7.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xpsinkmirror.xs2g3_8.msky130_fd_pr__nfet_g5v0d10v5[id])
let source1[0] = abs(@m.xdut.xpsrcmirror.xr1g0_1.msky130_fd_pr__pfet_g5v0d10v5[id])
let source1[1] = abs(@m.xdut.xpsrcmirror.xr1g1_1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpsrcmirror.xr1g1_2.msky130_fd_pr__pfet_g5v0d10v5[id])
let source1[2] = abs(@m.xdut.xpsrcmirror.xr1g2_1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpsrcmirror.xr1g2_2.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpsrcmirror.xr1g2_3.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpsrcmirror.xr1g2_4.msky130_fd_pr__pfet_g5v0d10v5[id])
let source1[3] = abs(@m.xdut.xpsrcmirror.xr1g3_1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpsrcmirror.xr1g3_2.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpsrcmirror.xr1g3_3.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpsrcmirror.xr1g3_4.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpsrcmirror.xr1g3_5.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpsrcmirror.xr1g3_6.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpsrcmirror.xr1g3_7.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpsrcmirror.xr1g3_8.msky130_fd_pr__pfet_g5v0d10v5[id])
let source2[0] = abs(@m.xdut.xpsrcmirror.xr2g0_1.msky130_fd_pr__pfet_g5v0d10v5[id])
let source2[1] = abs(@m.xdut.xpsrcmirror.xr2g1_1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpsrcmirror.xr2g1_2.msky130_fd_pr__pfet_g5v0d10v5[id])
let source2[2] = abs(@m.xdut.xpsrcmirror.xr2g2_1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpsrcmirror.xr2g2_2.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpsrcmirror.xr2g2_3.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpsrcmirror.xr2g2_4.msky130_fd_pr__pfet_g5v0d10v5[id])
let source2[3] = abs(@m.xdut.xpsrcmirror.xr2g3_1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpsrcmirror.xr2g3_2.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpsrcmirror.xr2g3_3.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpsrcmirror.xr2g3_4.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpsrcmirror.xr2g3_5.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpsrcmirror.xr2g3_6.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpsrcmirror.xr2g3_7.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpsrcmirror.xr2g3_8.msky130_fd_pr__pfet_g5v0d10v5[id])
print sink1 sink2 source1 source2

* the group gates of PSINK1, all of which must sit on VGNB
let half = v(xdut.vgnb) / 2
let states = (v(xdut.g0) gt half) + 2 * (v(xdut.g1) gt half) + 4 * (v(xdut.g2) gt half) + 8 * (v(xdut.g3) gt half)
let states_wrong = (states ne 15)

* DNL from the four group currents of each output
* I(k) is the sum of the groups that k turns on, because each group sits at the same gate and drain
* voltage whatever the others do (the sum of the four groups' pin readings came within 0.006% of a
* pin reading at k = 15 at tt), and an LSB is a fifteenth of that sum.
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

* branch to branch, the two outputs of a domain at k = 1 (group of one) and k = 4 (group of four)
let sink_k1_diff_pct = 200 * (sink1[0] - sink2[0]) / (sink1[0] + sink2[0])
let sink_k4_diff_pct = 200 * (sink1[2] - sink2[2]) / (sink1[2] + sink2[2])
let source_k1_diff_pct = 200 * (source1[0] - source2[0]) / (source1[0] + source2[0])
let source_k4_diff_pct = 200 * (source1[2] - source2[2]) / (source1[2] + source2[2])
print dnl_lsb states states_wrong
print sink_k1_diff_pct sink_k4_diff_pct source_k1_diff_pct source_k4_diff_pct
.endc
.end
