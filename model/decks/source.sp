* model fit: one source branch against output voltage, the supplies and temperature
.include header.spice
.include cells.spice

* output distance from its own rail (VDDH)
.param out_set={vddh/2}

* supplies through the 1 ohm of a board regulator
VCORE vcore 0 {vdd}
RCORE vcore VDD 1
VHIGH vhigh 0 {vddh}
RHIGH vhigh VDDH 1
VGND VSS 0 0

xbeta VDD VSS IREF IVCM EN beta_reference
VIREF IREF G 0
xmaster G DA DB DC VSS VSS master_array
xcross VDD VDDH VSS IVCM G DA DB DC VGP XP VGN XN VTP VTN VWN VCP VCN EN ENH ENHB cross_domain
* enable tied high
REN VDD EN 10k
xsinkmirror VGN XN X1 X2 X3 X4 VSS sink_mirror
xsourcemirror VGP XP XS1 XS2 XS3 XS4 VDDH source_mirror
xsource OUT XS1 XP VTN VDDH VSS source_branch
CWXS1 XS1 VSS 20f

* the predriver input: 1 k source resistance and 2 pF, its setting counted down from the
* high supply so that every sweep holds the output's distance from its own rail
EREF nhigh 0 vhigh 0 1
VOUT nhigh nout {out_set}
ROUT nout OUT 1k
COUT OUT 0 2p

.control
set num_threads=1
save v(vddh) v(out) i(vout) i(viref) i(vhigh)

op
wrdata source_op.txt v(out) i(vout) i(viref) i(vhigh)

* fine steps through the roll-off, coarse ones across the flat part
let top = v(vddh) + 0.2
set top_end = $&top
dc VOUT -0.1 0.7 0.02
wrdata source_out_low.txt v(vddh) v(out) i(vout) i(viref)
dc VOUT 0.8 $top_end 0.1
wrdata source_out_high.txt v(vddh) v(out) i(vout) i(viref)

dc VHIGH 4.5 5.5 0.1
wrdata source_high.txt v(out) i(vout) i(viref)

dc VCORE 1.62 1.98 0.04
wrdata source_core.txt v(out) i(vout) i(viref)

dc temp -40 125 15
wrdata source_temp.txt v(out) i(vout) i(viref)

* turn-on of the high supply, the output 0.7 V from its rail
alter VOUT dc = 0.7
dc VHIGH 0.5 3 0.1
wrdata source_turn_on.txt v(out) i(vout) i(viref)
.endc
.end
