// ucml_tap
module ucml_tap (VBN);
  input VBN;
endmodule
