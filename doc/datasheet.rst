stoic-bias datasheet
====================

stoic-bias is a bias-distribution macro for SKY130. A beta-multiplier reference on the
1.8 V core makes one reference current, I_REF = 20 uA, and a mirror chain carries it into a
5 V domain. There, four sinks and four sources each deliver a copy of I_REF (ratio 1.000)
into nodes that may sit anywhere from 0.7 V off the output's own rail to 0.5 V off the
other. It was designed for the predriver stages of a high-voltage line or envelope-tracking
amplifier, whose bias nodes follow the output.

A plain cascode mirror loses accuracy there through channel-length modulation of its mirror
device. In stoic-bias each output branch has an OTA that drives its cascode gate, so that
the mirror device's drain is held at the reference device's drain voltage (about 0.3 V from
the rail) whatever the load does. Both devices then see the same V_GS and V_DS, and the
output's ratio to I_REF moves by a few ppm over the whole output range. The README has the
block diagram and the list of blocks.

Every figure below names the run that made it and says whether it comes from the
transistors on their schematic, from the drawn cells' extraction, or from the model. All
errors are untrimmed. The generated tables and plots come from one CI run (``.ci/run`` on a
fresh clone at commit ba78a9d, 2026-12-23, every configuration SIGNOFF PASS), and from
``make datasheet`` and ``make sweeps`` at the same commit.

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

The macro has no enable and no trim. Each output is meant for the bias node of one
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
each output 0.3 V past the other rail, and its current does not change). A floating output
was not run.

Either supply may come up first. The outputs settle within a few microseconds of the later
supply (see start-up and sequencing below). With the high supply at 0 V the core supply still
draws its share of the quiescent current, and with the core supply at 0 V the high supply
draws only leakage (the absent-supply figures below).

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
supply is off too, when it means between -0.3 V and +0.3 V. Beyond that a drain junction
conducts. With VDDH at 0 V and a source output held at 2.5 V through 1 k, the source
cascode's drain junction draws 0.91 mA into VDDH at tt, and only the load limits it. Inside
the rating the currents stay small, as the overdrive run shows:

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

Plain cascode comparison
------------------------

To record what the bootstrap buys, a plain cascode distribution of equal area and current
runs on the same benches at the same corners (``signoff/plain_cascode.toml``, every row a
stretch row that gates nothing). It keeps the reference and the cross-domain chain, and each
output branch is a cascoded mirror whose cascode gate comes from a fixed bias stack. The
OTA's gate area and tail current went to the branch's mirror and bias devices.

.. include:: comparison.rst

The bootstrap buys 50 to 170 times less ratio shift over the output range at the same area
and current, and about 0.03% less systematic error. Its output resistance at mid-domain is
about 100 Gohm for a sink against 0.65 Gohm for the plain cascode at tt. Mismatch is the
same within the spread of 30 samples, because both designs use the same mirror devices. Note
that the plain cascode also meets every limit of the specification at these corners on its
schematic, so the comparison records a margin, not a rescue.

Model
-----

``model/stoic_bias.va`` is a Verilog-A model of the whole macro with the same pins, fitted
at each corner from block simulations and compared with the transistors on every output over
its range. ``doc/model.rst`` gives its equations and fit, and ``doc/model_sweeps.rst`` the
long sweeps made on it over supply, temperature and load.

Plots
-----

``doc/plots.py`` (``make plots``) draws these from the runs named in each caption.

.. figure:: output_iv.png

   Output current against output voltage at tt, the extracted sink 1 and the schematic source 1,
   across the whole domain and as the change from mid-domain inside the specified range
   (``make datasheet``, compliance).

.. figure:: plain_iv.png

   The same change from mid-domain for the bootstrapped outputs and the plain cascode
   comparison at tt (``make datasheet``, compliance on ``benches/datasheet.toml`` and on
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

.. figure:: mismatch.png

   Branch-to-branch deviation of every output over 30 fixed-seed samples at tt and ss_cold
   (``make datasheet``, mismatch with 30 samples).

Layout
------

The master array and the sink branch are drawn by ``layout/core.py`` and signed off from
their extraction (``signoff/master_array.toml``, ``signoff/sink_branch.toml``). The README
shows the cells and their areas. The reference, the cross-domain chain and the source
branches are not drawn yet, so no total area is given for the macro. The gate areas in the
comparison table compare the two designs.
