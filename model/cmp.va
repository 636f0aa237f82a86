// cfd_cmp: linear first stage with its pole, then four saturating gain stages and a smooth bistable
// whose trip level moves by the hysteresis with its own state; q runs from 0 to 1
`include "disciplines.vams"

module gibra_cmp(s, x, q);
  inout s, x, q;
  electrical s, x, q;
  electrical y1, y2, y3, y4;

  parameter real a1 = 2.0;         // first-stage gain
  parameter real vlin = 0.7;       // first-stage input range, V
  parameter real tau1 = 0.3n;      // first-stage pole
  parameter real gain = 4;         // gain of each decision stage
  parameter real swing = 0.3;      // output swing of each decision stage, V
  parameter real tau2 = 0.3n;      // pole of each decision stage
  parameter real tauq = 0.1n;      // regeneration and output
  parameter real vtrip = 0;        // trip level at the first-stage output, V
  parameter real hyst = 0;         // half the hysteresis at the first-stage output, V
  parameter real vsharp = 0.2m;    // width of the regenerative decision, V

  real y0;

  analog begin
    I(x) <+ V(x) - a1 * vlin * tanh(V(s) / vlin);
    I(x) <+ ddt(tau1 * V(x));

    y0 = V(x) - vtrip - hyst * (1 - 2 * V(q));
    I(y1) <+ V(y1) - swing * tanh(gain * y0 / swing);
    I(y1) <+ ddt(tau2 * V(y1));
    I(y2) <+ V(y2) - swing * tanh(gain * V(y1) / swing);
    I(y2) <+ ddt(tau2 * V(y2));
    I(y3) <+ V(y3) - swing * tanh(gain * V(y2) / swing);
    I(y3) <+ ddt(tau2 * V(y3));
    I(y4) <+ V(y4) - swing * tanh(gain * V(y3) / swing);
    I(y4) <+ ddt(tau2 * V(y4));

    I(q) <+ V(q) - 0.5 * (1 + tanh(V(y4) / vsharp));
    I(q) <+ ddt(tauq * V(q));
  end
endmodule
