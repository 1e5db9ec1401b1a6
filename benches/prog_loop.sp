* prog_loop: phase margin of set B's bootstrap loops at k = 1, 4 and 15 with 2 pF on every output
.include ../netlist/stoic_bias.spice
.include loads.inc
.include setb_bits.inc

.param vsink_set={vddh/2} vsrc_set={vddh/2}
.param code_psink1=1 code_psink2=1 code_psrc1=1 code_psrc2=1

* The off halves of the group switches' series pairs leave their middle nodes floating, and at the
* configuration's gmin of 1e-15 S no operating point converges without the transient fallback.
.option gmin=1e-12
.csparam vddh_value={vddh}

* supplies through the 1 ohm of a board regulator
VCORE vcore 0 {vdd}
RCORE vcore VDD 1
VHIGH vhigh 0 {vddh}
RHIGH vhigh VDDH 1
VGND VSS 0 0

* set B's DC top, written out, with PSINK1's and PSRC1's loops opened between OTA and cascode
* (Tian's method), so that no loop is broken at DC
xbeta VDD VSS G IVCM EN beta_reference
xmaster G DA DB DC DE VSS master_array
xcross VDD VDDH VSS IVCM G DA DB DC VGP XP VGN XN VTP VTN VWN VCP VCN EN ENH ENHB cross_domain
xsetb VDDH VSS IVCM DE VGP VCP VGN VCN ENH ENHB VGPB XPB VGNB XNB VGPR VGNR VTPB VTNB VDB XNF XPF set_b_reference
xsinkmirror VGN XN VSS VSS VSS VSS VSS sink_mirror
xsourcemirror VGP XP VDDH VDDH VDDH VDDH VDDH source_mirror
xpsinkmirror VGNB XNB XP1 XP2 G0 G1 G2 G3 G4 G5 G6 G7 VSS prog_sink_mirror
xpsrcmirror VGPB XPB XQ1 XQ2 G8 G9 G10 G11 G12 G13 G14 G15 VDDH prog_source_mirror

xpota1 XNF XP1 LA1 VTPB VDDH VDDH VSS prog_sink_ota
VPR1 LB1 LA1 DC 0 AC 0
IPR1 0 LB1 DC 0 AC 0
xpstack1 PSINK1 LB1 XP1 VDDH VSS prog_sink_stack
xpsw0 G0 VGNB VGNR B0 B0B VDB VDDH VSS sink_group_switch
xpsw1 G1 VGNB VGNR B1 B1B VDB VDDH VSS sink_group_switch
xpsw2 G2 VGNB VGNR B2 B2B VDB VDDH VSS sink_group_switch
xpsw3 G3 VGNB VGNR B3 B3B VDB VDDH VSS sink_group_switch
xpsink2 PSINK2 XP2 XNF VTPB VGNB VGNR VDB B4 B4B B5 B5B B6 B6B B7 B7B G4 G5 G6 G7 VDDH VSS prog_sink_branch

xpota2 XPF XQ1 LA2 VTNB VDDH VSS prog_source_ota
VPR2 LB2 LA2 DC 0 AC 0
IPR2 0 LB2 DC 0 AC 0
xpstack2 PSRC1 LB2 XQ1 VDDH VSS prog_source_stack
xpsw8 G8 VGPB VGPR B8 B8B VDB VDDH VSS source_group_switch
xpsw9 G9 VGPB VGPR B9 B9B VDB VDDH VSS source_group_switch
xpsw10 G10 VGPB VGPR B10 B10B VDB VDDH VSS source_group_switch
xpsw11 G11 VGPB VGPR B11 B11B VDB VDDH VSS source_group_switch
xpsrc2 PSRC2 XQ2 XPF VTNB VGPB VGPR VDB B12 B12B B13 B13B B14 B14B B15 B15B G12 G13 G14 G15 VDDH VSS prog_source_branch

* the top's estimated X wire loads
CWXP1 XP1 VSS 20f
CWXP2 XP2 VSS 20f
CWXQ1 XQ1 VDDH 20f
CWXQ2 XQ2 VDDH 20f

.control
let middle = vddh_value / 2
let sink_low = 0.7
let sink_high = vddh_value - 0.5
let source_low = 0.5
let source_high = vddh_value - 0.7
let bit = 0
let on = 0
let n1 = 0
let n2 = 0
let n3 = 0
let n4 = 0
let sink_levels = vector(3)
let source_levels = vector(3)
let sink_levels[0] = sink_low
let sink_levels[1] = middle
let sink_levels[2] = sink_high
let source_levels[0] = source_low
let source_levels[1] = middle
let source_levels[2] = source_high
let index = 0
set worst = 1000

* every code on every output at mid-domain, both loops, two injections each
* The margin moved by 0.3 degrees between the range ends and mid-domain at tt, so mid-domain stands for the range.
foreach code 1 4 15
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
  foreach level 1
    let index = $level
    let sink_level = sink_levels[index]
    let source_level = source_levels[index]
    alter vsinkset dc = $&sink_level
    alter vsrcset dc = $&source_level
    foreach loop 1 2
      alter vpr$loop acmag = 1
      ac dec 10 1k 1g
      set voltage_run = $curplot
      alter vpr$loop acmag = 0
      alter ipr$loop acmag = 1
      ac dec 10 1k 1g
      alter ipr$loop acmag = 0
      let gain = -1 / (1 - 1 / (2 * ({$voltage_run}.i(vpr$loop) * v(lb$loop) - {$voltage_run}.v(lb$loop) * i(vpr$loop)) + {$voltage_run}.v(lb$loop) + i(vpr$loop)))
      let magnitude = abs(gain)
      let phase = 180 / pi * cph(gain)
      let unity = 0
      meas ac unity when magnitude=1 fall=1

      * A failed measure would keep the last loop's value, so a loop without a crossing reads -180.
      let margin = -180
      if unity > 0
        meas ac phase_unity find phase at=unity
        let margin = 180 + phase_unity
      end
      let unity_mhz = unity / 1e6
      echo "code $code, level $level, loop $loop: margin $&margin deg at $&unity_mhz MHz"
      if margin < $worst
        set worst = "$&margin"
      end
    end
  end
end
let pm_deg = $worst
print pm_deg
.endc
.end
