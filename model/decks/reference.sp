* model fit: the reference chain against the supplies and temperature
.include header.spice
.include cells.spice

* supplies through the 1 ohm of a board regulator
VCORE vcore 0 {vdd}
RCORE vcore VDD 1
VHIGH vhigh 0 {vddh}
RHIGH vhigh VDDH 1
VGND VSS 0 0

* I_REF is read at the beta reference's output port, where it enters the master array
xbeta VDD VSS IREF IVCM EN beta_reference
VIREF IREF G 0
xmaster G DA DB DC VSS VSS master_array
xcross VDD VDDH VSS IVCM G DA DB DC VGP XP VGN XN VTP VTN VWN VCP VCN EN ENH ENHB cross_domain
* enable tied high
REN VDD EN 10k
xsinkmirror VGN XN X1 X2 X3 X4 VSS sink_mirror
xsourcemirror VGP XP XS1 XS2 XS3 XS4 VDDH source_mirror

.control
set num_threads=1
save i(viref) i(vcore) i(vhigh)

op
wrdata reference_op.txt i(viref) i(vcore) i(vhigh)

dc VCORE 1.62 1.98 0.04
wrdata reference_core.txt i(viref)

dc VHIGH 4.5 5.5 0.1
wrdata reference_high.txt i(viref)

dc temp -40 125 15
wrdata reference_temp.txt i(viref)

* turn-on of the core supply
dc VCORE 0.6 1.62 0.03
wrdata reference_turn_on.txt i(viref)
.endc
.end
