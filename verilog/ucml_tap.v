`timescale 1ps/1ps
// ucml_tap
module ucml_tap (VBN);
  input VBN;
endmodule
