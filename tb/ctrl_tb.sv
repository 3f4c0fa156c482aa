// Self-checking bench of the controller (rtl/ctrl.sv) around the modulator's real-number model
// (module modulator_model: model/modulator.sv, or the bench stand-in tb/modulator_standin.sv
// while the model is not there). Run: `make logic-bench` (Verilator --binary --timing).
//
// The bench drives en, mode_req and arst_n at random phases against clk (fixed seed, +seed=N),
// runs the system clock at the requested mode's rate (781.25 ns slow, 195.3125 ns fast) and
// feeds the model a DC input vin_fs. Two scoreboards of its own judge the controller:
//   1. a reference of the timing rule, in absolute edge numbers (the edge that started the
//      hold, the edge of the release), compared with rst_n, valid, mode and bs_q after every
//      rising edge ("clock_compares");
//   2. scenario checks ("checks"): the pin-to-pin latencies that the controller's description
//      states, with the hold count HOLD_CLKS and the 32 clocks to valid counted exactly, an
//      asynchronous check right after each arst_n assertion, and the bitstream mean while
//      valid against vin_fs.
// Pin-to-pin latencies (an input change between edges m and m+1):
//   en rises                 hold starts at edge m+3; rst_n rises at m+3+HOLD_CLKS
//   en falls                 rst_n and valid fall at edge m+3
//   mode_req while holding   mode changes at m+3; the hold starts again there
//   mode_req while released  rst_n and valid fall at m+3; mode changes at m+4; hold from m+4
//   arst_n released, en high hold starts at edge m+5
//   valid                    rises 32 edges after the edge at which rst_n rose
// Prints `failures = N`, `checks = M` and `clock_compares = K`; exits non-zero on a failure.
`timescale 1ns / 1ps
module ctrl_tb;
  localparam int  VALID_CLKS = 32;
  localparam bit  MODE_RESET = 1'b1;
  localparam int  WINDOW     = 1024;     // valid clocks over which the bitstream mean is taken
  localparam real MEAN_TOL   = 0.03;     // the specification's bound on the DC mean, in FS
  localparam int  EPISODES   = 40;       // disturbances after the power-up
  localparam int  MAX_EDGES  = 400000;   // bench limit, in clock edges
  localparam real T_SLOW     = 781.25;   // 1.28 MHz
  localparam real T_FAST     = 195.3125; // 5.12 MHz

  // ---- pins --------------------------------------------------------------------------------
  logic clk      = 1'b0;
  logic arst_n   = 1'b0;
  logic en       = 1'b0;
  logic mode_req = MODE_RESET;
  real  vin_fs   = 0.0;
  logic bs, mode, rst_n, valid, bs_q;

  ctrl #(.VALID_CLKS(VALID_CLKS), .MODE_RESET(MODE_RESET)) dut (
    .clk, .arst_n, .en, .mode_req, .bs, .mode, .rst_n, .valid, .bs_q
  );
  modulator_model mdl (.clk, .mode, .rst_n, .vin_fs, .bs);

  int hold;                              // the controller's HOLD_CLKS, read from the instance
  int n = 0;                             // rising clock edges so far

  // ---- random numbers: xorshift32, fixed seed ----------------------------------------------
  int unsigned rng = 32'd20261223;
  function automatic int unsigned rnd();
    rng ^= rng << 13;
    rng ^= rng >> 17;
    rng ^= rng << 5;
    return rng;
  endfunction
  function automatic real urand(real lo, real hi);
    return lo + (hi - lo) * (real'(rnd()) / 4294967296.0);
  endfunction
  function automatic int irand(int lo, int hi);
    return lo + int'(rnd() % 32'(hi - lo + 1));
  endfunction

  // ---- clock: the system runs the requested mode's clock -------------------------------------
  real period = T_SLOW;
  real t_pos  = 0.0;                     // time of the last rising edge
  initial begin
    #50;
    forever begin
      period = mode_req ? T_SLOW : T_FAST;
      t_pos  = $realtime;
      clk = 1'b1;
      #(period / 2.0);
      clk = 1'b0;
      #(period / 2.0);
    end
  end

  // ---- bookkeeping -------------------------------------------------------------------------
  int failures = 0, checks = 0, compares = 0;
  function automatic void fail(string what);
    failures++;
    if (failures <= 40) $display("FAIL: %s (edge %0d, %0t)", what, n, $time);
  endfunction
  function automatic void check(bit ok, string what);
    checks++;
    if (!ok) fail(what);
  endfunction

  // ---- reference of the timing rule (scoreboard 1) -----------------------------------------
  typedef enum int {OFF, HOLDING, RUNNING} phase_t;
  int     act_edge = 3;                  // first edge at which the controller's logic runs
  bit     arst_hit = 1'b0;               // arst_n went low since the last rising edge
  bit     en_pin [0:3];                  // pins sampled at the last four edges (index n % 4)
  bit     md_pin [0:3];
  phase_t ph = OFF;
  int     hold_from = 0;                 // edge that started the current hold
  int     rel_edge = 0;                  // edge at which rst_n rose
  bit     e_rst_n = 1'b0, e_valid = 1'b0, e_mode = MODE_RESET, e_bs_q = 1'b0;

  always @(negedge arst_n) arst_hit = 1'b1;

  always @(posedge clk) begin : reference
    bit en_seen, md_seen;
    n++;
    en_pin[n % 4] = en;
    md_pin[n % 4] = mode_req;
    // The logic runs from the third edge after arst_n is sampled low, or from the second after
    // a pulse that no edge sampled.
    if (!arst_n) act_edge = n + 3;
    else if (arst_hit) act_edge = n + 2;
    arst_hit = 1'b0;
    if (n < act_edge) begin
      ph = OFF;
      e_rst_n = 1'b0;
      e_valid = 1'b0;
      e_mode  = MODE_RESET;
    end else begin
      // An input reaches the logic two edges after it was sampled, once the synchronizers
      // run; before that the logic sees their reset values.
      en_seen = (n - 2 >= act_edge) ? en_pin[(n - 2) % 4] : 1'b0;
      md_seen = (n - 2 >= act_edge) ? md_pin[(n - 2) % 4] : MODE_RESET;
      if (!en_seen) begin
        ph = OFF;
        e_rst_n = 1'b0;
        e_valid = 1'b0;
        e_mode  = md_seen;
      end else if (ph == OFF) begin
        ph = HOLDING;
        hold_from = n;
        e_mode = md_seen;
      end else if (ph == HOLDING) begin
        if (md_seen != e_mode) begin
          e_mode = md_seen;
          hold_from = n;
        end else if (n == hold_from + hold) begin
          ph = RUNNING;
          rel_edge = n;
          e_rst_n = 1'b1;
        end
      end else if (md_seen != e_mode) begin   // running: drop first, apply the mode next edge
        ph = HOLDING;
        hold_from = n + 1;
        e_rst_n = 1'b0;
        e_valid = 1'b0;
      end else begin
        e_valid = (n >= rel_edge + VALID_CLKS);
      end
    end
    e_bs_q = bs & e_valid;
    if (n > MAX_EDGES) begin
      fail("bench did not finish within its edge limit");
      finish_bench();
    end
  end

  // Compare after every rising edge (at the falling edge, outputs settled). An arst_n
  // assertion since the rising edge clears the outputs at once.
  event sampled;
  int   n_neg = 0;
  always @(negedge clk) begin : compare
    bit r, v, md, q;
    r = e_rst_n; v = e_valid; md = e_mode; q = e_bs_q;
    if (!arst_n || arst_hit) begin
      r = 1'b0; v = 1'b0; md = MODE_RESET; q = 1'b0;
    end
    compares++;
    if (rst_n !== r || valid !== v || mode !== md || bs_q !== q)
      fail($sformatf("outputs rst_n valid mode bs_q = %b%b%b%b, reference %b%b%b%b",
                     rst_n, valid, mode, bs_q, r, v, md, q));
    if (valid && !rst_n) fail("valid high while rst_n is low");
    n_neg = n;
    -> sampled;
  end

  // ---- stimulus -------------------------------------------------------------------------------
  // Wait until the outputs after edge e are settled; returns them.
  task automatic after_edge(input int e, output bit r, output bit v, output bit md);
    if (n_neg > e) fail($sformatf("bench sequencing: edge %0d already past", e));
    while (n_neg < e) @(sampled);
    r = rst_n; v = valid; md = mode;
  endtask

  task automatic wait_edges(input int k);
    repeat (k) @(posedge clk);
  endtask

  // Move to a random phase within the next clock period; m = edges before this moment.
  task automatic random_phase(output int m);
    @(posedge clk);
    #(urand(0.05, 0.95) * period);
    m = n;
  endtask

  // A random moment after a pulse's first edge: k whole edges later (k may be 0), at a random
  // phase, never on an edge. m = edges before it.
  task automatic pulse_end(input int k, output int m);
    if (k == 0) #(urand(0.1, 0.9) * (t_pos + period - $realtime));
    else begin
      repeat (k) @(posedge clk);
      #(urand(0.05, 0.95) * period);
    end
    m = n;
  endtask

  function automatic real fabs(real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // ---- scenario checks (scoreboard 2) ------------------------------------------------------
  // The first hold after power-up gets a mode request, the next wait for valid one too; later
  // ones at random. Counts of what the run went through:
  bit force_hold = 1'b1, force_wait = 1'b1;
  int cov_hold_mode = 0, cov_wait_mode = 0, cov_seen = 0, cov_unseen = 0;

  // The hold that started at edge s: rst_n rises exactly at s + HOLD_CLKS, valid exactly
  // VALID_CLKS edges later.
  task automatic expect_release(input int s, input string what);
    bit r0, v0, m0, r1, v1, m1;
    after_edge(s + hold - 1, r0, v0, m0);
    after_edge(s + hold, r1, v1, m1);
    check(!r0 && !v0 && r1 && !v1, $sformatf("%s: rst_n rises exactly %0d edges after the hold start", what, hold));
    after_edge(s + hold + VALID_CLKS - 1, r0, v0, m0);
    after_edge(s + hold + VALID_CLKS, r1, v1, m1);
    check(r0 && !v0 && r1 && v1, $sformatf("%s: valid rises exactly %0d edges after rst_n", what, VALID_CLKS));
  endtask

  // The bitstream mean while valid, over WINDOW clocks, against vin_fs.
  task automatic check_mean(input string what);
    int  s, k;
    bit  stayed;
    real mean;
    s = 0; k = 0; stayed = 1'b1;
    repeat (WINDOW) begin
      @(sampled);
      if (!valid) stayed = 1'b0;
      else begin
        s += bs_q ? 1 : -1;
        k++;
      end
    end
    mean = (k > 0) ? real'(s) / real'(k) : 99.0;
    check(stayed, $sformatf("%s: valid stays high over %0d clocks", what, WINDOW));
    check(fabs(mean - vin_fs) <= MEAN_TOL,
          $sformatf("%s: bitstream mean %.4f against vin_fs %.4f (+-%.2f)", what, mean, vin_fs, MEAN_TOL));
  endtask

  // While holding from edge s: optionally a mode request partway; returns the hold's start.
  task automatic maybe_mode_in_hold(input int s, output int s_out);
    int m, k;
    bit r0, v0, m0, r1, v1, m1, want;
    s_out = s;
    if (!force_hold && (force_wait || irand(0, 99) >= 40)) return;
    force_hold = 1'b0;
    cov_hold_mode++;
    k = irand(2, hold - 8);
    while (n < s + k) @(posedge clk);
    random_phase(m);
    want = ~mode_req;
    mode_req = want;
    after_edge(m + 2, r0, v0, m0);
    after_edge(m + 3, r1, v1, m1);
    check(!r0 && !v0 && m0 == ~want && !r1 && !v1 && m1 == want,
          "mode request during the hold: mode changes at the third edge, rst_n still low");
    s_out = m + 3;
  endtask

  // Released, waiting for valid: optionally a mode request within the 32 clocks.
  task automatic maybe_mode_in_wait(input int s, output int s_out);
    int m, k;
    bit r0, v0, m0, r1, v1, m1, r2, v2, m2, want;
    s_out = s;
    if (!force_wait && irand(0, 99) >= 30) return;
    force_wait = 1'b0;
    cov_wait_mode++;
    k = irand(0, VALID_CLKS - 6);
    while (n < s + hold + k) @(posedge clk);
    random_phase(m);
    want = ~mode_req;
    mode_req = want;
    after_edge(m + 2, r0, v0, m0);
    after_edge(m + 3, r1, v1, m1);
    after_edge(m + 4, r2, v2, m2);
    check(r0 && !v0 && !r1 && !v1 && m1 == ~want && !r2 && !v2 && m2 == want,
          "mode request in the wait for valid: rst_n falls at the third edge, mode changes at the fourth, valid stays low");
    s_out = m + 4;
  endtask

  // From a hold start s: optional mode requests in the hold and in the wait, then the release,
  // valid and the bitstream mean.
  task automatic settle(input int s, input string what);
    int s1, s2;
    maybe_mode_in_hold(s, s1);
    if (s1 != s) begin
      expect_release(s1, {what, ", mode changed in the hold"});
      check_mean({what, ", mode changed in the hold"});
      return;
    end
    maybe_mode_in_wait(s, s2);
    if (s2 != s) begin
      expect_release(s2, {what, ", mode changed in the wait"});
      check_mean({what, ", mode changed in the wait"});
      return;
    end
    expect_release(s, what);
    check_mean(what);
  endtask

  // ---- disturbances while valid --------------------------------------------------------------
  task automatic ep_mode_change();
    int m;
    bit r0, v0, m0, r1, v1, m1, r2, v2, m2, want;
    random_phase(m);
    want = ~mode_req;
    mode_req = want;
    after_edge(m + 2, r0, v0, m0);
    after_edge(m + 3, r1, v1, m1);
    after_edge(m + 4, r2, v2, m2);
    check(r0 && v0 && !r1 && !v1, "mode request while valid: rst_n and valid fall at the third edge");
    check(m1 == ~want && m2 == want && !r2, "mode request while valid: mode changes one edge after rst_n falls");
    settle(m + 4, "mode change while valid");
  endtask

  task automatic ep_disable();
    int m, m3, k;
    bit r0, v0, m0, r1, v1, m1, want;
    random_phase(m);
    en = 1'b0;
    after_edge(m + 2, r0, v0, m0);
    after_edge(m + 3, r1, v1, m1);
    check(r0 && v0 && !r1 && !v1, "disable: rst_n and valid fall at the third edge");
    vin_fs = urand(-0.7, 0.7);
    if (irand(0, 1) == 1) begin              // a mode request while disabled
      wait_edges(irand(1, 10));
      random_phase(m3);
      want = ~mode_req;
      mode_req = want;
      after_edge(m3 + 2, r0, v0, m0);
      after_edge(m3 + 3, r1, v1, m1);
      check(m0 == ~want && m1 == want && !r0 && !r1 && !v1,
            "mode request while disabled: mode follows at the third edge, rst_n low");
    end
    k = irand(4, 60);
    wait_edges(k);
    after_edge(n, r1, v1, m1);
    check(!r1 && !v1, "disabled: rst_n and valid stay low");
    random_phase(m);
    en = 1'b1;
    settle(m + 3, "enable after a disable");
  endtask

  task automatic ep_arst();
    int m, m2;
    bit r1, v1, m1;
    random_phase(m);
    arst_n = 1'b0;
    #1;
    check(!rst_n && !valid && !bs_q && mode == MODE_RESET, "arst_n: outputs cleared at once, without a clock edge");
    pulse_end(irand(0, 3), m2);
    arst_n = 1'b1;
    after_edge(m2 + 4, r1, v1, m1);
    check(!r1 && !v1 && m1 == MODE_RESET, "after arst_n: rst_n and valid low, mode at its reset value, until the hold starts");
    settle(m2 + 5, "arst_n during a run");
  endtask

  task automatic ep_en_glitch();
    int m1, m2, c;
    bit r, v, md;
    random_phase(m1);
    en = 1'b0;
    pulse_end(irand(0, 2), m2);
    en = 1'b1;
    c = m2 - m1;                             // edges that sampled en low
    if (c == 0) cov_unseen++; else cov_seen++;
    if (c == 0) begin
      after_edge(m2 + 5, r, v, md);
      check(r && v, "en low between two edges only: no edge saw it, valid stays");
      check_mean("after an unseen en glitch");
    end else begin
      after_edge(m1 + 3, r, v, md);
      check(!r && !v, "en glitch seen by an edge: rst_n and valid fall at the third edge");
      settle(m2 + 3, "after an en glitch");
    end
  endtask

  task automatic ep_mode_glitch();
    int m1, m2, c, s;
    bit r, v, md, old;
    old = mode_req;
    random_phase(m1);
    mode_req = ~old;
    pulse_end(irand(0, 2), m2);
    mode_req = old;
    c = m2 - m1;                             // edges that sampled the other mode
    if (c == 0) cov_unseen++; else cov_seen++;
    if (c == 0) begin
      after_edge(m2 + 5, r, v, md);
      check(r && v && md == old, "mode request between two edges only: no edge saw it, valid stays");
      check_mean("after an unseen mode glitch");
    end else begin
      after_edge(m1 + 3, r, v, md);
      check(!r && !v && md == old, "mode glitch seen by an edge: rst_n and valid fall at the third edge");
      if (c >= 2) begin
        after_edge(m1 + 4, r, v, md);
        check(!r && md == ~old, "mode glitch seen by two edges: the other mode applied one edge after rst_n falls");
        s = m2 + 3;
      end else s = m1 + 4;
      after_edge(s, r, v, md);
      check(!r && md == old, "mode glitch: the requested mode is back when the last hold starts");
      expect_release(s, "after a mode glitch");
      check_mean("after a mode glitch");
    end
  endtask

  task automatic finish_bench();
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("clock_compares = %0d", compares);
    if (failures != 0) $fatal(1, "the controller failed %0d of its checks", failures);
    $finish;
  endtask

  // ---- the run -----------------------------------------------------------------------------
  initial begin : run
    int m, kind, seed;
    static int kinds [0:4] = '{0, 0, 0, 0, 0};
    bit r, v, md;
    if ($value$plusargs("seed=%d", seed)) rng = (seed == 0) ? 32'd1 : seed;
    hold = dut.HOLD_CLKS;
    $display("ctrl_tb: HOLD_CLKS = %0d, VALID_CLKS = %0d, seed %0d", hold, VALID_CLKS, rng);
    // Power-up: arst_n low from the start, en low, then arst_n released at a random phase.
    vin_fs = 0.4;
    wait_edges(irand(3, 6));
    random_phase(m);
    arst_n = 1'b1;
    for (int e = m + 1; e <= m + 12; e += 4) begin
      after_edge(e, r, v, md);
      check(!r && !v && md == MODE_RESET, "power-up: rst_n and valid low while en is low");
    end
    random_phase(m);
    en = 1'b1;
    settle(m + 3, "enable after power-up");
    for (int i = 0; i < EPISODES; i++) begin
      kind = irand(0, 4);
      kinds[kind]++;
      case (kind)
        0: ep_mode_change();
        1: ep_disable();
        2: ep_arst();
        3: ep_en_glitch();
        default: ep_mode_glitch();
      endcase
    end
    $display("ctrl_tb: episodes: %0d mode changes, %0d disables, %0d arst_n, %0d en glitches, %0d mode glitches",
             kinds[0], kinds[1], kinds[2], kinds[3], kinds[4]);
    $display("ctrl_tb: %0d mode requests in a hold, %0d in a wait for valid; %0d glitches seen by an edge, %0d unseen",
             cov_hold_mode, cov_wait_mode, cov_seen, cov_unseen);
    check(kinds[0] > 1 && kinds[1] > 0 && kinds[2] > 0 && kinds[3] > 0 && kinds[4] > 0,
          "the run holds every kind of disturbance, mode changes more than once");
    check(cov_hold_mode > 0 && cov_wait_mode > 0 && cov_seen > 0 && cov_unseen > 0,
          "the run holds mode requests in a hold and in a wait, and glitches seen and unseen");
    finish_bench();
  end
endmodule
