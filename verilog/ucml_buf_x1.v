`timescale 1ps/1ps
// ucml_buf_x1
module ucml_buf_x1 (A, A_N, Y, Y_N, VBN);
  input A, A_N, VBN;
  output Y, Y_N;

  assign Y = A;
  assign Y_N = ~A;

  // specify block written by make lib (python -m ucml.characterise.verilog) from ucml_typ_1p20V_25C
  specify
    (A => Y) = (42, 45);
    (A => Y_N) = (42, 45);
  endspecify
endmodule
