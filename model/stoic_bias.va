// stoic-bias behavioural model: output currents and supply currents of the whole macro
// Valid for each output from its own rail to 0.3 V past the other rail. Past its own rail the
// transistors conduct backwards far beyond what this model gives (-35 uA against -15 uA for a
// sink 0.1 V below VSS at tt), so such a node must be judged on transistors.
`include "disciplines.vams"

module stoic_bias_model(VDD, VDDH, VSS, SINK1, SINK2, SINK3, SINK4, SRC1, SRC2, SRC3, SRC4);
  inout VDD, VDDH, VSS, SINK1, SINK2, SINK3, SINK4, SRC1, SRC2, SRC3, SRC4;
  electrical VDD, VDDH, VSS, SINK1, SINK2, SINK3, SINK4, SRC1, SRC2, SRC3, SRC4;

  // conditions at which the set was fitted
  parameter real core_nominal = 1.8 from (0:inf);
  parameter real high_nominal = 5.0 from (0:inf);
  parameter real temp_nominal = 27.0;

  // reference current I_REF
  parameter real reference_current = 20e-6 from (0:inf);
  parameter real reference_core_slope = 0.0;
  parameter real reference_core_curve = 0.0;
  parameter real reference_tc1 = 0.0;
  parameter real reference_tc2 = 0.0;
  parameter real reference_tc3 = 0.0;

  // supply turn-on, as a smooth step in each supply
  parameter real core_on = 1.1;
  parameter real core_on_width = 0.05 from (0:inf);
  parameter real high_on = 2.5;
  parameter real high_on_width = 0.1 from (0:inf);

  // sinks: ratio to I_REF at mid-domain, then its terms
  parameter real sink_ratio = 1.0 from (0:inf);
  parameter real sink_mid = 2.5;
  parameter real sink_slope = 0.0;
  parameter real sink_knee = 0.1 from (0:inf);
  parameter real sink_sharpness = 1.0 from (0:inf);
  parameter real sink_high_slope = 0.0;
  parameter real sink_high_curve = 0.0;
  parameter real sink_core_slope = 0.0;
  parameter real sink_tc1 = 0.0;
  parameter real sink_tc2 = 0.0;

  // sources, the same terms counted from VDDH
  parameter real source_ratio = 1.0 from (0:inf);
  parameter real source_mid = 2.5;
  parameter real source_slope = 0.0;
  parameter real source_knee = 0.1 from (0:inf);
  parameter real source_sharpness = 1.0 from (0:inf);
  parameter real source_high_slope = 0.0;
  parameter real source_high_curve = 0.0;
  parameter real source_core_slope = 0.0;
  parameter real source_tc1 = 0.0;
  parameter real source_tc2 = 0.0;

  // quiescent currents at reference_current
  parameter real core_quiescent = 0.0 from [0:inf);
  parameter real high_quiescent = 0.0 from [0:inf);

  // Compliance: linear in u near the own rail, where the branch leaves saturation, and flat
  // beyond the knee. The small offset keeps the powers smooth at u = 0, where sweeps land.
  // It is odd in u only to stay smooth past the rail, outside the valid range.
  analog function real compliance;
    input u, knee, sharpness;
    real u, knee, sharpness, x, size;
    begin
      x = u / knee;
      size = sqrt(x * x + 1e-12);
      compliance = x / size * pow(tanh(pow(size, sharpness)), 1.0 / sharpness);
    end
  endfunction

  analog function real turn_on;
    input v, threshold, width;
    real v, threshold, width;
    begin
      turn_on = 0.5 * (1.0 + tanh(0.5 * (v - threshold) / width));
    end
  endfunction

  real core, high, delta_core, delta_high, delta_temp;
  real iref, sink_scale, source_scale;
  real u1, u2, u3, u4, w1, w2, w3, w4;

  analog begin
    core = V(VDD, VSS);
    high = V(VDDH, VSS);
    delta_core = core - core_nominal;
    delta_high = high - high_nominal;
    delta_temp = $temperature - 273.15 - temp_nominal;

    // I_REF
    iref = reference_current
      * (1.0 + reference_core_slope * delta_core + reference_core_curve * delta_core * delta_core)
      * (1.0 + delta_temp * (reference_tc1 + delta_temp * (reference_tc2 + delta_temp * reference_tc3)))
      * turn_on(core, core_on, core_on_width);

    // bank terms that do not depend on the output node
    sink_scale = iref * sink_ratio
      * (1.0 + sink_high_slope * delta_high + sink_high_curve * delta_high * delta_high)
      * (1.0 + sink_core_slope * delta_core)
      * (1.0 + delta_temp * (sink_tc1 + delta_temp * sink_tc2))
      * turn_on(high, high_on, high_on_width);
    source_scale = iref * source_ratio
      * (1.0 + source_high_slope * delta_high + source_high_curve * delta_high * delta_high)
      * (1.0 + source_core_slope * delta_core)
      * (1.0 + delta_temp * (source_tc1 + delta_temp * source_tc2))
      * turn_on(high, high_on, high_on_width);

    // sinks, u from VSS
    u1 = V(SINK1, VSS);
    u2 = V(SINK2, VSS);
    u3 = V(SINK3, VSS);
    u4 = V(SINK4, VSS);
    I(SINK1, VSS) <+ sink_scale * (1.0 + sink_slope * (u1 - sink_mid)) * compliance(u1, sink_knee, sink_sharpness);
    I(SINK2, VSS) <+ sink_scale * (1.0 + sink_slope * (u2 - sink_mid)) * compliance(u2, sink_knee, sink_sharpness);
    I(SINK3, VSS) <+ sink_scale * (1.0 + sink_slope * (u3 - sink_mid)) * compliance(u3, sink_knee, sink_sharpness);
    I(SINK4, VSS) <+ sink_scale * (1.0 + sink_slope * (u4 - sink_mid)) * compliance(u4, sink_knee, sink_sharpness);

    // sources, u from VDDH
    w1 = V(VDDH, SRC1);
    w2 = V(VDDH, SRC2);
    w3 = V(VDDH, SRC3);
    w4 = V(VDDH, SRC4);
    I(VDDH, SRC1) <+ source_scale * (1.0 + source_slope * (w1 - source_mid)) * compliance(w1, source_knee, source_sharpness);
    I(VDDH, SRC2) <+ source_scale * (1.0 + source_slope * (w2 - source_mid)) * compliance(w2, source_knee, source_sharpness);
    I(VDDH, SRC3) <+ source_scale * (1.0 + source_slope * (w3 - source_mid)) * compliance(w3, source_knee, source_sharpness);
    I(VDDH, SRC4) <+ source_scale * (1.0 + source_slope * (w4 - source_mid)) * compliance(w4, source_knee, source_sharpness);

    // quiescent currents, mirrored from I_REF like everything else
    I(VDD, VSS) <+ core_quiescent * iref / reference_current;
    I(VDDH, VSS) <+ high_quiescent * iref / reference_current * turn_on(high, high_on, high_on_width);
  end
endmodule
