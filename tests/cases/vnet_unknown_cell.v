module top(a, y);
  input a;
  output y;
  sky130_fd_sc_hd__xor2_1 _0_ (.A(a), .B(a), .X(y));
endmodule
