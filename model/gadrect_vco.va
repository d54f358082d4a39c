`include "constants.vams"
`include "disciplines.vams"

module gadrect_vco(VDD, VSS, IBIAS, VTUNE, B2, B1, B0, LOP, LON, VLOB);
  inout VDD, VSS, IBIAS, VTUNE, B2, B1, B0, LOP, LON, VLOB;
  electrical VDD, VSS, IBIAS, VTUNE, B2, B1, B0, LOP, LON, VLOB;
  electrical phase;

  parameter real f_nom = 1.6e9 from (0:inf);
  parameter real vdd_nom = 1.8 from (0:inf);
  parameter real pushing = 0.0;
  parameter real bit_width = 0.02 from (0:inf);

  // frequency of each code, the varactor's s-curve in VTUNE
  parameter real f_mid0 = 1.70e9, f_span0 = 35e6, v_mid0 = 0.95, v_width0 = 0.28 from (0:inf);
  parameter real f_mid1 = 1.66e9, f_span1 = 35e6, v_mid1 = 0.95, v_width1 = 0.28 from (0:inf);
  parameter real f_mid2 = 1.62e9, f_span2 = 35e6, v_mid2 = 0.95, v_width2 = 0.28 from (0:inf);
  parameter real f_mid3 = 1.58e9, f_span3 = 35e6, v_mid3 = 0.95, v_width3 = 0.28 from (0:inf);
  parameter real f_mid4 = 1.58e9, f_span4 = 35e6, v_mid4 = 0.95, v_width4 = 0.28 from (0:inf);
  parameter real f_mid5 = 1.54e9, f_span5 = 35e6, v_mid5 = 0.95, v_width5 = 0.28 from (0:inf);
  parameter real f_mid6 = 1.50e9, f_span6 = 35e6, v_mid6 = 0.95, v_width6 = 0.28 from (0:inf);
  parameter real f_mid7 = 1.46e9, f_span7 = 35e6, v_mid7 = 0.95, v_width7 = 0.28 from (0:inf);

  // lo amplitude of each code, differential peak
  parameter real amp0 = 0.7 from [0:inf), amp1 = 0.7 from [0:inf), amp2 = 0.7 from [0:inf), amp3 = 0.7 from [0:inf);
  parameter real amp4 = 0.7 from [0:inf), amp5 = 0.7 from [0:inf), amp6 = 0.7 from [0:inf), amp7 = 0.7 from [0:inf);

  parameter real idd = 7.6e-3;
  parameter real r_ibias = 2.4e3 from (0:inf);

  real high2, high1, high0, low2, low1, low0;
  real w0, w1, w2, w3, w4, w5, w6, w7;
  real vtune, frequency, amplitude, theta;

  analog begin
    // bank code, smooth in the bit voltages
    high2 = 0.5 * (1 + tanh((V(B2, VSS) - 0.5 * V(VDD, VSS)) / bit_width));
    high1 = 0.5 * (1 + tanh((V(B1, VSS) - 0.5 * V(VDD, VSS)) / bit_width));
    high0 = 0.5 * (1 + tanh((V(B0, VSS) - 0.5 * V(VDD, VSS)) / bit_width));
    low2 = 1 - high2;
    low1 = 1 - high1;
    low0 = 1 - high0;
    w0 = low2 * low1 * low0;
    w1 = low2 * low1 * high0;
    w2 = low2 * high1 * low0;
    w3 = low2 * high1 * high0;
    w4 = high2 * low1 * low0;
    w5 = high2 * low1 * high0;
    w6 = high2 * high1 * low0;
    w7 = high2 * high1 * high0;

    // frequency and amplitude
    vtune = V(VTUNE, VSS);
    frequency = w0 * (f_mid0 + f_span0 * tanh((vtune - v_mid0) / v_width0))
              + w1 * (f_mid1 + f_span1 * tanh((vtune - v_mid1) / v_width1))
              + w2 * (f_mid2 + f_span2 * tanh((vtune - v_mid2) / v_width2))
              + w3 * (f_mid3 + f_span3 * tanh((vtune - v_mid3) / v_width3))
              + w4 * (f_mid4 + f_span4 * tanh((vtune - v_mid4) / v_width4))
              + w5 * (f_mid5 + f_span5 * tanh((vtune - v_mid5) / v_width5))
              + w6 * (f_mid6 + f_span6 * tanh((vtune - v_mid6) / v_width6))
              + w7 * (f_mid7 + f_span7 * tanh((vtune - v_mid7) / v_width7))
              + pushing * (V(VDD, VSS) - vdd_nom);
    amplitude = w0 * amp0 + w1 * amp1 + w2 * amp2 + w3 * amp3
              + w4 * amp4 + w5 * amp5 + w6 * amp6 + w7 * amp7;

    // phase deviation from f_nom, in radians
    // The operating point holds it at zero, because ddt vanishes there and the node
    // would otherwise have no dc solution. It is told by the time, because ngspice's
    // transient operating point does not report itself as static to the model.
    if ($abstime <= 0)
      I(phase) <+ V(phase);
    else
      I(phase) <+ ddt(V(phase)) - `M_TWO_PI * (frequency - f_nom);
    theta = `M_TWO_PI * f_nom * $abstime + V(phase);

    // a twentieth of a period at most, so a coarse tstep cannot alias the carrier
    $bound_step(0.05 / f_nom);

    // lo outputs about the mixer's level
    V(LOP, VLOB) <+ 0.5 * amplitude * cos(theta);
    V(LON, VLOB) <+ -0.5 * amplitude * cos(theta);

    // supply and bias pins
    I(VDD, VSS) <+ idd;
    I(IBIAS, VSS) <+ V(IBIAS, VSS) / r_ibias;
  end
endmodule
