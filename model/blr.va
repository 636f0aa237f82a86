// cfd_blr: summing node R_L || C_N, and the restorer that integrates the sensed first-stage output
// through its sampling poles back into the node, slew-limited by the ota
`include "disciplines.vams"

module gibra_blr(cf, x, s, dsel);
  inout cf, x, s, dsel;
  electrical cf, x, s, dsel;
  electrical xs1, xs2, w;

  parameter real rload = 3.6k;     // node resistance a side, ohm
  parameter real cnode = 0.9p;     // node capacitance a side, F
  parameter real gint = 1.6e4;     // correction current per volt of x per second, A/(V s)
  parameter real srate = 1e7;      // largest rate of the correction current, A/s
  parameter real tau_s1 = 0.5n;    // sampling poles
  parameter real tau_s2 = 0.5n;
  parameter real xref = 0;         // level at which the loop holds x, V, dsel low
  parameter real xref_slow = 0;    // the same, dsel high (the arming threshold is switched with dsel)
  parameter real vsel = 1.65;      // dsel switching level
  parameter real icmax = 0.18;     // saturated correction current, mA

  real level;

  analog begin
    level = xref + (xref_slow - xref) * 0.5 * (1 + tanh(20 * (V(dsel) - vsel)));

    // node: signal and correction currents (mA on their nodes) into R_L || C_N
    I(s) <+ V(s) / rload - 1e-3 * (V(cf) + icmax * tanh(V(w) / icmax));
    I(s) <+ ddt(cnode * V(s));

    // sampling poles
    I(xs1) <+ V(xs1) - (V(x) - level);
    I(xs1) <+ ddt(tau_s1 * V(xs1));
    I(xs2) <+ V(xs2) - V(xs1);
    I(xs2) <+ ddt(tau_s2 * V(xs2));

    // integrator, in mA of correction: dw/dt = -srate tanh(gint xs / srate), held within twice the
    // saturated correction as the ota output is held within its swing; the bound is flat to 1e-8 in
    // the linear range, so that it does not leak the integrator there
    I(w) <+ 1e3 * 1n * srate * tanh(gint * V(xs2) / srate);
    I(w) <+ (V(w) - V(w) / pow(1 + pow(V(w) / (2 * icmax), 8), 0.125)) * 10;
    I(w) <+ ddt(1n * V(w));
  end
endmodule
