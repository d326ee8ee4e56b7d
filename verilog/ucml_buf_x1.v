// ucml_buf_x1
module ucml_buf_x1 (A, A_N, Y, Y_N);
  input A, A_N;
  output Y, Y_N;

  assign Y = A;
  assign Y_N = ~A;
endmodule
