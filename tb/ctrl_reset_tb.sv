// Reset test of the controller (rtl/ctrl.sv) in Icarus (iverilog -g2012): `make reset-test`.
//
// Power-up: clk, en, mode_req and bs start unknown; arst_n is asserted 1 ns after time 0 and
// clk starts toggling a few ns later. While arst_n is low en, mode_req and bs stay unknown or
// take random values at random moments (fixed seed); they are known, and random, from
// before arst_n's release on. Midway through the run arst_n is asserted again with the inputs
// unknown once more. From the third rising clk edge after the first assertion on, every
// output (mode, rst_n, valid, bs_q) is sampled after each rising edge and after each falling
// edge; a sample with any output x or z counts once.
// Prints `reset_unknowns = N` (unknown samples), `reset_samples = M` and
// `reset_valid_samples = K` (samples with valid high).
`timescale 1ns / 1ps
module ctrl_reset_tb;
  localparam real T      = 195.3125;     // 5.12 MHz
  localparam int  CLOCKS = 3000;         // rising edges sampled: the hold, valid and beyond

  logic clk, arst_n, en, mode_req, bs;
  logic mode, rst_n, valid, bs_q;

  ctrl dut (.clk, .arst_n, .en, .mode_req, .bs, .mode, .rst_n, .valid, .bs_q);

  integer seed = 20261223;
  integer unknowns = 0, samples = 0, edges = 0, valid_samples = 0;
  bit     sampling = 1'b0;
  bit     inputs_known = 1'b0;

  initial begin
    clk = 1'bx;
    #5;
    clk = 1'b0;
    forever #(T / 2.0) clk = ~clk;
  end

  // Inputs: unknown while inputs_known is 0 (with some random known moments), then random
  // values at random phases, never on a clock edge.
  always @(posedge clk) begin
    #(T * (0.1 + 0.8 * ($unsigned($random(seed)) % 1000) / 1000.0));
    if (!inputs_known) begin
      en       = ($random(seed) & 3) == 0 ? $random(seed) : 1'bx;
      mode_req = ($random(seed) & 3) == 0 ? $random(seed) : 1'bx;
      bs       = 1'bx;
    end else begin
      if (($random(seed) & 1023) == 0) en = ~en;        // now and then a disable or an enable
      if (($random(seed) & 1023) == 0) mode_req = ~mode_req;
      bs = $random(seed);
    end
  end

  task automatic sample();
    samples = samples + 1;
    if (valid === 1'b1) valid_samples = valid_samples + 1;
    if ((^{mode, rst_n, valid, bs_q}) === 1'bx) begin   // any bit x or z
      unknowns = unknowns + 1;
      if (unknowns <= 10)
        $display("unknown output at %0t: mode %b rst_n %b valid %b bs_q %b", $time, mode, rst_n, valid, bs_q);
    end
  endtask

  always @(posedge clk) begin
    edges = edges + 1;
    if (edges == 3) sampling = 1'b1;
    if (sampling) #1 sample();
  end
  always @(negedge clk) if (sampling) sample();

  initial begin
    en = 1'bx; mode_req = 1'bx; bs = 1'bx; arst_n = 1'bx;
    #1 arst_n = 1'b0;
    // Released at a random phase after about 20 clocks; inputs known a clock before.
    wait (edges == 19);
    #(T * 0.3);
    inputs_known = 1'b1;
    en = 1'b1; mode_req = 1'b0; bs = 1'b0;
    wait (edges == 20);
    #(T * 0.41);
    arst_n = 1'b1;
    // Asserted again midway, with the inputs unknown, then released.
    wait (edges == CLOCKS / 2);
    #(T * 0.63);
    arst_n = 1'b0;
    inputs_known = 1'b0;
    wait (edges == CLOCKS / 2 + 9);
    #(T * 0.2);
    inputs_known = 1'b1;
    en = 1'b1; mode_req = 1'b1; bs = 1'b1;
    wait (edges == CLOCKS / 2 + 10);
    #(T * 0.77);
    arst_n = 1'b1;
    wait (edges == CLOCKS);
    #(T * 0.6);
    $display("reset_unknowns = %0d", unknowns);
    $display("reset_samples = %0d", samples);
    $display("reset_valid_samples = %0d", valid_samples);
    $finish;
  end
endmodule
