* model check: every output of the whole macro at conditions between the fit's own points
.include header.spice
.include dut.spice
.include conditions.spice
.include loads.inc

.param vsink_set={vddh/2} vsrc_set={vddh/2}

* supplies through the 1 ohm of a board regulator
VCORE vcore 0 {vdd}
RCORE vcore VDD 1
VHIGH vhigh 0 {vddh}
RHIGH vhigh VDDH 1
VGND VSS 0 0

.control
set num_threads=1
set appendwrite
save i(vcore) i(vhigh) i(esk1) i(esk2) i(esk3) i(esk4) i(esr1) i(esr2) i(esr3) i(esr4)

* Each condition sets both supplies and the temperature, then every output setting moves all
* eight outputs at once. One operating point a line of macro_points.txt, conditions outer.
* The lists are longer than model/bench.py ever writes, and the bench counts the lines.
foreach k 1 2 3 4 5 6 7 8
  if $k <= conditions
    let core = core_$k
    let high = high_$k
    let celsius = temp_$k
    alter VCORE dc = $&core
    alter VHIGH dc = $&high
    option temp = $&celsius
    foreach j 1 2 3 4 5 6 7 8
      if $j <= points
        let sink = sink_{$k}_{$j}
        let source = source_{$k}_{$j}
        alter VSINKSET dc = $&sink
        alter VSRCSET dc = $&source
        op
        wrdata macro_points.txt i(vcore) i(vhigh) i(esk1) i(esk2) i(esk3) i(esk4) i(esr1) i(esr2) i(esr3) i(esr4)
      end
    end
  end
end
.endc
.end
