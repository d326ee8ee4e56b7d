// ucml_mux2
module ucml_mux2 (A0, A0_N, A1, A1_N, S, S_N, Y, Y_N);
  input A0, A0_N, A1, A1_N, S, S_N;
  output Y, Y_N;

  assign Y = S ? A1 : A0;
  assign Y_N = ~Y;
endmodule
