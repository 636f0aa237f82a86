// cfd_arm: flip-flop clocked by the rising zero crossing with the arming state as data, cleared once
// disarmed and at least thold after it was set, built from smooth bistables (states run from 0 to 1)
`include "disciplines.vams"

module gibra_arm(zc, ar, vdd, out, arm);
  inout zc, ar, vdd, out, arm;
  electrical zc, ar, vdd, out, arm;
  electrical p, q, hold, o1, o2, a1, a2;

  parameter real thold = 5n;       // least output width
  parameter real tau_out = 0.1n;   // output poles, two, set to the latch delay
  parameter real tau_arm = 0.1n;   // arm output poles, two
  parameter real taul = 5p;        // regeneration
  parameter real k = 40;           // logic sharpness
  parameter real rout = 100;       // output drivers, ohm

  real clear, keep;

  analog begin
    // primed state follows the arming state while zc is low, holds while zc is high, and clears on disarm
    I(p) <+ V(p) - 0.5 * (1 + tanh(k * (V(ar) * (1 - V(zc) * (1 - V(p))) - 0.5)));
    I(p) <+ ddt(taul * V(p));

    // hold timer runs while q is set and resets fast once q has fallen below a fifth
    I(hold) <+ -V(q) * 1n / thold + V(hold) * 0.5 * (1 + tanh(40 * (0.2 - V(q)))) * 1n / 50p;
    I(hold) <+ ddt(1n * V(hold));

    // q is set by zc while primed and kept until disarmed after the hold; the clear wins over the set
    clear = (1 - V(ar)) * 0.5 * (1 + tanh(40 * (V(hold) - 1)));
    keep = (V(zc) * V(p) + V(q)) * (1 - clear);
    I(q) <+ V(q) - 0.5 * (1 + tanh(k * (keep - 0.5)));
    I(q) <+ ddt(taul * V(q));

    // drivers
    I(o1) <+ V(o1) - V(q);
    I(o1) <+ ddt(tau_out * V(o1));
    I(o2) <+ V(o2) - V(o1);
    I(o2) <+ ddt(tau_out * V(o2));
    I(out) <+ (V(out) - V(vdd) * V(o2)) / rout;

    I(a1) <+ V(a1) - V(ar);
    I(a1) <+ ddt(tau_arm * V(a1));
    I(a2) <+ V(a2) - V(a1);
    I(a2) <+ ddt(tau_arm * V(a2));
    I(arm) <+ (V(arm) - V(vdd) * V(a2)) / rout;
  end
endmodule
