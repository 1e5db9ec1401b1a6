* loop_wave: loop gain and phase of sink 1 and source 1 at mid-domain with 2 pF on every output
.include ../netlist/stoic_bias.spice
.include loads.inc
.include setb.inc

.param vsink_set={vddh/2} vsrc_set={vddh/2}

* supplies through the 1 ohm of a board regulator
VCORE vcore 0 {vdd}
RCORE vcore VDD 1
VHIGH vhigh 0 {vddh}
RHIGH vhigh VDDH 1
VGND VSS 0 0

* macro with sink 1 and source 1 opened
* This is the top's own wiring, except that sink 1 and source 1 are written out as their OTA and
* stack with a probe between them, as in the sink_loop and source_loop benches.
xbeta VDD VSS G IVCM EN beta_reference
xmaster G DA DB DC VSS VSS master_array
xcross VDD VDDH VSS IVCM G DA DB DC VGP XP VGN XN VTP VTN VWN VCP VCN EN ENH ENHB cross_domain
xsinkmirror VGN XN X1 X2 X3 X4 VSS sink_mirror
xsourcemirror VGP XP XS1 XS2 XS3 XS4 VDDH source_mirror

xsinkota1 XN X1 ASINK VTP VWN VDDH VSS sink_ota
VPRSINK BSINK ASINK DC 0 AC 0
IPRSINK 0 BSINK DC 0 AC 0
xsinkstack1 SINK1 BSINK X1 VDDH VSS sink_stack
xsink2 SINK2 X2 XN VTP VWN VDDH VSS sink_branch
xsink3 SINK3 X3 XN VTP VWN VDDH VSS sink_branch
xsink4 SINK4 X4 XN VTP VWN VDDH VSS sink_branch

xsrcota1 XP XS1 ASOURCE VTN VDDH VSS source_ota
VPRSOURCE BSOURCE ASOURCE DC 0 AC 0
IPRSOURCE 0 BSOURCE DC 0 AC 0
xsrcstack1 SRC1 BSOURCE XS1 VDDH VSS source_stack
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
set wr_singlescale
set wr_vecnames

* each loop with a voltage and a current injection
foreach loop sink source
  alter vpr$loop acmag = 1
  ac dec 20 10 10g
  set voltage_run = $curplot
  alter vpr$loop acmag = 0
  alter ipr$loop acmag = 1
  ac dec 20 10 10g
  alter ipr$loop acmag = 0
  let gain = -1 / (1 - 1 / (2 * ({$voltage_run}.i(vpr$loop) * v(b$loop) - {$voltage_run}.v(b$loop) * i(vpr$loop)) + {$voltage_run}.v(b$loop) + i(vpr$loop)))
  let gain_db = db(gain)
  let phase_deg = 180 / pi * cph(gain)
  let magnitude = abs(gain)
  wrdata loop_wave_{$loop}.txt gain_db phase_deg

  * A failed measure keeps its old value, so a loop without a crossing voids the run.
  let unity_hz_$loop = -1
  meas ac unity_hz_$loop when magnitude=1 fall=1
  let margin = -180
  if unity_hz_$loop > 0
    meas ac phase_at_unity_deg_$loop find phase_deg at=unity_hz_$loop
    let margin = 180 + phase_at_unity_deg_$loop
  else
    echo "Error: the $loop loop never falls to unity gain"
  end
  let unity_mhz = unity_hz_$loop / 1meg
  let dc_gain = gain_db[0]
  set margin_$loop = "$&margin"
  set unity_$loop = "$&unity_mhz"
  set dc_gain_$loop = "$&dc_gain"
end

let sink_pm_deg = $margin_sink
let sink_unity_mhz = $unity_sink
let sink_dc_gain_db = $dc_gain_sink
let source_pm_deg = $margin_source
let source_unity_mhz = $unity_source
let source_dc_gain_db = $dc_gain_source
print sink_pm_deg sink_unity_mhz sink_dc_gain_db
print source_pm_deg source_unity_mhz source_dc_gain_db
.endc
.end
