module top(a, y);
  input a;
  output y;
  always @(a) y = a
endmodule
