Behavioural model
=================

``model/stoic_bias.va`` is a Verilog-A model of the whole macro, with the same ports as the
``stoic_bias`` subcircuit (VDD VDDH VSS SINK1..4 SRC1..4). It carries the long sweeps over
supply, temperature and load that are too slow on transistors, and it is what a system
simulation of the predriver should instantiate. It is static: it has no capacitance, no
noise, no mismatch and no settling, so start-up, stability and matching come from the
transistor benches.

Equations
---------

Every output current is the reference current times a bank ratio, and every term is a
factor close to one around the conditions at which the set was fitted (core supply
``core_nominal``, high supply ``high_nominal``, temperature ``temp_nominal``). With
dV = V(VDD) - core_nominal, dH = V(VDDH) - high_nominal and dT = T - temp_nominal:

.. code-block:: text

   I_REF  = reference_current (1 + reference_core_slope dV + reference_core_curve dV^2)
            (1 + reference_tc1 dT + reference_tc2 dT^2 + reference_tc3 dT^3)
            on(V(VDD), core_on, core_on_width)

   I_SINK = I_REF sink_ratio (1 + sink_high_slope dH + sink_high_curve dH^2)
            (1 + sink_core_slope dV) (1 + sink_tc1 dT + sink_tc2 dT^2)
            on(V(VDDH), high_on, high_on_width)
            (1 + sink_slope (u - sink_mid)) compliance(u, sink_knee, sink_sharpness)

where u is the output's distance from its own rail (V(SINK) - V(VSS) for a sink, V(VDDH) -
V(SRC) for a source, with the same terms under ``source_``). The two shaping functions are

.. code-block:: text

   compliance(u, k, n) = sign(u) tanh(|u / k|^n)^(1/n)
   on(v, t, w)         = (1 + tanh((v - t) / 2w)) / 2

The compliance term is linear in u near the rail, where the branch leaves saturation, and
reaches one within a few knees, so inside the output range the line in u alone is left. It is
zero at u = 0, where the transistors carry no current either, because the whole output stack
then sits between two nodes at the same voltage. The term is odd in u only so that the model
stays smooth for a simulator that steps past the rail. It is not a model of the reverse
current there (see the valid range below). The supply currents are ``core_quiescent`` from VDD and ``high_quiescent`` from
VDDH, both scaled with I_REF, plus the four source currents, which VDDH delivers. Only
continuous-time functions are used, because OpenVAF compiles cross, timer, transition,
idtmod and absdelay without error and gets them wrong.

Fit
---

The ``model`` bench of ``signoff/stoic_bias.toml`` (``model/bench.py``) fits one parameter
set at each corner from three block simulations through signoff's netlist, so the master
array and the sink branch come from their extraction. The three decks run side by side, each in
a folder of its own, and without ngspice's HSPICE compatibility mode, which made them four times
slower (Design failures, Block decks fifteen times slower under signoff). The comparison with the
macro keeps signoff's start-up file:

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Sweeps
     - Parameters
   * - ``model/decks/reference.sp``
     - beta reference into the master array and the cross-domain chain
     - VDD, VDDH, temperature, core turn-on
     - ``reference_*``, ``core_on*``, ``core_quiescent``
   * - ``model/decks/sink.sp``
     - the same chain with one sink branch and its predriver load
     - output voltage, VDDH, VDD, temperature, high-supply turn-on
     - ``sink_*``, ``high_on*``, part of ``high_quiescent``
   * - ``model/decks/source.sp``
     - the same chain with one source branch
     - as for the sink, the output counted down from VDDH
     - ``source_*``, part of ``high_quiescent``

I_REF is read as the current of the beta reference's output port and each branch's
current at its own port, because the extracted cells' devices are renumbered. The bank
ratio is a straight line through the flat part of the output sweep (0.5 V from the own rail
to 0.3 V from the other), and the knee and sharpness come from the roll-off below 0.5 V.
The two are fitted in turns, each with the other held, so that the shape of the roll-off
cannot tilt the line inside the range. The supply and temperature terms are polynomials
through the operating point at the corner, so the model gives exactly that point back.

Comparison with the macro
-------------------------

The bench then compiles the model with OpenVAF into the run folder and runs it and the whole
macro on transistors through the same deck (``model/decks/macro.sp``), at points that the fit
never simulated. ``model/conditions.py`` reads the sweeps of the three fit decks and places three
combinations of core supply, high supply and temperature near the corner. Each quantity sits at
a midpoint between two neighbouring fitted values, at least a third of a sweep step from any
fitted value and inside the specification's ranges, and the k-th combination takes the k-th
nearest midpoint of each quantity. At each combination five settings move all eight outputs at
once. The sink nodes cross their range from 0.75 V to near VDDH - 0.5 V, and the source nodes
follow 0.25 V lower, so that both banks cross their ranges together and every setting falls
between the fit's output points for both banks. The outputs see the predriver loads of every
bench (``benches/loads.inc``). For example, at tt the combinations are:

.. list-table::
   :header-rows: 1

   * - VDD
     - VDDH
     - Temperature
     - Sink nodes
     - Source nodes
   * - 1.76 V
     - 4.95 V
     - 12.5 C
     - 0.75, 1.65, 2.55, 3.55, 4.45 V
     - 0.5, 1.4, 2.3, 3.3, 4.2 V
   * - 1.84 V
     - 5.05 V
     - 42.5 C
     - 0.75, 1.75, 2.65, 3.55, 4.55 V
     - 0.5, 1.5, 2.4, 3.3, 4.3 V
   * - 1.72 V
     - 4.85 V
     - -2.5 C
     - 0.75, 1.65, 2.55, 3.45, 4.35 V
     - 0.5, 1.4, 2.3, 3.2, 4.1 V

The bench prints the combinations it compared and the worst point, and
``tests/test_model_conditions.py`` fails if any supply, temperature or output setting of the
comparison at any of the five corners lies on a value of the fit decks.

``iout_error_pct`` is the largest \|I_model - I_transistor\| / \|I_transistor\| over the eight
outputs and the fifteen points. It measures how well the model interpolates between its fitted
points: the supply and temperature polynomials away from their sweep points, the cross terms
that a product of one-variable terms leaves out (each sweep of the fit moves one quantity with
the others at the corner), and the difference between the one branch of each kind that the fit
simulates and the eight loaded branches of the macro. It does not cover conditions far from a
corner, which only the fit's polynomials reach. The locked model_agreement row holds it to 0.5%
at every corner. The bench also prints the fit's own residual inside the range for each bank and
``iq_error_pct``, the model's quiescent current against the transistors' at the same points.

.. list-table::
   :header-rows: 1

   * - Corner
     - iout_error_pct
     - Worst point
     - iq_error_pct
   * - tt
     - 0.048%
     - SINK1 at 1.72 V, 4.85 V, -2.5 C, node 0.75 V
     - 0.16%
   * - ss_cold
     - 0.041%
     - SINK1 at 1.68 V, 4.65 V, -17.5 C, node 0.75 V
     - 0.14%
   * - ff_hot
     - 0.068%
     - SINK1 at 1.92 V, 5.35 V, 102.5 C, node 0.75 V
     - 0.27%
   * - sf_cold
     - 0.047%
     - SINK1 at 1.68 V, 4.65 V, -17.5 C, node 0.75 V
     - 0.12%
   * - fs_hot
     - 0.044%
     - SINK1 at 1.68 V, 4.65 V, 102.5 C, node 0.75 V
     - 0.19%

These come from the model bench of ``signoff run signoff/stoic_bias.toml`` in ``.ci/run`` on a
fresh clone at commit 96ea609, with the master array, both mirror arrays and both branches
extracted and the reference and the cross-domain chain on their schematics.

With SINK4 and SRC4 swapped in the top level, as the planted fault
``tests/faults/outputs_swapped.patch`` does, signoff's faults check read 200.07% to 200.11% over
the five corners in an earlier run, because the SINK4 pin then carries a source's current, which
flows the other way from the sink current that the model draws there. The faults check now reruns
only the typical corner, through the row model_agreement_typical (the same limit at tt), where
the patched macro read 200.09% in a run of the model bench on a patched copy at commit 2bea20c.

The fitted set of a corner is left in the run folder as ``model_card.spice`` (a ``.model``
card) and ``parameters.txt``. For a system simulation, compile the model once and load it
from ``.spiceinit``:

.. code-block:: text

   openvaf model/stoic_bias.va -o build/stoic_bias.osdi
   * .spiceinit:  osdi build/stoic_bias.osdi
   .include model_card.spice
   NBIAS VDD VDDH 0 SINK1 SINK2 SINK3 SINK4 SRC1 SRC2 SRC3 SRC4 stoic_bias_fit

Limits of the model
-------------------

The model is valid for an output from its own rail (u = 0) to 0.3 V past the other rail (u =
VDDH + 0.3 V), and from -40 to 125 C and the specification's supply ranges. Inside the output
range it agrees with the transistors within the model_agreement figures above. Between 0.05 V
and 0.5 V from the own rail the roll-off is fitted to within 0.63% to 1.63% of the current,
depending on corner and bank (``sink_roll_off_residual_pct`` and
``source_roll_off_residual_pct`` of the bench, worst for the sources at ff_hot). That is
adequate for a compliance estimate and no more. At the own rail both the model and the
transistors give zero, and 0.3 V past the other rail both still give the output current (19.985
uA against 19.984 uA for a sink at tt). ``tests/test_model_range.py`` checks both edges against
the overdrive run (``signoff sim benches/datasheet.toml overdrive --corner tt``).

Past its own rail an output conducts backwards through its stack, and the transistors' current
grows far beyond the model's. At tt a sink pin 0.1 V below VSS gives -35 uA and 0.2 V below gives
-93 uA, where the model gives -15 uA and -19 uA. The model therefore says nothing about an output
driven past its own rail, for which the datasheet's absolute maximum ratings give the transistor
figures. It does not know either that an output clamps through a drain junction when its supply
is off.

The turn-on of each supply is a smooth step fitted to a DC sweep, so it says at which supply
the outputs come up but nothing about how fast. The reference's temperature term is a cubic
fitted from -40 to 125 C and the banks' terms are quadratics, so figures outside that range are
extrapolated.

Long sweeps
-----------

``make sweeps`` fits all five corners with ``signoff sim signoff/stoic_bias.toml model`` and
then runs ``model/sweeps.py``, which sweeps each corner's model over VDDH (4.5 to 5.5 V),
VDD (1.62 to 1.98 V), temperature (-40 to 125 C in 5 C steps) and each bank's load in 5 mV
steps from its own rail to the other, inside the valid range. ``model/sweeps.py`` refuses a load
sweep that leaves it. It writes its figures to ``doc/model_sweeps.rst``.
