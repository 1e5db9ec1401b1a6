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
reaches one within a few knees, so inside the output range the line in u alone is left. It
is odd in u, so an output pulled past its own rail reverses its current smoothly instead of
stopping. The supply currents are ``core_quiescent`` from VDD and ``high_quiescent`` from
VDDH, both scaled with I_REF, plus the four source currents, which VDDH delivers. Only
continuous-time functions are used, because OpenVAF compiles cross, timer, transition,
idtmod and absdelay without error and gets them wrong.

Fit
---

The ``model`` bench of ``signoff/stoic_bias.toml`` (``model/bench.py``) fits one parameter
set at each corner from three block simulations through signoff's netlist, so the master
array and the sink branch come from their extraction:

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

The bench then compiles the model with OpenVAF into the run folder, simulates it and the
whole macro on transistors with the same deck (``model/decks/macro.sp``, the predriver loads
of every bench, each bank swept from 0.7 V off its own rail to 0.5 V off the other in 0.1 V
steps with the other bank at mid-domain), and prints ``iout_error_pct``, the largest
\|I_model - I_transistor\| / \|I_transistor\| over all eight outputs and every point. The
fit and the comparison come from different simulations (one branch of each kind against all
eight in the macro), so agreement is measured, not built in. The locked model_agreement row
holds it to 0.5% at every corner. The bench also prints the fit's own residual inside the
range for each bank and ``iq_error_pct``, the model's quiescent current against the
transistors'.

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

The roll-off between 0.05 V and 0.5 V from the own rail is fitted to within 0.63% to 1.63% of
the current, depending on corner and bank (``sink_roll_off_residual_pct`` and
``source_roll_off_residual_pct`` of the bench, worst for the sources at ff_hot in the last CI
run). That is adequate for a compliance estimate and no more. Inside the output range the fit's
own residual is at most 0.027% (``sink_fit_residual_pct``, ff_hot), and the model agrees with the
macro within 0.027% at every corner. The turn-on of each
supply is a smooth step fitted to a DC sweep, so it says at which supply the outputs come
up but nothing about how fast. The reference's temperature term is a cubic fitted from
-40 to 125 C and the banks' terms are quadratics, so figures outside that range are
extrapolated. The model does not know that an output pulled beyond the other rail clamps
through a drain junction (see the absolute maximum ratings in the datasheet).

Long sweeps
-----------

``make sweeps`` fits all five corners with ``signoff sim signoff/stoic_bias.toml model`` and
then runs ``model/sweeps.py``, which sweeps each corner's model over VDDH (4.5 to 5.5 V),
VDD (1.62 to 1.98 V), temperature (-40 to 125 C in 5 C steps) and each bank's load across the
whole domain in 5 mV steps. It writes its figures to ``doc/model_sweeps.rst``.
