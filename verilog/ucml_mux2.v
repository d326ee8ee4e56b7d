`timescale 1ps/1ps
// ucml_mux2
module ucml_mux2 (A0, A0_N, A1, A1_N, S, S_N, Y, Y_N, VBN);
  input A0, A0_N, A1, A1_N, S, S_N, VBN;
  output Y, Y_N;

  assign Y = S ? A1 : A0;
  assign Y_N = ~Y;

  // specify block written by make lib (python -m ucml.characterise.verilog) from ucml_typ_1p20V_25C
  specify
    (A0 => Y) = (81, 78);
    (A1 => Y) = (81, 78);
    (S => Y) = (132, 143);
    (A0 => Y_N) = (82, 79);
    (A1 => Y_N) = (82, 79);
    (S => Y_N) = (134, 144);
  endspecify
endmodule
