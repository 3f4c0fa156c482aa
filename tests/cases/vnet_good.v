// Test netlist for tests/vnet2spice.test (written by hand, as a synthesis tool writes one)
module top(clk, arst_n, q, cnt);
  input clk;
  input arst_n;
  output q;
  output [1:0] cnt;
  wire _0_;
  wire _1_;
  (* keep *)
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .CLK(clk),
    .D(_0_),
    .Q(cnt[0]),
    .RESET_B(arst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 \u_b.r (
    .RESET_B(arst_n),
    .Q(cnt[1]),
    .D(cnt[0]),
    .CLK(clk)
  );
  sky130_fd_sc_hd__inv_1 _3_ (.A(cnt[0]), .Y(_0_));
  sky130_fd_sc_hd__nand2_1 _4_ (.A(cnt[1]), .B(1'b1), .Y(_1_));
  assign q = _1_;
endmodule
