// cfd_delay: five grounded-gate stages a side, cf = a * P5(d) - u
// each stage's time constant C / gm follows its own current, tau = tau0 / sqrt(1 + i / ibias),
// written as tau0 di/dt = (i_in - i) sqrt(1 + i / ibias) so that the charge stays linear
`include "disciplines.vams"

module gibra_delay(d, u, dsel, cf);
  inout d, u, dsel, cf;
  electrical d, u, dsel, cf;
  electrical p1, p2, p3, p4, p5, n1, n2, n3, n4, n5;

  parameter real tau_fast = 0.9n;  // stage time constant, dsel low
  parameter real tau_slow = 1.5n;  // stage time constant, dsel high
  parameter real ibias_fast = 0.37; // stage bias a side, mA, dsel low
  parameter real ibias_slow = 0.37; // stage bias a side, mA, dsel high
  parameter real gain = 1.0;       // delay path against the undelayed copy
  parameter real vsel = 1.65;      // dsel switching level
  parameter real tau_out = 10p;    // output pole of the subtraction, dsel low
  parameter real tau_out_slow = 10p; // output pole of the subtraction, dsel high

  real sel, tau0, ibias, tauo, ip, in;

  analog begin
    sel = 0.5 * (1 + tanh(20 * (V(dsel) - vsel)));
    tau0 = tau_fast + (tau_slow - tau_fast) * sel;
    ibias = ibias_fast + (ibias_slow - ibias_fast) * sel;
    tauo = tau_out + (tau_out_slow - tau_out) * sel;

    // each side carries half the differential delay copy, in mA
    ip = 0.5 * V(d);
    in = -0.5 * V(d);

    I(p1) <+ (V(p1) - ip) * sqrt(max(1 + V(p1) / ibias, 0.05)) * 1n / tau0;
    I(p1) <+ ddt(1n * V(p1));
    I(p2) <+ (V(p2) - V(p1)) * sqrt(max(1 + V(p2) / ibias, 0.05)) * 1n / tau0;
    I(p2) <+ ddt(1n * V(p2));
    I(p3) <+ (V(p3) - V(p2)) * sqrt(max(1 + V(p3) / ibias, 0.05)) * 1n / tau0;
    I(p3) <+ ddt(1n * V(p3));
    I(p4) <+ (V(p4) - V(p3)) * sqrt(max(1 + V(p4) / ibias, 0.05)) * 1n / tau0;
    I(p4) <+ ddt(1n * V(p4));
    I(p5) <+ (V(p5) - V(p4)) * sqrt(max(1 + V(p5) / ibias, 0.05)) * 1n / tau0;
    I(p5) <+ ddt(1n * V(p5));

    I(n1) <+ (V(n1) - in) * sqrt(max(1 + V(n1) / ibias, 0.05)) * 1n / tau0;
    I(n1) <+ ddt(1n * V(n1));
    I(n2) <+ (V(n2) - V(n1)) * sqrt(max(1 + V(n2) / ibias, 0.05)) * 1n / tau0;
    I(n2) <+ ddt(1n * V(n2));
    I(n3) <+ (V(n3) - V(n2)) * sqrt(max(1 + V(n3) / ibias, 0.05)) * 1n / tau0;
    I(n3) <+ ddt(1n * V(n3));
    I(n4) <+ (V(n4) - V(n3)) * sqrt(max(1 + V(n4) / ibias, 0.05)) * 1n / tau0;
    I(n4) <+ ddt(1n * V(n4));
    I(n5) <+ (V(n5) - V(n4)) * sqrt(max(1 + V(n5) / ibias, 0.05)) * 1n / tau0;
    I(n5) <+ ddt(1n * V(n5));

    I(cf) <+ V(cf) - (gain * (V(p5) - V(n5)) - V(u));
    I(cf) <+ ddt(tauo * V(cf));
  end
endmodule
