`include "constants.vams"
`include "disciplines.vams"

module gadrect_vco(VDD, VSS, IBIAS, VTUNE, B2, B1, B0, LOP, LON, VLOB);
  inout VDD, VSS, IBIAS, VTUNE, B2, B1, B0, LOP, LON, VLOB;
  electrical VDD, VSS, IBIAS, VTUNE, B2, B1, B0, LOP, LON, VLOB;
  electrical phase;

  parameter real f_nom = 1.6e9 from (0:inf);
  parameter real vdd_nom = 1.8 from (0:inf);
  parameter real vtune_mid = 0.8;
  parameter real pushing = 0.0;
  parameter real bit_width = 0.02 from (0:inf);

  // frequency of each code, f = fa + fb x + fc x^2 with x = VTUNE - vtune_mid
  parameter real fa0 = 1.70e9, fb0 = 0.0, fc0 = 0.0;
  parameter real fa1 = 1.66e9, fb1 = 0.0, fc1 = 0.0;
  parameter real fa2 = 1.62e9, fb2 = 0.0, fc2 = 0.0;
  parameter real fa3 = 1.58e9, fb3 = 0.0, fc3 = 0.0;
  parameter real fa4 = 1.58e9, fb4 = 0.0, fc4 = 0.0;
  parameter real fa5 = 1.54e9, fb5 = 0.0, fc5 = 0.0;
  parameter real fa6 = 1.50e9, fb6 = 0.0, fc6 = 0.0;
  parameter real fa7 = 1.46e9, fb7 = 0.0, fc7 = 0.0;

  // lo amplitude of each code, differential peak
  parameter real amp0 = 0.7 from [0:inf), amp1 = 0.7 from [0:inf), amp2 = 0.7 from [0:inf), amp3 = 0.7 from [0:inf);
  parameter real amp4 = 0.7 from [0:inf), amp5 = 0.7 from [0:inf), amp6 = 0.7 from [0:inf), amp7 = 0.7 from [0:inf);

  parameter real idd = 7.6e-3;
  parameter real r_ibias = 2.4e3 from (0:inf);

  real high2, high1, high0, low2, low1, low0;
  real w0, w1, w2, w3, w4, w5, w6, w7;
  real x, frequency, amplitude, theta;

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
    x = V(VTUNE, VSS) - vtune_mid;
    frequency = w0 * (fa0 + x * (fb0 + x * fc0)) + w1 * (fa1 + x * (fb1 + x * fc1))
              + w2 * (fa2 + x * (fb2 + x * fc2)) + w3 * (fa3 + x * (fb3 + x * fc3))
              + w4 * (fa4 + x * (fb4 + x * fc4)) + w5 * (fa5 + x * (fb5 + x * fc5))
              + w6 * (fa6 + x * (fb6 + x * fc6)) + w7 * (fa7 + x * (fb7 + x * fc7))
              + pushing * (V(VDD, VSS) - vdd_nom);
    amplitude = w0 * amp0 + w1 * amp1 + w2 * amp2 + w3 * amp3
              + w4 * amp4 + w5 * amp5 + w6 * amp6 + w7 * amp7;

    // phase deviation from f_nom, in radians
    // The operating point holds it at zero, because ddt vanishes there and the node
    // would otherwise have no dc solution.
    if (analysis("static"))
      I(phase) <+ V(phase);
    else
      I(phase) <+ ddt(V(phase)) - `M_TWO_PI * (frequency - f_nom);
    theta = `M_TWO_PI * f_nom * $abstime + V(phase);

    // lo outputs about the mixer's level
    V(LOP, VLOB) <+ 0.5 * amplitude * cos(theta);
    V(LON, VLOB) <+ -0.5 * amplitude * cos(theta);

    // supply and bias pins
    I(VDD, VSS) <+ idd;
    I(IBIAS, VSS) <+ V(IBIAS, VSS) / r_ibias;
  end
endmodule
