// Controller of the Gm-locked second-order continuous-time delta-sigma modulator: the small
// digital block beside the analog macro, clocked by the modulator clock clk (1.28 MHz in the
// slow mode, 5.12 MHz in the fast mode).
//
// Pins:
//   clk       modulator clock (the macro's clk)
//   arst_n    power-on / system reset: asserts asynchronously, released through a two-flop
//             synchronizer
//   en        enable, asynchronous to clk (two-flop synchronizer)
//   mode_req  requested mode, asynchronous to clk (two-flop synchronizer): 1 slow, 0 fast
//   bs        the macro's bitstream (retimed by the macro's flip-flop at clk falling)
//   mode      to the macro's mode pin; changes only while rst_n is low
//   rst_n     to the macro's integrator reset: low shorts the integrators and clears its
//             flip-flop
//   valid     the bitstream is usable: rises exactly VALID_CLKS clocks after rst_n rises
//   bs_q      bs registered at clk rising, 0 while valid is low (aligned with valid)
//
// Timing rule, counted in rising clk edges as the logic sees its synchronized inputs:
//   - After arst_n, and while en is low, rst_n and valid are low and mode follows mode_req.
//   - The edge at which the synchronized en is first seen high starts a hold: rst_n stays low
//     until the edge HOLD_CLKS later, at which it rises.
//   - A change of the synchronized mode_req during the hold is applied to mode at once and
//     starts the hold again. After the release, a change drops rst_n and valid at the edge
//     that sees it; mode takes the new value one edge later, with rst_n already low, and the
//     hold starts again from that edge.
//   - valid rises at the VALID_CLKS-th edge after the edge at which rst_n rose.
//   - valid falls at the edge that sees en low or a new mode, and at once on arst_n.
// Seen at the pins, an en or mode_req change that falls between two edges reaches the logic
// at the third rising edge after it (two synchronizer flops, then the state register).
// Every output is a flip-flop; there is no latch.
module ctrl #(
  // Integrator reset hold after power-up, enable or a mode change, in clk cycles. 768 clocks
  // are 150 us at 5.12 MHz (600 us at 1.28 MHz): 3.8 times the slowest settling of bias,
  // vtune and the DAC reference in the power-up runs of the whole modulator with this
  // controller (39.7 us at ss_1v62_m40, make power-up, docs/runs/powerup.txt).
  parameter int HOLD_CLKS  = 768,
  // Clocks from the release of the integrator reset to valid (the loop's settling).
  parameter int VALID_CLKS = 32,
  // Mode applied while arst_n is asserted: 1 slow, 0 fast.
  parameter bit MODE_RESET = 1'b1
) (
  input  logic clk,
  input  logic arst_n,
  input  logic en,
  input  logic mode_req,
  input  logic bs,
  output logic mode,
  output logic rst_n,
  output logic valid,
  output logic bs_q
);
  localparam int MAXC = (HOLD_CLKS > VALID_CLKS) ? HOLD_CLKS : VALID_CLKS;
  localparam int CW   = $clog2(MAXC + 1);
  localparam logic [CW-1:0] HOLD_END  = CW'(HOLD_CLKS);
  localparam logic [CW-1:0] VALID_END = CW'(VALID_CLKS - 1);

  // ---- reset synchronizer: asynchronous assertion, release two edges later ----------------
  logic rst_s1, rst_s2;                       // rst_s2: the controller's own reset, active low
  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      rst_s1 <= 1'b0;
      rst_s2 <= 1'b0;
    end else begin
      rst_s1 <= 1'b1;
      rst_s2 <= rst_s1;
    end
  end

  // ---- input synchronizers (en, mode_req) -------------------------------------------------
  logic en_s1, en_s, md_s1, md_s;
  always_ff @(posedge clk or negedge rst_s2) begin
    if (!rst_s2) begin
      en_s1 <= 1'b0;
      en_s  <= 1'b0;
      md_s1 <= MODE_RESET;
      md_s  <= MODE_RESET;
    end else begin
      en_s1 <= en;
      en_s  <= en_s1;
      md_s1 <= mode_req;
      md_s  <= md_s1;
    end
  end

  // ---- hold and valid sequencing ----------------------------------------------------------
  // rst_n low and en_s high: holding (cnt counts the hold's edges). rst_n high and valid low:
  // the wait for valid (cnt counts the edges since the release).
  logic [CW-1:0] cnt, cnt_d;
  logic          rst_n_d, valid_d, mode_d;

  always_comb begin
    rst_n_d = rst_n;
    valid_d = valid;
    mode_d  = mode;
    cnt_d   = cnt;
    if (!en_s) begin                          // disabled: held, mode follows the request
      rst_n_d = 1'b0;
      valid_d = 1'b0;
      mode_d  = md_s;
      cnt_d   = '0;
    end else if (!rst_n) begin                // hold
      mode_d = md_s;
      if (md_s != mode) begin                 // mode applied now: the hold starts again
        cnt_d = CW'(1);
      end else if (cnt == HOLD_END) begin     // hold over: release the integrators
        rst_n_d = 1'b1;
        cnt_d   = '0;
      end else begin
        cnt_d = cnt + CW'(1);
      end
    end else if (md_s != mode) begin          // new mode while running: reset first
      rst_n_d = 1'b0;
      valid_d = 1'b0;
      cnt_d   = '0;
    end else if (!valid) begin                // wait for the loop to settle
      if (cnt == VALID_END) valid_d = 1'b1;
      cnt_d = cnt + CW'(1);
    end
  end

  always_ff @(posedge clk or negedge rst_s2) begin
    if (!rst_s2) begin
      rst_n <= 1'b0;
      valid <= 1'b0;
      mode  <= MODE_RESET;
      cnt   <= '0;
      bs_q  <= 1'b0;
    end else begin
      rst_n <= rst_n_d;
      valid <= valid_d;
      mode  <= mode_d;
      cnt   <= cnt_d;
      bs_q  <= bs & valid_d;
    end
  end
endmodule
