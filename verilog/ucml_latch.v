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
    (D => Q) = (89, 85);
    (posedge CLK => (Q : D)) = (112, 132);
    (D => Q_N) = (89, 85);
    (posedge CLK => (Q_N : D)) = (111, 131);
    $setuphold(negedge CLK, D, 68, 63);
    // least CLK pulse width 148 ps, in the Liberty only
  endspecify
endmodule
