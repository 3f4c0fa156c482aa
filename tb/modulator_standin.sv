// Bench stand-in for the real-number model's interface, used by the controller's bench
// (tb/ctrl_tb.sv) until model/modulator.sv exists; the Makefile takes model/modulator.sv in
// its place as soon as that file is there. It is not the modulator's model.
//
// Interface (the model's): clk, mode (1 slow, 0 fast), rst_n (low: integrators shorted,
// flip-flop cleared), vin_fs (the input as a fraction of full scale), bs (1 = +full scale).
//
// A first-order 1-bit delta-sigma loop in real arithmetic, in clock units:
//   v[k+1] = v[k] + vin_fs - b[k],   b = +1 if bs else -1
//   decision q = (v >= 0) at clk rising, retimed to bs at clk falling (as the macro's
//   comparator and flip-flop do). While rst_n is low, v = 0 and bs = 0.
// A first-order loop in clock units does not depend on the mode, so mode is not used here.
module modulator_model (
  input  logic clk,
  input  logic mode,
  input  logic rst_n,
  input  real  vin_fs,
  output logic bs
);
  real  v;          // integrator state, in full-scale units
  logic q;          // comparator decision

  initial begin
    v  = 0.0;
    q  = 1'b0;
    bs = 1'b0;
  end

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      v = 0.0;
      q <= 1'b0;
    end else begin
      v = v + vin_fs - (bs ? 1.0 : -1.0);
      q <= (v >= 0.0);
    end
  end

  always @(negedge clk or negedge rst_n) begin
    if (!rst_n) bs <= 1'b0;
    else        bs <= q;
  end
endmodule
