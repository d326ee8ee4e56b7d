// ucml_ser2
module ucml_ser2 (D0, D0_N, D1, D1_N, CKI, CKI_N, IREF, Y, Y_N);
  input D0, D0_N, D1, D1_N, CKI, CKI_N, IREF;
  output Y, Y_N;

  wire VBN;
  wire CK_LATCH0, CK_LATCH0_N, CK_LATCH1, CK_LATCH1_N, CK_MUX, CK_MUX_N;
  wire Q0, Q0_N, Q1, Q1_N, M, M_N;

  // Row in layout order, with a tap at both ends and between every two cells
  ucml_tap tap_0 (.VBN(VBN));
  ucml_bias bias (.IREF(IREF), .VBN(VBN));
  ucml_tap tap_1 (.VBN(VBN));
  ucml_buf_x1 clock_latch0 (.A(CKI), .A_N(CKI_N), .Y(CK_LATCH0), .Y_N(CK_LATCH0_N), .VBN(VBN));
  ucml_tap tap_2 (.VBN(VBN));
  ucml_latch latch0 (.D(D0), .D_N(D0_N), .CLK(CK_LATCH0), .CLK_N(CK_LATCH0_N), .Q(Q0), .Q_N(Q0_N), .VBN(VBN));
  ucml_tap tap_3 (.VBN(VBN));
  ucml_buf_x1 clock_latch1 (.A(CKI), .A_N(CKI_N), .Y(CK_LATCH1), .Y_N(CK_LATCH1_N), .VBN(VBN));
  ucml_tap tap_4 (.VBN(VBN));

  // latch1 runs on the opposite phase, so its CLK is on the buffer's Y_N and its CLK_N on Y
  ucml_latch latch1 (.D(D1), .D_N(D1_N), .CLK(CK_LATCH1_N), .CLK_N(CK_LATCH1), .Q(Q1), .Q_N(Q1_N), .VBN(VBN));
  ucml_tap tap_5 (.VBN(VBN));
  ucml_buf_x1 clock_mux (.A(CKI), .A_N(CKI_N), .Y(CK_MUX), .Y_N(CK_MUX_N), .VBN(VBN));
  ucml_tap tap_6 (.VBN(VBN));
  ucml_mux2 mux (.A0(Q0), .A0_N(Q0_N), .A1(Q1), .A1_N(Q1_N), .S(CK_MUX), .S_N(CK_MUX_N), .Y(M), .Y_N(M_N), .VBN(VBN));
  ucml_tap tap_7 (.VBN(VBN));
  ucml_buf_x1 output_buffer (.A(M), .A_N(M_N), .Y(Y), .Y_N(Y_N), .VBN(VBN));
  ucml_tap tap_8 (.VBN(VBN));
endmodule
