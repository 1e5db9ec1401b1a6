* prog_ratio: set B's ratio to I_REF at k = 1, 4 and 15 across the output range, and its off current
.include ../netlist/stoic_bias.spice
.include loads.inc
.include setb_bits.inc

.param vsink_set={vddh/2} vsrc_set={vddh/2}
.param code_psink1=1 code_psink2=1 code_psrc1=1 code_psrc2=1

* The off halves of the group switches' series pairs leave their middle nodes floating, and at the
* configuration's gmin of 1e-15 S no operating point converges without the transient fallback. 1e-12 S
* puts at most a few pA on any node.
.option gmin=1e-12

* The configuration sends every operating point straight to gmin stepping (noopiter). Here the first
* one at sf_cold then failed every stepping method and ended in the transient fallback, while after a
* first Newton attempt true gmin stepping converges, so this deck makes that attempt.
.option noopiter=0
.csparam vddh_value={vddh}

* supplies through the 1 ohm of a board regulator
VCORE vcore 0 {vdd}
RCORE vcore VDD 1
VHIGH vhigh 0 {vddh}
RHIGH vhigh VDDH 1
VGND VSS 0 0

xdut VDD VDDH VSS PSINK1 PSINK2 PSRC1 PSRC2 EN B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 B0B B1B B2B B3B B4B B5B B6B B7B B8B B9B B10B B11B B12B B13B B14B B15B stoic_bias_b

.control
save i(epsk1) i(epsk2) i(epsr1) i(epsr2) v(vddh) v(xdut.g0) v(xdut.g3) v(xdut.vgnb) @m.xdut.xbeta.xmpoa.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbeta.xmpob.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbeta.xmpoc.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbeta.xmpod.msky130_fd_pr__pfet_01v8[id]
* every vector is made before the first analysis, in the constant plot, so that later runs see it
let middle = vddh_value / 2
let sink_low = 0.7
let sink_high = vddh_value - 0.5
let source_low = 0.5
let source_high = vddh_value - 0.7
let sink_error = vector(3)
let source_error = vector(3)
let sink_shift = vector(3)
let source_shift = vector(3)
let sink1 = vector(3)
let sink2 = vector(3)
let source1 = vector(3)
let source2 = vector(3)
let off_na = 0
let point = 0
let bit = 0
let on = 0
let n1 = 0
let n2 = 0
let n3 = 0
let n4 = 0
let level = 0
let sink_level = 0
let source_level = 0
let iref = 0
let groups = 0
let target = 0
let first = 0
let second = 0
let largest = 0

* each code with every output at it, the two banks at their low end, middle and high end
foreach code 0 1 4 15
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
  let level = 0
  while level < 3
    let sink_level = sink_low + level * (middle - sink_low) + (level gt 1) * (sink_high + sink_low - 2 * middle)
    let source_level = source_low + level * (middle - source_low) + (level gt 1) * (source_high + source_low - 2 * middle)
    alter vsinkset dc = $&sink_level
    alter vsrcset dc = $&source_level
    op
    let sink1[level] = -i(epsk1)
    let sink2[level] = -i(epsk2)
    let source1[level] = i(epsr1)
    let source2[level] = i(epsr2)
    let iref = abs(@m.xdut.xbeta.xmpoa.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbeta.xmpob.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbeta.xmpoc.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbeta.xmpod.msky130_fd_pr__pfet_01v8[id])
    let groups = (v(xdut.g0) gt v(xdut.vgnb) / 2) + 8 * (v(xdut.g3) gt v(xdut.vgnb) / 2)
    echo "code $code: sinks at $&sink_level V, sources at $&source_level V: PSINK1 gates on $&groups of 9 (groups 1 and 8)"
    let level = level + 1
  end
  print sink1 sink2 source1 source2
  if $code eq 0
    foreach output sink1 sink2 source1 source2
      let largest = 1e9 * vecmax(abs({$output}))
      if largest gt off_na
        let off_na = largest
      end
    end
  else
    * error at the middle, signed, the worse of the two outputs
    let target = $code / 4 * iref
    let first = 100 * (sink1[1] / target - 1)
    let second = 100 * (sink2[1] / target - 1)
    let sink_error[point] = (abs(first) ge abs(second)) * first + (abs(first) lt abs(second)) * second
    let first = 100 * (source1[1] / target - 1)
    let second = 100 * (source2[1] / target - 1)
    let source_error[point] = (abs(first) ge abs(second)) * first + (abs(first) lt abs(second)) * second
    let first = (vecmax(sink1) - vecmin(sink1)) / sink1[1]
    let second = (vecmax(sink2) - vecmin(sink2)) / sink2[1]
    let sink_shift[point] = 100 * ((first ge second) * first + (first lt second) * second)
    let first = (vecmax(source1) - vecmin(source1)) / source1[1]
    let second = (vecmax(source2) - vecmin(source2)) / source2[1]
    let source_shift[point] = 100 * ((first ge second) * first + (first lt second) * second)
    let point = point + 1
  end
end

let sink_error_k1_pct = sink_error[0]
let sink_error_k4_pct = sink_error[1]
let sink_error_k15_pct = sink_error[2]
let source_error_k1_pct = source_error[0]
let source_error_k4_pct = source_error[1]
let source_error_k15_pct = source_error[2]
let sink_shift_k1_pct = sink_shift[0]
let sink_shift_k4_pct = sink_shift[1]
let sink_shift_k15_pct = sink_shift[2]
let source_shift_k1_pct = source_shift[0]
let source_shift_k4_pct = source_shift[1]
let source_shift_k15_pct = source_shift[2]
print sink_error_k1_pct sink_error_k4_pct sink_error_k15_pct source_error_k1_pct source_error_k4_pct source_error_k15_pct
print sink_shift_k1_pct sink_shift_k4_pct sink_shift_k15_pct source_shift_k1_pct source_shift_k4_pct source_shift_k15_pct
print off_na
.endc
.end
