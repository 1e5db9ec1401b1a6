stoic-bias datasheet
====================

stoic-bias is a bias-distribution macro for SKY130. A beta-multiplier reference on the
1.8 V core makes one reference current, I_REF = 20 uA, and a mirror chain carries it into a
5 V domain. There, four sinks and four sources each deliver a copy of I_REF (ratio 1.000)
into nodes that may sit anywhere from 0.7 V off the output's own rail to 0.5 V off the
other. It was designed for the predriver stages of a high-voltage line or envelope-tracking
amplifier, whose bias nodes follow the output.

A second set of outputs (set B) has two sinks and two sources whose current is programmed by a
4-bit code each, I = k x I_REF / 4 for k = 0 to 15 (0 to 75 uA), over the same node ranges. An
enable input stops the whole macro. A small serial register (``stoic_bias_regs``, a digital block
on the core supply placed beside the macro) holds the sixteen code bits.

A plain cascode mirror loses accuracy there through channel-length modulation of its mirror
device. In stoic-bias each output branch has an OTA that drives its cascode gate, so that
the mirror device's drain is held at the reference device's drain voltage (about 0.3 V from
the rail) whatever the load does. Both devices then see the same V_GS and V_DS, and the
output's ratio to I_REF moves by a few ppm over the whole output range. The README has the
block diagram and the list of blocks.

Each OTA takes its tail bias from a line of its own, VTP for the sink OTAs and VTN for the
source OTAs. The cross-domain chain makes each line with a diode-connected unit that no mirror
device shares, fed by a cascoded unit of the other domain (10 uA from VDDH for the two). A
tail's drain moves with VDDH, and through its gate-drain capacitance it would put that ripple
on VGP or VGN, which every output shares. The sink OTAs' input pairs sit in an n-well on VWN,
which a stack of three diodes holds about 3.7 V above VSS at tt, so the pairs keep the body
effect that the OTA's output reach needs without taking VDDH ripple into XN and X. The source
cascode MCp is W=40 um, L=0.9 um in four fingers, in its own n-well on XS. The estimated wire
loads of the source-domain lines (VGP, XP, VCP and XS1 to XS4) are written to VDDH, because
those wires are to be routed over an n-well on VDDH.

Every figure below names the run that made it and says whether it comes from the
transistors on their schematic, from the drawn cells' extraction, or from the model. All
errors are untrimmed. The supply rejection, crosstalk and output capacitance tables and the
supply rejection plot were made on the circuit described above, by
``python3 benches/datasheet.py --benches supply_rejection crosstalk output_capacitance``.
The electrical characteristics, the absolute maximum ratings, the comparison table and the
other plots come from ``signoff run`` on every configuration in ``signoff/`` (``make signoff``,
the same runs that CI makes, each SIGNOFF PASS, 2026-12-23), from ``make datasheet`` at commit
abf6193 and from ``make sweeps``. Those runs were made before the OTA tail lines, the sink OTAs'
n-well on VWN, the source-domain wire loads to VDDH and the narrower source cascode, and before
set B was added, whose references, OTAs and lines add 91 uA of quiescent current at tt (243.2 uA
in all with set B at k = 4, in set B's characteristics below). They have not been repeated
since. Each generated table names its runs in its first line.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Domain
     - Direction
     - Function
   * - VDD
     - core
     - supply
     - core supply, 1.62 to 1.98 V (reference, master array)
   * - VDDH
     - high
     - supply
     - high supply, 4.5 to 5.5 V (cross-domain chain, output branches)
   * - VSS
     - both
     - ground
     - common ground and substrate of both domains
   * - SINK1 to SINK4
     - high
     - current into the pin
     - 20 uA sinks, node from 0.7 V to VDDH - 0.5 V
   * - SRC1 to SRC4
     - high
     - current out of the pin
     - 20 uA sources, node from 0.5 V to VDDH - 0.7 V
   * - PSINK1, PSINK2
     - high
     - current into the pin
     - set B sinks, k x 5 uA, node from 0.7 V to VDDH - 0.5 V
   * - PSRC1, PSRC2
     - high
     - current out of the pin
     - set B sources, k x 5 uA, node from 0.5 V to VDDH - 0.7 V
   * - PCODE0 to PCODE15
     - core
     - 1.8 V CMOS input
     - set B codes, 4 bits an output, LSB first: PSINK1 [3:0], PSINK2 [7:4], PSRC1 [11:8],
       PSRC2 [15:12]
   * - EN
     - core
     - 1.8 V CMOS input
     - high: running; low: the reference and every output stopped

The register's pins, on the core supply:

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - SCK
     - input
     - serial clock, SPI mode 0 (idle low, data sampled on the rising edge)
   * - SDI
     - input
     - serial data, MSB first
   * - CSB
     - input
     - frame select, active low
   * - SDO
     - output
     - read-back of the code held before the frame, changing on the falling SCK
   * - RSTN
     - input
     - asynchronous reset, active low: k = 4 on every set B output (PCODE 0x4444)
   * - PCODE[15:0]
     - output
     - to the macro's PCODE pins

The macro has no trim. Each output is meant for the bias node of one
predriver stage, and the benches drive each one through 1 k of source resistance with 2 pF
on the node. A larger capacitance on an output was not run and moves the bootstrap loop's
output pole, so the phase margin figures below hold for 2 pF.

Using the macro
---------------

Connect each output straight to the node that it biases, with no series element. A sink
takes its 20 uA from the node as long as the node stays between 0.7 V and VDDH - 0.5 V,
and a source delivers its 20 uA into a node between 0.5 V and VDDH - 0.7 V. Below the
compliance point near its own rail an output leaves regulation smoothly (see the compliance
figures and the plot of current against output voltage). An unused sink can be tied to
VDDH and an unused source to VSS, where each stays in regulation (the overdrive run holds
each pin 0.3 V past the other rail, and its current does not change). A floating output
was not run.

Either supply may come up first. The outputs settle within a few microseconds of the later
supply (see start-up and sequencing below). With the high supply at 0 V the core supply still
draws its share of the quiescent current, and with the core supply at 0 V the high supply
draws only leakage (the absent-supply figures below).

Set B is programmed through the register. A frame is CSB low, exactly 16 rising SCK edges with
the new code on SDI, MSB first (PSRC2's bit 3 first, PSINK1's bit 0 last), and CSB high again.
The code takes effect at the rising CSB, and a frame of any other length changes nothing. While
the frame shifts in, SDO shifts out the code held before it. After reset every set B output runs
at k = 4 (20 uA). A code step moves the stepped output to within 1% of its new current in under
3 us, and moves the other set B output of the same polarity by a few percent for a
microsecond or two on the arrays' schematics (see set B's characteristics below). With the drawn
arrays extracted it moves that output by far more than 5%, so the step row fails on the drawn
arrays. k = 0 turns an output off (a few nA at most). The mixed-signal bench drives the
register's RTL at 10 MHz.

The register is a sky130hd block of 2084 um2 of cells in an 80 um square (``rtl/flow.sh``). After
place and route it meets SCK at 20 MHz with 10.8 ns of setup slack at the slow corner
(ss_100C_1v60) and 0.128 ns of hold slack at the fast corner (ff_n40C_1v95), for a controller that
drives SDI and CSB within 10 ns of its falling SCK and samples SDO at its rising SCK with 10 ns of
setup. RSTN reaches PCODE 2.52 ns after it falls at the slow corner and 0.82 ns at the fast one
(``register_flow`` and an OpenSTA run of the routed block with its clear arcs enabled, at commit
b7bfbbf).

EN low stops the reference and pulls every 5 V gate line to its rail, so each output falls to a
few nA and the macro draws about 0.02 uA at tt (1 uA at the hot fast corner, mostly core
leakage). When EN rises the existing start-up branch restarts the reference, and every output is
back within 1% of its current in at most 10 us. EN and the codes may be driven before the high
supply is up. With VDD absent and VDDH present, every level shifter holds its 5 V output low, so
the set B switches stay off and the outputs draw at most a few nA.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Least
     - Greatest
   * - Core supply VDD
     - 1.62 V
     - 1.98 V
   * - High supply VDDH
     - 4.5 V
     - 5.5 V
   * - Temperature
     - -40 C
     - 125 C
   * - Sink node voltage, in regulation
     - 0.7 V
     - VDDH - 0.5 V
   * - Source node voltage, in regulation
     - 0.5 V
     - VDDH - 0.7 V
   * - Capacitance on an output node
     -
     - 2 pF (the only load run)

Absolute maximum ratings
------------------------

Every output must stay between VSS - 0.3 V and VDDH + 0.3 V, and this holds while the high
supply is off too, when it means between -0.3 V and +0.3 V. Past its own rail (below VSS for a
sink, above VDDH for a source) an output conducts backwards through its output stack, and the
node that drives it there must take that current. At the rating it reaches 237 uA out of a sink
and 170 uA into a source (sf_cold), against 20 uA of output current. Already 0.1 V past the
rail it is 26 to 46 uA, so the reverse current stays below the regulated 20 uA only within less
than 0.1 V of the rail. Past the other rail an output keeps its regulated current, and with the
high supply off every pin draws under 0.1 uA inside the rating. Beyond the rating the
reverse current keeps growing, and with the high supply off a drain junction conducts: with VDDH
at 0 V and the four source outputs held at 2.5 V through 1 k, 2.8 mA flows from them into VDDH at
tt (``absent_supply`` in ``make typical`` at commit 3b4847e), and only the loads limit it.

.. include:: absolute_maximum.rst

The supplies were not simulated above 1.98 V (VDD) and 5.5 V (VDDH), the upper ends of the
operating range. The 5 V devices (nfet_g5v0d10v5, pfet_g5v0d10v5) carry the high domain and
the 1.8 V devices (nfet_01v8, pfet_01v8) the core.

Electrical characteristics
--------------------------

Least, typical (tt) and greatest values over the five corners (tt, ss_cold, ff_hot,
sf_cold, fs_hot) unless a row names fewer. The corners pair each process corner with its
supplies, temperature and passives as in the specification's limits file: tt is 1.8 V,
5.0 V, 27 C. Mismatch is 30 fixed-seed samples at tt and ss_cold.

.. include:: characteristics.rst

The output current noise density is an estimate from ngspice's ``.noise``, a small-signal
analysis around the operating point. The run checks that the reference's poly resistor
contributes noise, because a resistor model without noise would make the estimate low.

Set B characteristics
~~~~~~~~~~~~~~~~~~~~~

From ``.ci/run`` at commit 2ec4de9 (``signoff run signoff/stoic_bias.toml`` and
``signoff/diagnostics.toml``), set B, the reference and the cross-domain chain on their
schematics and set A's drawn cells extracted; set B's arrays are drawn but simulated here from
their schematics, and its branches and reference are not drawn. Least, typical (tt) and
greatest over the five corners, each against k/4 of I_REF with the node at mid-domain unless the
row says otherwise. The DNL and sigma rows are 30 fixed-seed mismatch samples at tt and ss_cold.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Least
     - tt
     - Greatest
     - Unit
   * - Sink error, k = 1 / 4 / 15
     - -0.035 / -0.042 / -0.050
     - +0.021 / +0.014 / +0.007
     - +0.075 / +0.055 / +0.039
     - %
   * - Source error, k = 1 / 4 / 15
     - +0.036 / +0.030 / +0.017
     - +0.042 / +0.038 / +0.033
     - +0.065 / +0.060 / +0.054
     - %
   * - Shift over the output range, sinks, worst of k = 1, 4, 15
     - 0.00031
     - 0.00052
     - 0.0013
     - %
   * - Shift over the output range, sources, worst of k = 1, 4, 15
     - 0.0012
     - 0.0022
     - 0.0064
     - %
   * - Output current at k = 0
     - 0.0038
     - 0.0063
     - 1.18
     - nA
   * - Loop phase margin, k = 1, 4, 15, 2 pF
     - 67.4
     - 70.7
     - 74.4
     - deg
   * - DNL at every code step, worst sample
     -
     - 0.052
     - 0.067
     - LSB
   * - Branch-to-branch sigma at k = 1, sinks / sources
     -
     - 0.70 / 0.49
     - 0.97 / 0.63
     - %
   * - Branch-to-branch sigma at k = 4, sinks / sources
     -
     - 0.33 / 0.32
     - 0.46 / 0.41
     - %
   * - Settling to 1% after a code step (1 to 15, 15 to 0, 0 to 15, 15 to 1)
     - 1.74
     - 2.07
     - 2.86
     - us
   * - Other set B output of the same polarity during a step, peak (arrays' schematics; fails
       with the drawn arrays extracted)
     - 1.66
     - 2.22
     - 3.18
     - %
   * - Set A during a set B step, peak
     - 0.100
     - 0.140
     - 0.172
     - %
   * - Set A from 5 us after a set B step
     - 0.000009
     - 0.000024
     - 0.000040
     - %
   * - Supply current with EN low
     - 0.017
     - 0.023
     - 1.03
     - uA
   * - Every output within 1% after EN rises
     - 6.13
     - 7.51
     - 9.62
     - us
   * - Quiescent current, both supplies, set B at k = 4
     -
     - 243.2
     -
     - uA
   * - Register frame to PSINK1 within 1% (k = 4 to 15), RTL in ngspice
     -
     - 1.05
     -
     - us

Plain cascode comparison
------------------------

To record what the bootstrap buys, a plain cascode distribution of about equal gate area and
equal quiescent current runs on the same benches at the same corners
(``signoff/plain_cascode.toml``, every row a stretch row that gates nothing). It keeps the
reference, the master array, the cross-domain chain and each branch's mirror device (M1, M1p)
unchanged, since each ratio rests on M1 matching its domain's reference unit. Each output branch
is M1 under a cascode whose gate comes from a bias generator (``plain_bias``) shared by all eight
branches. The plain branches have no OTA and wider cascodes: 1900 um2 of gate per sink and
3600 um2 per source, mirror device included. In the bootstrapped design the mirror devices
(1600 um2 and 3200 um2) sit in the two mirror arrays and each branch holds its OTA and cascode
(1086 um2 per sink, 661 um2 per source), so an output has 2686 um2 (sink) or 3861 um2 (source).
The arrays' end dummies add 800 um2 and 1600 um2. The plain design's shared bias generator holds
another 6325 um2, so it has 48923 um2 of gate against 49186 um2 (``python3 sizing/area.py``).
Both totals include the cross-domain chain with its tail and n-well lines, which the plain
design carries unused. The comparison table below is from the runs before the change, so its
gate areas are those of the old circuit (45961 and 46656 um2).

The table names the netlist of each column. The bootstrapped columns come from the runs with
every drawn cell extracted, the plain columns from the schematic of every block. A drawn plain design would need its own layout, DRC, LVS and extraction for a comparison
only, which is not cheap, so it was not made. The extraction is capacitance only, so it changes
the DC rows on which the comparison rests (ratio shift, ratio error, output resistance) little.

.. include:: comparison.rst

The bootstrap buys 40 to 120 times less ratio shift over the output range at the same area
and current, and 0.03% (sources) to 0.09% (sinks) less systematic error at tt. Its output
resistance at mid-domain is about 77 Gohm for a sink against 0.68 Gohm for the plain cascode
at tt. Mismatch is the
same within the spread of 30 samples, because both designs use the same mirror devices. Note
that the plain cascode also meets every limit of the specification at these corners on its
schematic, so the comparison records a margin, not a rescue.

Supply rejection
----------------

A supply ripple reaches the outputs through the mirror chain and, at high frequency, through
the capacitance of the output stacks. The supply rejection bench runs ``.ac`` on the whole macro
with 1 V of ripple on one supply at a time and reads the small-signal current into every output
through a meter at its pin, with every output at mid-domain. The table gives sink 1 and source 1
on both supplies at 1 kHz and 10 MHz, and the largest of each bank of four on VDDH at 10 kHz,
100 kHz and 1 MHz, where the project's own rows judge the bootstrapped design. The bootstrapped
figures come from the macro with every drawn cell extracted and the reference and the
cross-domain chain on their schematics, and the plain figures from the plain design's
schematic. Both were run at tt, and the bootstrapped design at the other four corners too.

At 1 kHz the VDD ripple is the larger term on both designs alike, because the reference itself
follows VDD (about 1.1%/V at tt). The bootstraps do not change it. The VDDH term rises by about
20 dB a decade from about 10 kHz. The bootstrapped banks meet their rows at tt, with 0.090 uA/V
(sinks) and 0.070 uA/V (sources) at 100 kHz and 0.77 and 0.52 uA/V at 1 MHz. Over the five
corners they read at most 0.094 and 0.073 uA/V at 100 kHz and 0.85 and 0.55 uA/V at 1 MHz.

Both designs share the cross-domain chain, whose VGP, XP and VCP lines carry the same
estimated wire loads to VDDH, and the plain design's own source-domain bias line VBP is
written the same way, so the two are compared like for like. From 10 kHz to 1 MHz the plain
cascode reads lower on the sinks, by a factor of 6.3 at 100 kHz (0.014 against 0.090 uA/V) and
5.1 at 1 MHz (0.15 against 0.77 uA/V). Its sources read 21% lower at 100 kHz, and 6% higher at
1 MHz and 13% higher at 10 kHz. At 10 MHz the bootstrapped outputs read lower, with 2.8 uA/V
(sink 1) and 3.0 uA/V (source 1) against 4.1 and 6.0 uA/V.

.. include:: supply_rejection.rst

Moving outputs
--------------

Two more benches show what one output does to the others and what each output presents to its
node. Each was run on the macro with every drawn cell extracted and the reference and the
cross-domain chain on their schematics, and on the plain design's schematic. The columns of
each table name their view.

The crosstalk bench moves the loads of sink 1 and source 1 from mid-domain to 0.1 V from their
own rails in 100 ns, holds them there for 20 us and moves them back, and reads the other six
outputs through meters at their pins. The bootstrapped design was run at the five corners and
the plain design at tt and ss_cold. The project's own limit of 2% on the largest change of an
in-range output is not met. The bootstrapped outputs move by 15.5% (ff_hot) to 20.1%
(ss_cold), and the plain outputs by 38.1% at tt and 53.7% at ss_cold. In both designs the
largest change is on the sinks. Every in-range output is back within 0.1% at most 0.95 us
after either edge (fs_hot), which meets the limit of 2 us, and the plain design settles in
about the same time.

.. include:: crosstalk.rst

The output capacitance bench holds one pin at a time at mid-domain with a source in place of
its load, leaves the other pins on their loads, and reads Im(I/V) / 2 pi f at 100 kHz and
1 MHz. At tt every bootstrapped sink reads 22.6 fF and every source 14.4 fF at 1 MHz, both
within the project's 25 fF. The plain design reads 46.6 fF on its sinks and 21.2 fF on its
sources.

.. include:: output_capacitance.rst

Model
-----

``model/stoic_bias.va`` is a Verilog-A model of the whole macro with the same pins, fitted
at each corner from block simulations and compared with the whole macro on transistors at
supplies, temperatures and output voltages between the fitted points. It holds from each
output's own rail to 0.3 V past the other rail, and says nothing about an output driven past its
own rail. ``doc/model.rst`` gives its equations and fit, and ``doc/model_sweeps.rst`` the
long sweeps made on it over supply, temperature and load.

Plots
-----

``doc/plots.py`` (``make plots``) draws these from the runs named in each caption.

.. figure:: output_iv.png

   Output current against output voltage at tt, sink 1 and source 1 with every drawn cell extracted,
   across the whole domain and as the change from mid-domain inside the specified range
   (``make datasheet``, compliance).

.. figure:: plain_iv.png

   The same change from mid-domain for the bootstrapped outputs and the plain cascode
   comparison at tt (``make datasheet``, compliance on ``benches/datasheet.toml`` and on
   ``benches/datasheet_plain.toml``).

.. figure:: supply_rejection.png

   Small-signal output current per volt of ripple on VDDH and on VDD at tt, sink 1 and source 1
   of the bootstrapped design with the drawn cells extracted and of the plain cascode on its
   schematic (``benches/datasheet.py``, supply_rejection on ``benches/datasheet.toml`` and on
   ``benches/datasheet_plain.toml``).

.. figure:: model_sweeps.png

   Model figures: output current against temperature, VDDH and VDD, each with the parameter set
   fitted at its corner (``make sweeps``).

.. figure:: startup.png

   Start-up with both supplies ramped from 0 V in 10 us at tt, I_REF and all eight outputs
   (``make datasheet``, startup_wave).

.. figure:: loop_gain.png

   Loop gain and phase of sink 1 and source 1 at mid-domain with 2 pF on every output, tt
   (``make datasheet``, loop_wave).

.. figure:: set_b_code.png

   Set B's current against code at the five corners, PSINK1 and PSRC1 with every set B output at
   the same code and its node at mid-domain, and each code's error against k/4 of I_REF, set B on
   its schematic (``python3 benches/datasheet.py --benches prog_code`` at commit 5ad0ada).

.. figure:: mismatch.png

   Branch-to-branch deviation of every output over 30 fixed-seed samples at tt and ss_cold
   (``make datasheet``, mismatch with 30 samples).

Layout
------

The master array, the two mirror arrays, both output branches and the level shifter are drawn by
``layout/core.py`` and signed off from their extraction (``signoff/master_array.toml``,
``signoff/sink_mirror.toml``, ``signoff/source_mirror.toml``, ``signoff/sink_branch.toml``,
``signoff/source_branch.toml``, ``signoff/level_up.toml``). The README shows the cells and their
areas. The reference, the cross-domain chain, set B's arrays and branches and the top level are
not drawn yet, so no total area is given for the
macro. The gate areas in the
comparison table compare the two designs.
