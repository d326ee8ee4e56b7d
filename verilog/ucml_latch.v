`timescale 1ps/1ps
// ucml_latch
module ucml_latch (D, D_N, CLK, CLK_N, Q, Q_N, VBN);
  input D, D_N, CLK, CLK_N, VBN;
  output Q, Q_N;
  reg q;

  always @(*)
    if (CLK)
      q = D;
  assign Q = q;
  assign Q_N = ~q;

  // specify block written by make lib (python -m ucml.characterise.verilog) from ucml_typ_1p20V_25C
  specify
    (D => Q) = (110, 93);
    (posedge CLK => (Q : D)) = (124, 146);
    (D => Q_N) = (109, 93);
    (posedge CLK => (Q_N : D)) = (124, 146);
    $setuphold(negedge CLK, D, 77, 28);
    // least CLK pulse width 156 ps, in the Liberty only
  endspecify
endmodule
