* output_capacitance: small-signal capacitance of each output pin at mid-domain, 100 kHz and 1 MHz
.include ../netlist/stoic_bias.spice
.include setb.inc

.param vsink_set={vddh/2} vsrc_set={vddh/2}

* supplies through the 1 ohm of a board regulator
VCORE vcore 0 {vdd}
RCORE vcore VDD 1
VHIGH vhigh 0 {vddh}
RHIGH vhigh VDDH 1
VGND VSS 0 0

xdut VDD VDDH VSS SINK1 SINK2 SINK3 SINK4 SOURCE1 SOURCE2 SOURCE3 SOURCE4 PSINK1 PSINK2 PSRC1 PSRC2 EN PCODE0 PCODE1 PCODE2 PCODE3 PCODE4 PCODE5 PCODE6 PCODE7 PCODE8 PCODE9 PCODE10 PCODE11 PCODE12 PCODE13 PCODE14 PCODE15 stoic_bias_a

* loads and drives
* Every pin has the 1 k and 2 pF of loads.inc and a meter between them and the pin. A drive
* source at mid-domain hangs on each load node through 1 Tohm, cut to 1 milliohm for the pin
* under test, so that its source holds the pin in place of the load and the meter reads the
* pin current alone.
VSINKSET sinkset 0 {vsink_set}
VSRCSET srcset 0 {vsrc_set}

ESK1 nsk1 0 sinkset 0 1
RSK1 nsk1 lsink1 1k
CSK1 lsink1 0 2p
VMSINK1 lsink1 SINK1 0
VDSINK1 dsink1 0 DC {vsink_set} AC 0
RDSINK1 dsink1 lsink1 1e12
ESK2 nsk2 0 sinkset 0 1
RSK2 nsk2 lsink2 1k
CSK2 lsink2 0 2p
VMSINK2 lsink2 SINK2 0
VDSINK2 dsink2 0 DC {vsink_set} AC 0
RDSINK2 dsink2 lsink2 1e12
ESK3 nsk3 0 sinkset 0 1
RSK3 nsk3 lsink3 1k
CSK3 lsink3 0 2p
VMSINK3 lsink3 SINK3 0
VDSINK3 dsink3 0 DC {vsink_set} AC 0
RDSINK3 dsink3 lsink3 1e12
ESK4 nsk4 0 sinkset 0 1
RSK4 nsk4 lsink4 1k
CSK4 lsink4 0 2p
VMSINK4 lsink4 SINK4 0
VDSINK4 dsink4 0 DC {vsink_set} AC 0
RDSINK4 dsink4 lsink4 1e12

ESR1 nsr1 0 srcset 0 1
RSR1 nsr1 lsource1 1k
CSR1 lsource1 0 2p
VMSOURCE1 lsource1 SOURCE1 0
VDSOURCE1 dsource1 0 DC {vsrc_set} AC 0
RDSOURCE1 dsource1 lsource1 1e12
ESR2 nsr2 0 srcset 0 1
RSR2 nsr2 lsource2 1k
CSR2 lsource2 0 2p
VMSOURCE2 lsource2 SOURCE2 0
VDSOURCE2 dsource2 0 DC {vsrc_set} AC 0
RDSOURCE2 dsource2 lsource2 1e12
ESR3 nsr3 0 srcset 0 1
RSR3 nsr3 lsource3 1k
CSR3 lsource3 0 2p
VMSOURCE3 lsource3 SOURCE3 0
VDSOURCE3 dsource3 0 DC {vsrc_set} AC 0
RDSOURCE3 dsource3 lsource3 1e12
ESR4 nsr4 0 srcset 0 1
RSR4 nsr4 lsource4 1k
CSR4 lsource4 0 2p
VMSOURCE4 lsource4 SOURCE4 0
VDSOURCE4 dsource4 0 DC {vsrc_set} AC 0
RDSOURCE4 dsource4 lsource4 1e12

* calibration: a known 10 fF on a spare node, loaded, driven and read like a pin
ECAL ncal 0 srcset 0 1
RCAL ncal lcal 1k
CCALLOAD lcal 0 2p
VMCAL lcal cal 0
VDCAL dcal 0 DC {vsrc_set} AC 0
RDCAL dcal lcal 1e12
CCAL cal 0 10f

.control
save SINK1 SINK2 SINK3 SINK4 SOURCE1 SOURCE2 SOURCE3 SOURCE4 cal i(vmsink1) i(vmsink2) i(vmsink3) i(vmsink4) i(vmsource1) i(vmsource2) i(vmsource3) i(vmsource4) i(vmcal)

* The meter's current flows into the pin, so Im(I / V) over 2 pi f reads positive for a capacitor.
foreach bank sink source
  set most_100khz = -1e3
  set most_1mhz = -1e3
  foreach number 1 2 3 4
    set pin = "$bank$number"
    alter rd{$pin} = 1e-3
    alter @vd{$pin}[acmag] = 1
    ac dec 1 100k 1meg
    if length(frequency) <> 2
      echo "Error: the sweep for $pin does not hold exactly two points"
    end
    if abs(real(frequency[0]) / 1e5 - 1) > 1e-9 or abs(real(frequency[1]) / 1e6 - 1) > 1e-9
      echo "Error: the sweep for $pin is not on 100 kHz and 1 MHz"
    end
    let cap_ff = 1e15 * imag(i(vm{$pin}) / v({$pin})) / (2 * pi * real(frequency))
    let {$pin}_cap_100khz_ff = cap_ff[0]
    let {$pin}_cap_1mhz_ff = cap_ff[1]
    print {$pin}_cap_100khz_ff {$pin}_cap_1mhz_ff
    let at_100khz = cap_ff[0]
    let at_1mhz = cap_ff[1]
    if at_100khz > $most_100khz
      set most_100khz = "$&at_100khz"
    end
    if at_1mhz > $most_1mhz
      set most_1mhz = "$&at_1mhz"
    end
    alter rd{$pin} = 1e12
    alter @vd{$pin}[acmag] = 0
  end
  let {$bank}_cap_100khz_ff = $most_100khz
  let {$bank}_cap_1mhz_ff = $most_1mhz
  print {$bank}_cap_100khz_ff {$bank}_cap_1mhz_ff
end

* calibration
alter rdcal = 1e-3
alter @vdcal[acmag] = 1
ac dec 1 100k 1meg
if length(frequency) <> 2 or abs(real(frequency[0]) / 1e5 - 1) > 1e-9 or abs(real(frequency[1]) / 1e6 - 1) > 1e-9
  echo "Error: the calibration sweep is not on 100 kHz and 1 MHz alone"
end
let cap_ff = 1e15 * imag(i(vmcal) / v(cal)) / (2 * pi * real(frequency))
let cal_cap_ff = cap_ff[1]
let cal_cap_100khz_ff = cap_ff[0]
print cal_cap_ff cal_cap_100khz_ff
if abs(cal_cap_ff / 10 - 1) > 0.01 or abs(cal_cap_100khz_ff / 10 - 1) > 0.01
  echo "Error: the 10 fF calibration capacitor does not read within 1%"
end
.endc
.end
