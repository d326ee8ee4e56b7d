`timescale 1ps/1ps
// ucml_bias
module ucml_bias (IREF, VBN);
  input IREF;
  output VBN;
endmodule
