* noise: output current noise of sink 1 and source 1 at mid-domain, with the poly resistors' share
.include ../netlist/stoic_bias.spice
.include loads.inc
.include setb.inc

.param vsink_set={vddh/2} vsrc_set={vddh/2}

* supplies through the 1 ohm of a board regulator
* ngspice's .noise stops with "too many iterations" when its input source has no AC value, so
* VCORE carries one. It only scales the input-referred noise, which is not used.
VCORE vcore 0 {vdd} AC 1
RCORE vcore VDD 1
VHIGH vhigh 0 {vddh}
RHIGH vhigh VDDH 1
VGND VSS 0 0

xdut VDD VDDH VSS SINK1 SINK2 SINK3 SINK4 SRC1 SRC2 SRC3 SRC4 PSINK1 PSINK2 PSRC1 PSRC2 EN PCODE0 PCODE1 PCODE2 PCODE3 PCODE4 PCODE5 PCODE6 PCODE7 PCODE8 PCODE9 PCODE10 PCODE11 PCODE12 PCODE13 PCODE14 PCODE15 stoic_bias_a

* output current sense
* Each transresistance of 1 ohm turns the current through an output's ideal setting source into
* a voltage for .noise. The 1 k load's own noise hardly reaches that current, since the output
* resistance is many gigaohms.
HSINK sink_sense 0 ESK1 1
HSOURCE source_sense 0 ESR1 1

* KLU breaks .noise, so the deck asks for the Sparse solver.
.option sparse

.control
* Each sweep starts on a decade with 10 points a decade, so 10 Hz, 1 kHz and 100 kHz are
* points 0, 20 and 40. Every .noise makes a plot of spectra and then one of totals.

* sink
noise v(sink_sense) VCORE dec 10 10 1meg 1
setplot noise1
if abs(frequency[20] / 1k - 1) > 1e-6 or abs(frequency[40] / 100k - 1) > 1e-6
  echo "Error: the noise sweep missed its decade points"
end
let sink_noise_10hz_pa = 1e12 * onoise_spectrum[0]
let sink_noise_1khz_pa = 1e12 * onoise_spectrum[20]
let sink_noise_100khz_pa = 1e12 * onoise_spectrum[40]
let sink_beta_resistor_1khz_pa = 1e12 * sqrt(onoise_r.xdut.xbeta.xr.rbody[20]^2 + onoise_r.xdut.xbeta.xr.rhead[20]^2)
let sink_vcm_resistor_1khz_pa = 1e12 * sqrt(onoise_r.xdut.xcross.xrvcm.rbody[20]^2 + onoise_r.xdut.xcross.xrvcm.rhead[20]^2)
let sink_vcp_resistor_1khz_pa = 1e12 * sqrt(onoise_r.xdut.xcross.xrvcp.rbody[20]^2 + onoise_r.xdut.xcross.xrvcp.rhead[20]^2)
let sink_vcn_resistor_1khz_pa = 1e12 * sqrt(onoise_r.xdut.xcross.xrvcn.rbody[20]^2 + onoise_r.xdut.xcross.xrvcn.rhead[20]^2)
print sink_noise_10hz_pa sink_noise_1khz_pa sink_noise_100khz_pa
print sink_beta_resistor_1khz_pa sink_vcm_resistor_1khz_pa sink_vcp_resistor_1khz_pa sink_vcn_resistor_1khz_pa

* A poly resistor that makes no noise (zero or nan) voids the run, and so does a density or a
* total that reads zero or nan.
let densities = vector(7)
let densities[0] = sink_beta_resistor_1khz_pa
let densities[1] = sink_vcm_resistor_1khz_pa
let densities[2] = sink_vcp_resistor_1khz_pa
let densities[3] = sink_vcn_resistor_1khz_pa
let densities[4] = sink_noise_10hz_pa
let densities[5] = sink_noise_1khz_pa
let densities[6] = sink_noise_100khz_pa
if vecmin(densities) > 0
else
  echo "Error: a res_high_po makes no noise at the sink output, or a density reads zero or nan"
end
setplot noise2
let sink_noise_total_na = 1e9 * onoise_total
let sink_beta_resistor_total_na = 1e9 * sqrt(onoise_total_r.xdut.xbeta.xr.rbody^2 + onoise_total_r.xdut.xbeta.xr.rhead^2)
if sink_noise_total_na > 0 and sink_beta_resistor_total_na > 0
else
  echo "Error: the sink noise totals are zero or nan"
end
print sink_noise_total_na sink_beta_resistor_total_na

* source
noise v(source_sense) VCORE dec 10 10 1meg 1
setplot noise3
if abs(frequency[20] / 1k - 1) > 1e-6 or abs(frequency[40] / 100k - 1) > 1e-6
  echo "Error: the noise sweep missed its decade points"
end
let source_noise_10hz_pa = 1e12 * onoise_spectrum[0]
let source_noise_1khz_pa = 1e12 * onoise_spectrum[20]
let source_noise_100khz_pa = 1e12 * onoise_spectrum[40]
let source_beta_resistor_1khz_pa = 1e12 * sqrt(onoise_r.xdut.xbeta.xr.rbody[20]^2 + onoise_r.xdut.xbeta.xr.rhead[20]^2)
let source_vcm_resistor_1khz_pa = 1e12 * sqrt(onoise_r.xdut.xcross.xrvcm.rbody[20]^2 + onoise_r.xdut.xcross.xrvcm.rhead[20]^2)
let source_vcp_resistor_1khz_pa = 1e12 * sqrt(onoise_r.xdut.xcross.xrvcp.rbody[20]^2 + onoise_r.xdut.xcross.xrvcp.rhead[20]^2)
let source_vcn_resistor_1khz_pa = 1e12 * sqrt(onoise_r.xdut.xcross.xrvcn.rbody[20]^2 + onoise_r.xdut.xcross.xrvcn.rhead[20]^2)
print source_noise_10hz_pa source_noise_1khz_pa source_noise_100khz_pa
print source_beta_resistor_1khz_pa source_vcm_resistor_1khz_pa source_vcp_resistor_1khz_pa source_vcn_resistor_1khz_pa

* A poly resistor that makes no noise (zero or nan) voids the run, and so does a density or a
* total that reads zero or nan.
let densities = vector(7)
let densities[0] = source_beta_resistor_1khz_pa
let densities[1] = source_vcm_resistor_1khz_pa
let densities[2] = source_vcp_resistor_1khz_pa
let densities[3] = source_vcn_resistor_1khz_pa
let densities[4] = source_noise_10hz_pa
let densities[5] = source_noise_1khz_pa
let densities[6] = source_noise_100khz_pa
if vecmin(densities) > 0
else
  echo "Error: a res_high_po makes no noise at the source output, or a density reads zero or nan"
end
setplot noise4
let source_noise_total_na = 1e9 * onoise_total
let source_beta_resistor_total_na = 1e9 * sqrt(onoise_total_r.xdut.xbeta.xr.rbody^2 + onoise_total_r.xdut.xbeta.xr.rhead^2)
if source_noise_total_na > 0 and source_beta_resistor_total_na > 0
else
  echo "Error: the source noise totals are zero or nan"
end
print source_noise_total_na source_beta_resistor_total_na
.endc
.end
