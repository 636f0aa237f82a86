// cfd_gm: differential transconductor with three copies, each clipped and lowpassed
// copy currents are carried as node voltages, 1 V per mA
// slow range: the input network's pole-zero, vin - (1 - pz_ratio) * vin / (1 + s pz_tau)
`include "disciplines.vams"

module gibra_gm(inp, inn, dsel, d, u, a);
  inout inp, inn, dsel, d, u, a;
  electrical inp, inn, dsel, d, u, a;
  electrical v1, va1, lp;

  parameter real gm = 0.5m;        // undelayed copy at zero input, A/V
  parameter real gain_d = 2.0;     // delay copy against the undelayed copy
  parameter real gain_a = 0.5;     // arming copy against the undelayed copy
  parameter real ilim_d = 1m;      // clipping current of each copy
  parameter real ilim_u = 0.5m;
  parameter real ilim_a = 0.25m;
  parameter real tau = 1n;         // mirror poles of the delay and undelayed copies
  parameter real tau2 = 0.1n;
  parameter real tau_a = 1n;       // mirror poles of the arming copy
  parameter real tau2_a = 0.1n;
  parameter real offset = 0;       // input-referred, V
  parameter real pz_ratio = 1.0;   // slow-range input network, dc against high frequency
  parameter real pz_tau = 40n;     // its pole
  parameter real vsel = 1.65;      // dsel switching level

  real sel, vgate, vin, id, iu, ia;

  analog begin
    sel = 0.5 * (1 + tanh(20 * (V(dsel) - vsel)));
    I(lp) <+ V(lp) - V(inp, inn);
    I(lp) <+ ddt(pz_tau * V(lp));
    vgate = V(inp, inn) - sel * (1 - pz_ratio) * V(lp);

    // input through the second, faster pole of each mirror
    I(v1) <+ V(v1) - (vgate - offset);
    I(v1) <+ ddt(tau2 * V(v1));
    I(va1) <+ V(va1) - (vgate - offset);
    I(va1) <+ ddt(tau2_a * V(va1));
    vin = V(v1);
    id = ilim_d * tanh(gain_d * gm * vin / ilim_d);
    iu = ilim_u * tanh(gm * vin / ilim_u);
    ia = ilim_a * tanh(gain_a * gm * V(va1) / ilim_a);

    I(d) <+ V(d) - 1e3 * id;
    I(d) <+ ddt(tau * V(d));
    I(u) <+ V(u) - 1e3 * iu;
    I(u) <+ ddt(tau * V(u));
    I(a) <+ V(a) - 1e3 * ia;
    I(a) <+ ddt(tau_a * V(a));
  end
endmodule
