`timescale 1ps/1ps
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

  // specify block written by make lib (python -m ucml.characterise.verilog) from ucml_typ_1p20V_25C
  specify
    (D => Q) = (109, 93);
    (posedge CLK => (Q : D)) = (123, 145);
    (D => Q_N) = (109, 93);
    (posedge CLK => (Q_N : D)) = (123, 145);
    $setuphold(negedge CLK, D, 74, -38);
    // least CLK pulse width 156 ps, in the Liberty only
  endspecify
endmodule
