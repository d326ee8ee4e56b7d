// ucml_latch
module ucml_latch (D, D_N, CLK, CLK_N, Q, Q_N);
  input D, D_N, CLK, CLK_N;
  output Q, Q_N;
  reg q;

  always @(*)
    if (CLK)
      q = D;
  assign Q = q;
  assign Q_N = ~q;
endmodule
