// Real-number model of the second-order, 1-bit, fully differential continuous-time delta-sigma
// modulator (ip/modulator.spice), for Verilator (--binary) and any simulator with real ports.
// Its parameters come from block runs of the transistors at one corner (benches/model.tcl
// writes them); the equations are those of model/loop_seed.sv with every term that the block
// runs measure.
//
// Differential voltages and currents; a differential current I flows into the p node and out
// of the n node, and a floating capacitor C between them obeys C dv/dt = I.
//
//   w      = vin + n1(t)                                 input plus integrator 1's input-
//                                                        referred noise (estimate, .noise)
//   (td1/2) dx1/dt = w - x1,   w_d = 2 x1 - w            integrator 1's excess phase: a first-
//                                                        order all-pass, the delay td1 of its
//                                                        units (fitted at fclk/4 and fclk/2)
//   u      = w^3                                         the first Gm's third-order term and
//   tg dm1/dt = u - m1,  tg dm2/dt = m1 - m2             its memory: i3 = G3(s) u with
//   i3     = g3 u + g3d1 (m1 - m2)/tg                    G3(s) = g3 + (g3d1 s + g3d2 s^2)
//            + g3d2 (u - 2 m1 + m2)/tg^2                 / (1 + s tg)^2, tg = 1/(2 pi g3_band)
//                                                        (m2 = u/(1 + s tg)^2: s m2 =
//                                                        (m1 - m2)/tg, s^2 m2 = (u - 2 m1 +
//                                                        m2)/tg^2)
//   C1 dv1/dt = gm1 w_d + i3 - g1_out v1                 integrator 1: two gm_unit, finite
//               - b (idac1 + gm1 n_dac(t))               output resistance, Idac1 (its noise
//               - gr vc2                                 follows the switches), the resonator
//                                                        from the C2 node
//   (td2/2) dx2/dt = v1 - x2,  v1_d = 2 x2 - v1          integrator 2's excess phase (all-pass)
//   i2     = gm2 v1_d - idac2 b - g2_out y               current into integrator 2's Rz-C2 net
//   y      = vc2 + rz i2                                 integrator 2's output, the comparator's
//          = (vc2 + rz (gm2 v1_d - idac2 b)) / (1 + rz g2_out)   input (the direct path Idac2 Rz)
//   C2 dvc2/dt = i2 = (y - vc2) / rz                     the C2 node
//   rz     = rz_t27 (1 + rz_tc1 (T - 27) + rz_tc2 (T - 27)^2)   res_high_po's drift (DR-19)
//   q[k]   = y(t_k) > cmp_offset - cmp_hyst q[k-1]       comparator at clk rising (offset, and
//                                                        hysteresis toward the last decision)
//   b      = q[k] from the next clk falling edge         the kit flip-flop: half a clock of delay
//   at each change of b: v1 += dq1/C1, vc2 += dq2/(C2 (1 + rz g2_out))
//                                                        the DAC's error charge of a rising or
//                                                        falling transition against an ideal
//                                                        step (quantizer edges, model-dac-skew)
//
// The all-pass (1 - s td/2)/(1 + s td/2) has unit magnitude and the phase -2 atan(w td/2): the
// units' excess phase, measured with a flat magnitude up to the clock (benches/model.tcl). With
// td = 0 it is left out (w_d = w). The memory term is one set for both modes: the first Gm's
// third harmonic does not depend on the bank; benches/model.tcl fits it to G3 measured at three
// tones (each mode's bin 79 and the fast mode's bin 29; in phase and in quadrature against the
// input). Names in the parameter file:
// g3 gm1_g3_a_v3, g3d1 gm1_g3d1_a_s_v3, g3d2 gm1_g3d2_a_s2_v3, g3_band g3_band_hz, td1
// int1_td_slow_s / int1_td_fast_s, td2 int2_td_slow_s / int2_td_fast_s.
//
// Mode: 1 slow (C1, C2 of the slow bank, four times the fast mode's; td1, td2 of the slow
// mode), 0 fast. rst_n low: integrators shorted (v1 = vc2 = 0, every filter state 0),
// flip-flop cleared (bs = 0, so b = -1). bs = 1 is +full scale; full scale is vfs_v = 0.3 V
// peak differential, so the input vin = vin_fs vfs_v.
//
// Time: the model advances at every clk edge over the half clock just ended, by fourth-order
// Runge-Kutta (RK_STEPS steps a half clock), b held; vin_fs is read at each edge and taken as
// linear between edges (drive it between edges: model/model_tb.sv changes it a quarter clock
// after each edge). Noise samples are drawn once a half clock from seeded generators
// (+seed=N, default 1): thermal as a held white sequence of variance S/T (one-sided density
// S, half-clock holds), flicker as a sum of first-order lags two a decade from 1 Hz to fs/4,
// each of variance Kf ln(sqrt(10)) (sum: Kf/f). +noise=0 turns every noise source off (the
// run set against a transistor tone run, which has no device noise).
//
// Parameters: +params=FILE, one "name value" a line (blank lines and lines starting with #
// ignored); every name below exactly once; the model stops ($fatal) on a missing, repeated,
// unknown or unparsed line. Swing: the count of half clocks in which |v1| exceeds v1_limit_v
// or |y| exceeds y_limit_v (the ranges the headroom bench and the plan allow) is printed at
// the end as a warning. +fu prints the model's own integrator unity-gain frequencies at
// time 0, measured on these equations (see fu_hz).
`timescale 1ns/1fs
module modulator_model (input logic clk, input logic mode, input logic rst_n, input real vin_fs,
                        output logic bs);
  localparam int  RK_STEPS = 16;                    // Runge-Kutta steps a half clock: 6 ns fast,
                                                    // 24 ns slow against the all-pass's td/2 of
                                                    // 15 to 18 ns (48 steps: the same SNDR and DR
                                                    // within 0.01 dB at tt)
  localparam int  N_FLICKER = 16;                   // first-order lags of the flicker sum
  localparam real PI = 3.14159265358979;

  // ---- parameters (names as in the parameter file) ------------------------------------------
  localparam int NPAR = 38;
  string par_name [NPAR] = '{
    "temp_c", "vfs_v", "gm1_s", "gm1_g3_a_v3", "gm1_g3d1_a_s_v3", "gm1_g3d2_a_s2_v3", "g3_band_hz",
    "g1_out_s", "gm2_s", "g2_out_s", "int1_td_slow_s", "int1_td_fast_s", "int2_td_slow_s", "int2_td_fast_s",
    "c1_slow_f", "c1_fast_f", "c2_slow_f", "c2_fast_f",
    "rz_t27_ohm", "rz_tc1_per_c", "rz_tc2_per_c2", "gr_s",
    "idac1_a", "idac2_a", "dq1_rise_c", "dq1_fall_c", "dq2_rise_c", "dq2_fall_c",
    "cmp_offset_v", "cmp_hyst_v",
    "n1_th_slow_v2_hz", "n1_fl_slow_v2", "n1_th_fast_v2_hz", "n1_fl_fast_v2",
    "ndac_th_v2_hz", "ndac_fl_v2", "v1_limit_v", "y_limit_v"};
  real par [NPAR];
  real temp_c, vfs_v, gm1_s, gm1_g3_a_v3, gm1_g3d1_a_s_v3, gm1_g3d2_a_s2_v3, g3_band_hz;
  real g1_out_s, gm2_s, g2_out_s, int1_td_slow_s, int1_td_fast_s, int2_td_slow_s, int2_td_fast_s;
  real c1_slow_f, c1_fast_f, c2_slow_f, c2_fast_f;
  real rz_t27_ohm, rz_tc1_per_c, rz_tc2_per_c2, gr_s;
  real idac1_a, idac2_a, dq1_rise_c, dq1_fall_c, dq2_rise_c, dq2_fall_c;
  real cmp_offset_v, cmp_hyst_v;
  real n1_th_slow_v2_hz, n1_fl_slow_v2, n1_th_fast_v2_hz, n1_fl_fast_v2;
  real ndac_th_v2_hz, ndac_fl_v2, v1_limit_v, y_limit_v;
  real rz_ohm;                                      // at temp_c
  real tg_s;                                        // the memory's band limit, 1/(2 pi g3_band_hz)

  // ---- state -----------------------------------------------------------------------------------
  localparam int NS = 6;                            // states: integrator 1's output v1, integrator
  localparam int V1 = 0, VC2 = 1, X1 = 2, X2 = 3;   // 2's C2 node vc2, the all-pass states x1, x2,
  localparam int M1 = 4, M2 = 5;                    // the memory's band-limit states m1, m2
  real     st [NS];
  real     b;                                       // DAC level, +1 when bs = 1
  logic    q;                                       // comparator's latched decision
  realtime t_last_ns;                               // time of the last edge
  real     vin_last_v;                              // input at the last edge
  real     n1_v, ndac_v;                            // noise held over the current half clock
  real     fl1 [N_FLICKER], fld [N_FLICKER];        // flicker lags (integrator 1, DAC)
  longint unsigned rng;                             // noise generator state (xorshift64*)
  bit      noise_on;                                // 0 with +noise=0: every noise source off
  int      swing_warnings;
  real     v1_peak_v, y_peak_v;

  function automatic real fabs(real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // ---- parameter file ---------------------------------------------------------------------------
  function automatic real p(string name);
    for (int i = 0; i < NPAR; i++) if (par_name[i] == name) return par[i];
    $fatal(1, "modulator_model: no parameter %s", name);
    return 0.0;
  endfunction

  // Splits a line into exactly two words, a name and a number (digits, sign, point, exponent).
  function automatic bit name_value(string line, output string name, output real value);
    string words [$];
    string w;
    int i;
    w = "";
    for (i = 0; i < line.len(); i++) begin
      if (line[i] == " " || line[i] == "\t") begin
        if (w.len() > 0) begin words.push_back(w); w = ""; end
      end else w = {w, string'(line[i])};
    end
    if (w.len() > 0) words.push_back(w);
    if (words.size() != 2) return 0;
    name = words[0];
    for (i = 0; i < words[1].len(); i++)
      if (!((words[1][i] >= "0" && words[1][i] <= "9") || words[1][i] == "." || words[1][i] == "-"
            || words[1][i] == "+" || words[1][i] == "e" || words[1][i] == "E")) return 0;
    return ($sscanf(words[1], "%f", value) == 1);
  endfunction

  task automatic read_params();
    string path, line, name;
    int fd, lineno, k;
    real value;
    bit seen [NPAR];
    if (!$value$plusargs("params=%s", path)) $fatal(1, "modulator_model: no +params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "modulator_model: cannot open parameter file %s", path);
    lineno = 0;
    foreach (seen[i]) seen[i] = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      lineno++;
      // strip the line end and skip blank or comment lines
      while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"
                                || line[line.len() - 1] == " "))
        line = line.substr(0, line.len() - 2);
      if (line.len() == 0 || line[0] == "#") continue;
      if (!name_value(line, name, value))
        $fatal(1, "modulator_model: %s line %0d is not 'name value': %s", path, lineno, line);
      k = -1;
      for (int i = 0; i < NPAR; i++) if (par_name[i] == name) k = i;
      if (k < 0) $fatal(1, "modulator_model: %s line %0d: unknown parameter %s", path, lineno, name);
      if (seen[k]) $fatal(1, "modulator_model: %s line %0d: %s given twice", path, lineno, name);
      seen[k] = 1;
      par[k] = value;
    end
    $fclose(fd);
    for (int i = 0; i < NPAR; i++)
      if (!seen[i]) $fatal(1, "modulator_model: %s has no line for %s", path, par_name[i]);
    temp_c = p("temp_c"); vfs_v = p("vfs_v"); gm1_s = p("gm1_s");
    gm1_g3_a_v3 = p("gm1_g3_a_v3"); gm1_g3d1_a_s_v3 = p("gm1_g3d1_a_s_v3");
    gm1_g3d2_a_s2_v3 = p("gm1_g3d2_a_s2_v3"); g3_band_hz = p("g3_band_hz");
    int1_td_slow_s = p("int1_td_slow_s"); int1_td_fast_s = p("int1_td_fast_s");
    int2_td_slow_s = p("int2_td_slow_s"); int2_td_fast_s = p("int2_td_fast_s");
    g1_out_s = p("g1_out_s"); gm2_s = p("gm2_s"); g2_out_s = p("g2_out_s");
    c1_slow_f = p("c1_slow_f"); c1_fast_f = p("c1_fast_f"); c2_slow_f = p("c2_slow_f"); c2_fast_f = p("c2_fast_f");
    rz_t27_ohm = p("rz_t27_ohm"); rz_tc1_per_c = p("rz_tc1_per_c"); rz_tc2_per_c2 = p("rz_tc2_per_c2"); gr_s = p("gr_s");
    idac1_a = p("idac1_a"); idac2_a = p("idac2_a");
    dq1_rise_c = p("dq1_rise_c"); dq1_fall_c = p("dq1_fall_c"); dq2_rise_c = p("dq2_rise_c"); dq2_fall_c = p("dq2_fall_c");
    cmp_offset_v = p("cmp_offset_v"); cmp_hyst_v = p("cmp_hyst_v");
    n1_th_slow_v2_hz = p("n1_th_slow_v2_hz"); n1_fl_slow_v2 = p("n1_fl_slow_v2"); n1_th_fast_v2_hz = p("n1_th_fast_v2_hz"); n1_fl_fast_v2 = p("n1_fl_fast_v2");
    ndac_th_v2_hz = p("ndac_th_v2_hz"); ndac_fl_v2 = p("ndac_fl_v2");
    v1_limit_v = p("v1_limit_v"); y_limit_v = p("y_limit_v");
    if (gm1_s <= 0.0 || gm2_s <= 0.0 || c1_slow_f <= 0.0 || c1_fast_f <= 0.0 || c2_slow_f <= 0.0
        || c2_fast_f <= 0.0 || rz_t27_ohm <= 0.0 || idac1_a <= 0.0 || idac2_a < 0.0 || vfs_v <= 0.0
        || g1_out_s < 0.0 || g2_out_s < 0.0 || gr_s < 0.0 || n1_th_slow_v2_hz < 0.0 || n1_fl_slow_v2 < 0.0
        || n1_th_fast_v2_hz < 0.0 || n1_fl_fast_v2 < 0.0 || ndac_th_v2_hz < 0.0 || ndac_fl_v2 < 0.0
        || v1_limit_v <= 0.0 || y_limit_v <= 0.0 || g3_band_hz <= 0.0 || int1_td_slow_s < 0.0
        || int1_td_fast_s < 0.0 || int2_td_slow_s < 0.0 || int2_td_fast_s < 0.0)
      $fatal(1, "modulator_model: %s holds a value of the wrong sign (a Gm, C, Rz, current, density, delay, band or limit)", path);
    tg_s = 1.0 / (2.0 * PI * g3_band_hz);
    rz_ohm = rz_t27_ohm * (1.0 + rz_tc1_per_c * (temp_c - 27.0) + rz_tc2_per_c2 * (temp_c - 27.0) ** 2);
  endtask

  // ---- seeded noise -----------------------------------------------------------------------------
  function automatic real uniform01();
    rng ^= rng >> 12; rng ^= rng << 25; rng ^= rng >> 27;
    return (real'((rng * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction
  function automatic real gauss();                  // Box-Muller, one value a call
    return $sqrt(-2.0 * $ln(uniform01())) * $cos(2.0 * PI * uniform01());
  endfunction

  // Flicker lag k: corner 10^(k/2) Hz; returns the new value of a lag of variance var.
  function automatic real lag(real x, int k, real dt_s, real var_v2);
    real a;
    a = $exp(-2.0 * PI * (10.0 ** (k / 2.0)) * dt_s);
    return a * x + $sqrt((1.0 - a * a) * var_v2) * gauss();
  endfunction

  // New noise samples for the half clock of length dt_s starting now.
  task automatic draw_noise(real dt_s);
    real th1, fl1_kf, s1, sd, fmax;
    if (!noise_on) begin n1_v = 0.0; ndac_v = 0.0; return; end
    th1    = slow_sel ? n1_th_slow_v2_hz : n1_th_fast_v2_hz;
    fl1_kf = slow_sel ? n1_fl_slow_v2 : n1_fl_fast_v2;
    fmax = 1.0 / (8.0 * dt_s);                      // fs/4 (dt = T/2)
    s1 = $sqrt(th1 / (2.0 * dt_s)) * gauss();       // variance S/(2 dt): one-sided density S
    sd = $sqrt(ndac_th_v2_hz / (2.0 * dt_s)) * gauss();
    for (int k = 0; k < N_FLICKER; k++) begin
      if (10.0 ** (k / 2.0) <= fmax) begin
        fl1[k] = lag(fl1[k], k, dt_s, fl1_kf * $ln($sqrt(10.0)));
        fld[k] = lag(fld[k], k, dt_s, ndac_fl_v2 * $ln($sqrt(10.0)));
        s1 += fl1[k];
        sd += fld[k];
      end
    end
    n1_v = s1;
    ndac_v = sd;
  endtask

  // ---- the equations ----------------------------------------------------------------------------
  bit slow_sel;                                     // the bank in use: mode, sampled at each edge
  function automatic real c1_f();  return slow_sel ? c1_slow_f : c1_fast_f; endfunction
  function automatic real c2_f();  return slow_sel ? c2_slow_f : c2_fast_f; endfunction
  function automatic real td1_s(); return slow_sel ? int1_td_slow_s : int1_td_fast_s; endfunction
  function automatic real td2_s(); return slow_sel ? int2_td_slow_s : int2_td_fast_s; endfunction

  // Integrator 2's output y for the delayed v1 (v1_d), the C2 node and the DAC level
  // (algebraic: no capacitor at y).
  function automatic real y_of(real x1d, real x2, real bb);
    return (x2 + rz_ohm * (gm2_s * x1d - idac2_a * bb)) / (1.0 + rz_ohm * g2_out_s);
  endfunction
  // v1 as integrator 2's unit passes it on: the all-pass output 2 x2 - v1 (v1 when td2 = 0).
  function automatic real v1d_of(real sv [NS]);
    return (td2_s() > 0.0) ? 2.0 * sv[X2] - sv[V1] : sv[V1];
  endfunction

  // d(state)/dt for input vin (V), states sv, DAC level bb and the noise held now (n1_v, ndac_v).
  function automatic void deriv(input real vin, input real sv [NS], input real bb, output real d [NS]);
    real w, wd, u, i3;
    w = vin + n1_v;
    // integrator 1's excess phase: all-pass (1 - s td1/2)/(1 + s td1/2)
    if (td1_s() > 0.0) begin
      wd = 2.0 * sv[X1] - w;
      d[X1] = (w - sv[X1]) / (td1_s() / 2.0);
    end else begin
      wd = w;
      d[X1] = 0.0;
    end
    // integrator 2's excess phase, on v1
    d[X2] = (td2_s() > 0.0) ? (sv[V1] - sv[X2]) / (td2_s() / 2.0) : 0.0;
    // the first Gm's third-order term with its memory: i3 = G3(s) w^3
    u = w * w * w;
    d[M1] = (u - sv[M1]) / tg_s;
    d[M2] = (sv[M1] - sv[M2]) / tg_s;
    i3 = gm1_g3_a_v3 * u + gm1_g3d1_a_s_v3 * (sv[M1] - sv[M2]) / tg_s
         + gm1_g3d2_a_s2_v3 * (u - 2.0 * sv[M1] + sv[M2]) / (tg_s * tg_s);
    d[V1] = (gm1_s * wd + i3 - g1_out_s * sv[V1] - bb * (idac1_a + gm1_s * ndac_v) - gr_s * sv[VC2]) / c1_f();
    d[VC2] = (y_of(v1d_of(sv), sv[VC2], bb) - sv[VC2]) / (rz_ohm * c2_f());
  endfunction

  // Advance every state from t_last to now (input linear from vin_last_v to vin_now_v).
  task automatic advance(real vin_now_v);
    real dt_s, h, va, vm, ve, yv;
    real k1 [NS], k2 [NS], k3 [NS], k4 [NS], tmp [NS];
    bit warned;
    dt_s = ($realtime - t_last_ns) * 1.0e-9;
    if (dt_s <= 0.0) return;
    h = dt_s / RK_STEPS;
    warned = 0;
    for (int s = 0; s < RK_STEPS; s++) begin
      va = vin_last_v + (vin_now_v - vin_last_v) * (s + 0.0) / RK_STEPS;
      vm = vin_last_v + (vin_now_v - vin_last_v) * (s + 0.5) / RK_STEPS;
      ve = vin_last_v + (vin_now_v - vin_last_v) * (s + 1.0) / RK_STEPS;
      deriv(va, st, b, k1);
      for (int i = 0; i < NS; i++) tmp[i] = st[i] + h / 2.0 * k1[i];
      deriv(vm, tmp, b, k2);
      for (int i = 0; i < NS; i++) tmp[i] = st[i] + h / 2.0 * k2[i];
      deriv(vm, tmp, b, k3);
      for (int i = 0; i < NS; i++) tmp[i] = st[i] + h * k3[i];
      deriv(ve, tmp, b, k4);
      for (int i = 0; i < NS; i++) st[i] = st[i] + h / 6.0 * (k1[i] + 2.0 * k2[i] + 2.0 * k3[i] + k4[i]);
      yv = y_of(v1d_of(st), st[VC2], b);
      if (fabs(st[V1]) > v1_peak_v) v1_peak_v = fabs(st[V1]);
      if (fabs(yv) > y_peak_v) y_peak_v = fabs(yv);
      if (fabs(st[V1]) > v1_limit_v || fabs(yv) > y_limit_v) warned = 1;
    end
    if (warned) swing_warnings++;
  endtask

  // The model's own unity-gain frequency of integrator 1 (which = 1, at the C1 node, input
  // vin) or integrator 2 (which = 2, at the C2 node, input v1), in the mode slow: each
  // integrator alone, DAC and noise off, the other state held at 0 (as tune_temp measures
  // the transistors). The state equation is linear near 0: dx/dt = A x + B u, with A and B
  // taken from deriv by central differences, so H(jw) = B/(jw - A) and |H| = 1 at
  // w = sqrt(B^2 - A^2). The all-pass and memory states sit at their DC values (x1 = vin,
  // x2 = v1, m1 = m2 = vin^3): the all-pass has unit magnitude at every frequency, so it does
  // not move fu.
  function automatic real fu_hz(int which, bit slow);
    real d, a, bb, w2;
    real sv [NS], dp [NS], dm [NS];
    bit m;
    m = slow_sel;
    slow_sel = slow;                                // read by c1_f(), c2_f(), td1_s(), td2_s()
    d = 1.0e-4;
    for (int i = 0; i < NS; i++) sv[i] = 0.0;
    if (which == 1) begin
      sv[V1] = d;  deriv(0.0, sv, 0.0, dp);
      sv[V1] = -d; deriv(0.0, sv, 0.0, dm);
      a = (dp[V1] - dm[V1]) / (2.0 * d);
      sv[V1] = 0.0;
      sv[X1] = d;  sv[M1] = d * d * d;  sv[M2] = sv[M1];  deriv(d, sv, 0.0, dp);
      sv[X1] = -d; sv[M1] = -d * d * d; sv[M2] = sv[M1];  deriv(-d, sv, 0.0, dm);
      bb = (dp[V1] - dm[V1]) / (2.0 * d);
    end else begin
      sv[VC2] = d;  deriv(0.0, sv, 0.0, dp);
      sv[VC2] = -d; deriv(0.0, sv, 0.0, dm);
      a = (dp[VC2] - dm[VC2]) / (2.0 * d);
      sv[VC2] = 0.0;
      sv[V1] = d;  sv[X2] = d;  deriv(0.0, sv, 0.0, dp);
      sv[V1] = -d; sv[X2] = -d; deriv(0.0, sv, 0.0, dm);
      bb = (dp[VC2] - dm[VC2]) / (2.0 * d);
    end
    slow_sel = m;
    w2 = bb * bb - a * a;
    if (w2 <= 0.0) return 0.0;
    return $sqrt(w2) / (2.0 * PI);
  endfunction

  // ---- clocking ---------------------------------------------------------------------------------
  initial begin
    int seed, noise;
    read_params();
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    rng = 64'h9E3779B97F4A7C15 ^ longint'(seed);
    if (rng == 0) rng = 1;
    if (!$value$plusargs("noise=%d", noise)) noise = 1;
    if (noise != 0 && noise != 1) $fatal(1, "modulator_model: +noise=%0d is neither 0 nor 1", noise);
    noise_on = (noise == 1);
    for (int k = 0; k < N_FLICKER; k++) begin fl1[k] = 0.0; fld[k] = 0.0; end
    for (int i = 0; i < NS; i++) st[i] = 0.0;
    b = -1.0; q = 0; bs = 0;
    t_last_ns = $realtime; vin_last_v = 0.0; n1_v = 0.0; ndac_v = 0.0;
    swing_warnings = 0; v1_peak_v = 0.0; y_peak_v = 0.0; slow_sel = (mode == 1'b1);
    if ($test$plusargs("fu")) begin
      $display("model_fu1_slow_hz = %0.6e", fu_hz(1, 1));
      $display("model_fu1_fast_hz = %0.6e", fu_hz(1, 0));
      $display("model_fu2_slow_hz = %0.6e", fu_hz(2, 1));
      $display("model_fu2_fast_hz = %0.6e", fu_hz(2, 0));
    end
  end

  always @(posedge clk or negedge clk or negedge rst_n) begin
    real vin_now_v, dt_s;
    vin_now_v = vin_fs * vfs_v;
    dt_s = ($realtime - t_last_ns) * 1.0e-9;
    advance(vin_now_v);
    slow_sel = (mode == 1'b1);
    if (!rst_n) begin
      // integrators shorted, flip-flop cleared, the all-pass and memory states at rest
      for (int i = 0; i < NS; i++) st[i] = 0.0;
      bs <= 0; b = -1.0;
    end else if (clk) begin
      // clk rising: the comparator decides on y, its threshold moved toward the last decision
      q = (y_of(v1d_of(st), st[VC2], b) > cmp_offset_v - cmp_hyst_v * (q ? 1.0 : -1.0));
    end else begin
      // clk falling: the flip-flop takes q and the DAC moves, with its edge charge
      if (q && b < 0.0) begin
        st[V1]  = st[V1] + dq1_rise_c / c1_f();
        st[VC2] = st[VC2] + dq2_rise_c / (c2_f() * (1.0 + rz_ohm * g2_out_s));
      end else if (!q && b > 0.0) begin
        st[V1]  = st[V1] + dq1_fall_c / c1_f();
        st[VC2] = st[VC2] + dq2_fall_c / (c2_f() * (1.0 + rz_ohm * g2_out_s));
      end
      b = q ? 1.0 : -1.0;
      bs <= q;
    end
    t_last_ns = $realtime;
    vin_last_v = vin_now_v;
    if (dt_s > 0.0) draw_noise(dt_s);
  end

  final begin
    $display("model_swing_warnings = %0d", swing_warnings);
    $display("model_v1_peak_v = %0.4f", v1_peak_v);
    $display("model_y_peak_v = %0.4f", y_peak_v);
    if (swing_warnings > 0)
      $display("modulator_model: warning: %0d half clocks with |v1| > %0.3f V or |y| > %0.3f V (swing limits)",
               swing_warnings, v1_limit_v, y_limit_v);
  end
endmodule
