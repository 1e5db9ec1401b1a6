* sink_loop: phase margin of the four sink bootstrap loops with 2 pF on every output
.include ../netlist/stoic_bias.spice
.include loads.inc
.include setb.inc

.param vsink_set=0.7 vsrc_set={vddh/2}

* supplies through the 1 ohm of a board regulator
VCORE vcore 0 {vdd}
RCORE vcore VDD 1
VHIGH vhigh 0 {vddh}
RHIGH vhigh VDDH 1
VGND VSS 0 0

* macro with the sink loops opened
* This is the top's own wiring, except that each sink branch is written out as its OTA and its
* stack with a probe between them (Tian's method), so no loop is broken at DC.
xbeta VDD VSS G IVCM EN beta_reference
xmaster G DA DB DC VSS VSS master_array
xcross VDD VDDH VSS IVCM G DA DB DC VGP XP VGN XN VTP VTN VWN VCP VCN EN ENH ENHB cross_domain
xsinkmirror VGN XN X1 X2 X3 X4 VSS sink_mirror
xsourcemirror VGP XP XS1 XS2 XS3 XS4 VDDH source_mirror

xota1 XN X1 A1 VTP VWN VDDH VSS sink_ota
VPR1 B1 A1 DC 0 AC 0
IPR1 0 B1 DC 0 AC 0
xstack1 SINK1 B1 X1 VDDH VSS sink_stack
xota2 XN X2 A2 VTP VWN VDDH VSS sink_ota
VPR2 B2 A2 DC 0 AC 0
IPR2 0 B2 DC 0 AC 0
xstack2 SINK2 B2 X2 VDDH VSS sink_stack
xota3 XN X3 A3 VTP VWN VDDH VSS sink_ota
VPR3 B3 A3 DC 0 AC 0
IPR3 0 B3 DC 0 AC 0
xstack3 SINK3 B3 X3 VDDH VSS sink_stack
xota4 XN X4 A4 VTP VWN VDDH VSS sink_ota
VPR4 B4 A4 DC 0 AC 0
IPR4 0 B4 DC 0 AC 0
xstack4 SINK4 B4 X4 VDDH VSS sink_stack

xsrc1 SRC1 XS1 XP VTN VDDH VSS source_branch
xsrc2 SRC2 XS2 XP VTN VDDH VSS source_branch
xsrc3 SRC3 XS3 XP VTN VDDH VSS source_branch
xsrc4 SRC4 XS4 XP VTN VDDH VSS source_branch

* the top's estimated X wire loads
CWX1 X1 VSS 20f
CWX2 X2 VSS 20f
CWX3 X3 VSS 20f
CWX4 X4 VSS 20f
CWXS1 XS1 VSS 20f
CWXS2 XS2 VSS 20f
CWXS3 XS3 VSS 20f
CWXS4 XS4 VSS 20f

.control
op
let low = 0.7
let middle = v(vddh) / 2
let high = v(vddh) - 0.5
set worst = 1000

* three output levels, four loops, two injections each
foreach level $&low $&middle $&high
  alter vsinkset dc = $level
  foreach loop 1 2 3 4
    alter vpr$loop acmag = 1
    ac dec 20 10 10g
    set voltage_run = $curplot
    alter vpr$loop acmag = 0
    alter ipr$loop acmag = 1
    ac dec 20 10 10g
    alter ipr$loop acmag = 0
    let gain = -1 / (1 - 1 / (2 * ({$voltage_run}.i(vpr$loop) * v(b$loop) - {$voltage_run}.v(b$loop) * i(vpr$loop)) + {$voltage_run}.v(b$loop) + i(vpr$loop)))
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
    let dc_gain_db = db(magnitude[0])
    echo "loop $loop at $level V: margin $&margin deg, low-frequency gain $&dc_gain_db dB"
    if margin < $worst
      set worst = "$&margin"
    end
  end
end
let pm_deg = $worst
print pm_deg
.endc
.end
