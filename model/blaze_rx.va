// Behavioural model of the blaze-rx chain: carrier view (lna_tank, mixer_core) and envelope view (cal_envelope).
`include "constants.vams"
`include "disciplines.vams"

// Every voltage and current is differential. The coils are a series L and R, the rest of the tank a shunt
// conductance and capacitance, and the bank four binary-weighted branches switched by smooth bit levels.

`define BIT(v) (0.5 + 0.5 * tanh(((v) - vdd / 2) / bit_edge))
`define RAMP(u, a, b) min(max(((u) - ln(a)) / (ln(b) - ln(a)), 0), 1)

// CARRIER VIEW: LNA AND TANK
module lna_tank(in, tank, b3, b2, b1, b0, vtune);
  inout in, tank;
  input b3, b2, b1, b0, vtune;
  electrical in, tank, b3, b2, b1, b0, vtune;
  electrical coil;                          // coil current, 1 V per mA

  parameter real vdd = 1.2;
  parameter real bit_edge = 0.05;           // bit level width of the smooth switch
  parameter real r_in = 100;                // matched input
  parameter real gm = 10m;                  // tank current per volt of available amplitude
  parameter real k3 = 0;                    // input-referred cubic term, 1/V^2
  parameter real l_coil = 8n;
  parameter real r_coil = 9.34;             // Q of 7 at 1.3 GHz
  parameter real coil_shift = 0;            // relative coil spread
  parameter real c_fixed = 2p;
  parameter real c_b3 = 0, c_b2 = 0, c_b1 = 0, c_b0 = 0;
  parameter real g_fixed = 1m;
  parameter real g_b3 = 0, g_b2 = 0, g_b1 = 0, g_b0 = 0;
  parameter real vtune_mid = 0.6;
  parameter real c_var1 = 0, c_var2 = 0;    // varactor slope and curvature about vtune_mid

  real x, bank_c, bank_g, dv, v_in;

  analog begin
    x = `BIT(V(b3));
    bank_c = c_b3 * x;
    bank_g = g_b3 * x;
    x = `BIT(V(b2));
    bank_c = bank_c + c_b2 * x;
    bank_g = bank_g + g_b2 * x;
    x = `BIT(V(b1));
    bank_c = bank_c + c_b1 * x;
    bank_g = bank_g + g_b1 * x;
    x = `BIT(V(b0));
    bank_c = bank_c + c_b0 * x;
    bank_g = bank_g + g_b0 * x;
    dv = V(vtune) - vtune_mid;
    bank_c = bank_c + c_fixed + c_var1 * dv + c_var2 * dv * dv;
    bank_g = bank_g + g_fixed;

    // INPUT AND TRANSCONDUCTANCE
    v_in = V(in);
    I(in) <+ v_in / r_in;
    I(tank) <+ -gm * (v_in + k3 * v_in * v_in * v_in);

    // TANK
    I(tank) <+ bank_g * V(tank) + ddt(bank_c * V(tank));
    I(tank) <+ 1m * V(coil);
    I(coil) <+ V(tank) - r_coil * (1 + coil_shift) * 1m * V(coil)
               - l_coil * (1 + coil_shift) * ddt(1m * V(coil));
  end
endmodule

// CARRIER VIEW: MIXER
// The transconductor's cubic term acts ahead of the quad, which limits the current to i_clip. The model's current
// into the series IF load is one side's signal current, and a quad side runs class A, so i_clip is a side's DC
// current. The commutation is a smooth sign of the LO, and the Q path is a second instance on its own LO.
module mixer_core(in, lo, out);
  input in, lo;
  inout out;
  electrical in, lo, out;

  parameter real gm = 5m;
  parameter real k3 = 0;
  parameter real i_clip = 1;                // signal current at which the quad clips
  parameter real v_switch = 0.1;            // LO voltage over which the quad commutates
  parameter real r_load = 1240;
  parameter real c_load = 0.28p;

  real v_in, i_gm;

  analog begin
    v_in = V(in);
    i_gm = gm * (v_in + k3 * v_in * v_in * v_in);
    I(out) <+ -i_clip * tanh(i_gm / i_clip) * tanh(V(lo) / v_switch);
    I(out) <+ V(out) / r_load + ddt(c_load * V(out));
  end
endmodule

// ENVELOPE VIEW: TANK SWING, DETECTOR, HOLDS AND COMPARATOR
// The swing is the tank's steady response to the calibration tone, which settles within a few ns of a code
// change, so no carrier is simulated. The comparator is continuous, and the logic samples it.
module cal_envelope(b3, b2, b1, b0, vtune, cal_en, trk_a, trk_b, cmp, swing, det, hold_a, hold_b);
  input b3, b2, b1, b0, vtune, cal_en, trk_a, trk_b;
  inout cmp, swing, det, hold_a, hold_b;
  electrical b3, b2, b1, b0, vtune, cal_en, trk_a, trk_b, cmp, swing, det, hold_a, hold_b;

  parameter real vdd = 1.2;
  parameter real bit_edge = 0.05;
  parameter real f_tone = 1.3e9;
  parameter real a_tone = 10m;              // available amplitude of the calibration tone
  parameter real gm = 10m;
  parameter real l_coil = 8n;
  parameter real r_coil = 9.34;
  parameter real coil_shift = 0;
  parameter real c_fixed = 2p;
  parameter real c_b3 = 0, c_b2 = 0, c_b1 = 0, c_b0 = 0;
  parameter real g_fixed = 1m;
  parameter real g_b3 = 0, g_b2 = 0, g_b1 = 0, g_b0 = 0;
  parameter real vtune_mid = 0.6;
  parameter real c_var1 = 0, c_var2 = 0;

  // detector transfer: the level at eight swings, straight in ln(swing) between them, flat outside
  parameter real det_s0 = 20m, det_s1 = 30m, det_s2 = 45m, det_s3 = 67m;
  parameter real det_s4 = 100m, det_s5 = 150m, det_s6 = 225m, det_s7 = 320m;
  parameter real det_l0 = 0.23, det_l1 = 0.28, det_l2 = 0.35, det_l3 = 0.43;
  parameter real det_l4 = 0.49, det_l5 = 0.55, det_l6 = 0.60, det_l7 = 0.64;
  parameter real tau_det = 2n;              // detector output RC
  parameter real c_hold = 0.5p;
  parameter real r_track = 2k;              // track switch on
  parameter real droop = 0;                 // hold droop while held, V/s
  parameter real vos = 0;                   // comparator offset after storage, hold_a - hold_b
  parameter real cmp_gain = 40;
  parameter real tau_cmp = 1n;

  real x, bank_c, bank_g, dv, w, d, yr, yi, s, u, level, enable, track_a, track_b;

  analog begin
    x = `BIT(V(b3));
    bank_c = c_b3 * x;
    bank_g = g_b3 * x;
    x = `BIT(V(b2));
    bank_c = bank_c + c_b2 * x;
    bank_g = bank_g + g_b2 * x;
    x = `BIT(V(b1));
    bank_c = bank_c + c_b1 * x;
    bank_g = bank_g + g_b1 * x;
    x = `BIT(V(b0));
    bank_c = bank_c + c_b0 * x;
    bank_g = bank_g + g_b0 * x;
    dv = V(vtune) - vtune_mid;
    bank_c = bank_c + c_fixed + c_var1 * dv + c_var2 * dv * dv;
    bank_g = bank_g + g_fixed;

    // TANK SWING AT THE TONE
    w = 2 * `M_PI * f_tone;
    d = pow(r_coil * (1 + coil_shift), 2) + pow(w * l_coil * (1 + coil_shift), 2);
    yr = bank_g + r_coil * (1 + coil_shift) / d;
    yi = w * bank_c - w * l_coil * (1 + coil_shift) / d;
    s = gm * a_tone / sqrt(yr * yr + yi * yi);
    V(swing) <+ s;

    // DETECTOR
    enable = `BIT(V(cal_en));
    u = ln(s);
    level = det_l0 + (det_l1 - det_l0) * `RAMP(u, det_s0, det_s1) + (det_l2 - det_l1) * `RAMP(u, det_s1, det_s2)
            + (det_l3 - det_l2) * `RAMP(u, det_s2, det_s3) + (det_l4 - det_l3) * `RAMP(u, det_s3, det_s4)
            + (det_l5 - det_l4) * `RAMP(u, det_s4, det_s5) + (det_l6 - det_l5) * `RAMP(u, det_s5, det_s6)
            + (det_l7 - det_l6) * `RAMP(u, det_s6, det_s7);
    level = enable * level;
    I(det) <+ (V(det) - level) / 1k + ddt(tau_det / 1k * V(det));

    // HOLDS
    // While cal_en is low the holds are parked on the detector output, as on the chip.
    track_a = `BIT(V(trk_a));
    track_b = `BIT(V(trk_b));
    track_a = track_a + (1 - enable) * (1 - track_a);
    track_b = track_b + (1 - enable) * (1 - track_b);
    I(hold_a) <+ ddt(c_hold * V(hold_a)) + track_a * (V(hold_a) - V(det)) / r_track + (1 - track_a) * c_hold * droop;
    I(hold_b) <+ ddt(c_hold * V(hold_b)) + track_b * (V(hold_b) - V(det)) / r_track + (1 - track_b) * c_hold * droop;

    // COMPARATOR
    x = vdd / 2 * (1 + tanh(cmp_gain * (V(hold_a) - V(hold_b) - vos) / (vdd / 2)));
    I(cmp) <+ (V(cmp) - x) / 1k + ddt(tau_cmp / 1k * V(cmp));
  end
endmodule
