module top(y);
  output y;
  sky130_fd_sc_hd__conb_1 _0_ (.LO(y));
endmodule
