// ucml_bias
module ucml_bias (IREF, VBN);
  input IREF;
  output VBN;
endmodule
