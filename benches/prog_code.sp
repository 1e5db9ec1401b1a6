* prog_code: every set B output at every code k = 0 to 15, node at mid-domain, for the datasheet
.include ../netlist/stoic_bias.spice
.include loads.inc
.include setb_bits.inc

.param vsink_set={vddh/2} vsrc_set={vddh/2}
.param code_psink1=0 code_psink2=0 code_psrc1=0 code_psrc2=0

* as in prog_ratio: gmin for the switch pairs' middle nodes, and a Newton attempt before stepping
.option gmin=1e-12
.option noopiter=0

* supplies through the 1 ohm of a board regulator
VCORE vcore 0 {vdd}
RCORE vcore VDD 1
VHIGH vhigh 0 {vddh}
RHIGH vhigh VDDH 1
VGND VSS 0 0

xdut VDD VDDH VSS PSINK1 PSINK2 PSRC1 PSRC2 EN B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 B0B B1B B2B B3B B4B B5B B6B B7B B8B B9B B10B B11B B12B B13B B14B B15B stoic_bias_b

.control
save i(epsk1) i(epsk2) i(epsr1) i(epsr2) @m.xdut.xbeta.xmpoa.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbeta.xmpob.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbeta.xmpoc.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbeta.xmpod.msky130_fd_pr__pfet_01v8[id]

* results, made in the constant plot before the first analysis
let code = vector(16)
let psink1 = vector(16)
let psink2 = vector(16)
let psrc1 = vector(16)
let psrc2 = vector(16)
let iref = vector(16)
let bit = 0
let on = 0
let n1 = 0
let n2 = 0
let n3 = 0
let n4 = 0
let k = 0

* all four outputs at the same code
while k < 16
  let bit = 0
  while bit < 4
    let on = floor(k / 2^bit) - 2 * floor(k / 2^(bit + 1))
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
  let code[k] = k
  let psink1[k] = -1e6 * i(epsk1)
  let psink2[k] = -1e6 * i(epsk2)
  let psrc1[k] = 1e6 * i(epsr1)
  let psrc2[k] = 1e6 * i(epsr2)
  let iref[k] = 1e6 * (abs(@m.xdut.xbeta.xmpoa.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbeta.xmpob.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbeta.xmpoc.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbeta.xmpod.msky130_fd_pr__pfet_01v8[id]))
  let k = k + 1
end

* each current as a figure of its own, in uA, for the datasheet plot
let k = 0
while k < 16
  let value = psink1[k]
  echo "psink1_ua_k$&k = $&value"
  let value = psink2[k]
  echo "psink2_ua_k$&k = $&value"
  let value = psrc1[k]
  echo "psrc1_ua_k$&k = $&value"
  let value = psrc2[k]
  echo "psrc2_ua_k$&k = $&value"
  let k = k + 1
end

* largest error of any output against k/4 of I_REF over k = 1 to 15
let target = code[1,15] / 4 * iref[1,15]
let error = 100 * abs(psink1[1,15] / target - 1)
let sink_worst_error_pct = vecmax(error)
let error = 100 * abs(psink2[1,15] / target - 1)
let sink_worst_error_pct = (vecmax(error) gt sink_worst_error_pct) * vecmax(error) + (vecmax(error) le sink_worst_error_pct) * sink_worst_error_pct
let error = 100 * abs(psrc1[1,15] / target - 1)
let source_worst_error_pct = vecmax(error)
let error = 100 * abs(psrc2[1,15] / target - 1)
let source_worst_error_pct = (vecmax(error) gt source_worst_error_pct) * vecmax(error) + (vecmax(error) le source_worst_error_pct) * source_worst_error_pct
let iref_ua = iref[4]
print iref_ua sink_worst_error_pct source_worst_error_pct
.endc
.end
