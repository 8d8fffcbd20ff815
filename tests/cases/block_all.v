// block_all: every cell of the library at least once, wired by input level
// (a level-2 input from an ebcml_lsbuf_1, a level-3 input from an
// ebcml_ls2buf_1, level 1 from a plain gate or a primary input).
// Primary inputs a, b, c are pairs at CML level 1; a is terminated on chip.
// c is the clock: shifted to level 2 for the D latch's clock pair and to
// level 3 for the XOR latch's. y is the end of a chain through every logic
// gate and both latches; ck is c through the clock source follower.
// VDD, VSS and VBN are not in the netlist: the flow joins them by pin name.
module block_all (a_p, a_n, b_p, b_n, c_p, c_n, y_p, y_n, ck_p, ck_n);
  input a_p, a_n, b_p, b_n, c_p, c_n;
  output y_p, y_n, ck_p, ck_n;
  wire a1_p, a1_n, b1_p, b1_n, a2_p, a2_n, b2_p, b2_n, c3_p, c3_n;
  wire and2_p, and2_n, or2_p, or2_n, xor2_p, xor2_n, mux2_p, mux2_n;
  wire and3_p, and3_n, ao21_p, ao21_n, oa21_p, oa21_n, c2_p, c2_n, q_p, q_n;

  ebcml_bias u_bias ();
  ebcml_tap u_tap ();
  ebcml_fill u_fill ();
  ebcml_term u_term (.A_P(a_p), .A_N(a_n));

  // level makers
  ebcml_buf_1 u_buf1 (.A_P(a_p), .A_N(a_n), .Z_P(a1_p), .Z_N(a1_n));
  ebcml_buf_2 u_buf2 (.A_P(b_p), .A_N(b_n), .Z_P(b1_p), .Z_N(b1_n));
  ebcml_lsbuf_1 u_ls_a (.A_P(a_p), .A_N(a_n), .Z_P(a2_p), .Z_N(a2_n));
  ebcml_lsbuf_1 u_ls_b (.A_P(b_p), .A_N(b_n), .Z_P(b2_p), .Z_N(b2_n));
  ebcml_lsbuf_1 u_ls_c (.A_P(c_p), .A_N(c_n), .Z_P(c2_p), .Z_N(c2_n));
  ebcml_ls2buf_1 u_ls2_c (.A_P(c_p), .A_N(c_n), .Z_P(c3_p), .Z_N(c3_n));

  // the logic chain: levels A/A1 = 1, B/A2/S = 2, C/B of 3-level gates = 3
  ebcml_and2_1 u_and2 (.A_P(a1_p), .A_N(a1_n), .B_P(b2_p), .B_N(b2_n),
                       .Z_P(and2_p), .Z_N(and2_n));
  ebcml_or2_1 u_or2 (.A_P(b1_p), .A_N(b1_n), .B_P(a2_p), .B_N(a2_n),
                     .Z_P(or2_p), .Z_N(or2_n));
  ebcml_xor2_1 u_xor2 (.A_P(and2_p), .A_N(and2_n), .B_P(b2_p), .B_N(b2_n),
                       .Z_P(xor2_p), .Z_N(xor2_n));
  ebcml_mux2_1 u_mux2 (.A0_P(or2_p), .A0_N(or2_n), .A1_P(xor2_p), .A1_N(xor2_n),
                       .S_P(a2_p), .S_N(a2_n), .Z_P(mux2_p), .Z_N(mux2_n));
  ebcml_and3_1 u_and3 (.A_P(mux2_p), .A_N(mux2_n), .B_P(b2_p), .B_N(b2_n),
                       .C_P(c3_p), .C_N(c3_n), .Z_P(and3_p), .Z_N(and3_n));
  ebcml_ao21_1 u_ao21 (.A1_P(and3_p), .A1_N(and3_n), .A2_P(a2_p), .A2_N(a2_n),
                       .B_P(c3_p), .B_N(c3_n), .Z_P(ao21_p), .Z_N(ao21_n));
  ebcml_oa21_1 u_oa21 (.A1_P(ao21_p), .A1_N(ao21_n), .A2_P(b2_p), .A2_N(b2_n),
                       .B_P(c3_p), .B_N(c3_n), .Z_P(oa21_p), .Z_N(oa21_n));

  // latches: clock pair on the tail (D latch CK level 2, XOR latch CK level 3)
  ebcml_dlatch_1 u_dlatch (.D_P(oa21_p), .D_N(oa21_n), .CK_P(c2_p), .CK_N(c2_n),
                           .Z_P(q_p), .Z_N(q_n));
  ebcml_xorlatch_1 u_xorlatch (.A_P(q_p), .A_N(q_n), .B_P(b2_p), .B_N(b2_n),
                               .CK_P(c3_p), .CK_N(c3_n), .Z_P(y_p), .Z_N(y_n));

  ebcml_csf_1 u_csf (.A_P(c_p), .A_N(c_n), .Z_P(ck_p), .Z_N(ck_n));
endmodule
