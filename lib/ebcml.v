// ebcml_buf_1: Z = A (CML buffer)
`timescale 1ps/1fs
module ebcml_buf_1 (A_P, A_N, Z_P, Z_N
`ifdef USE_POWER_PINS
  , VBN, VDD, VSS
`endif
  );
`ifdef USE_POWER_PINS
  inout VBN, VDD, VSS;
`endif
  input A_P, A_N;
  output Z_P, Z_N;
  wire valid = ((A_P ^ A_N) === 1'b1);
  wire f = (A_P);
  assign Z_P = valid ? f : 1'bx;
  assign Z_N = valid ? ~f : 1'bx;
  specify
    specparam t_rise = 46.2, t_fall = 46.2;
    (A_P *> Z_P) = (t_rise, t_fall);
    (A_P *> Z_N) = (t_rise, t_fall);
    (A_N *> Z_P) = (t_rise, t_fall);
    (A_N *> Z_N) = (t_rise, t_fall);
  endspecify
endmodule

// ebcml_buf_2: Z = A (CML buffer)
`timescale 1ps/1fs
module ebcml_buf_2 (A_P, A_N, Z_P, Z_N
`ifdef USE_POWER_PINS
  , VBN, VDD, VSS
`endif
  );
`ifdef USE_POWER_PINS
  inout VBN, VDD, VSS;
`endif
  input A_P, A_N;
  output Z_P, Z_N;
  wire valid = ((A_P ^ A_N) === 1'b1);
  wire f = (A_P);
  assign Z_P = valid ? f : 1'bx;
  assign Z_N = valid ? ~f : 1'bx;
  specify
    specparam t_rise = 48.7, t_fall = 48.7;
    (A_P *> Z_P) = (t_rise, t_fall);
    (A_P *> Z_N) = (t_rise, t_fall);
    (A_N *> Z_P) = (t_rise, t_fall);
    (A_N *> Z_N) = (t_rise, t_fall);
  endspecify
endmodule

// ebcml_lsbuf_1: Z = A, outputs one level step (0.20 V) down: drives level-2 inputs
`timescale 1ps/1fs
module ebcml_lsbuf_1 (A_P, A_N, Z_P, Z_N
`ifdef USE_POWER_PINS
  , VBN, VDD, VSS
`endif
  );
`ifdef USE_POWER_PINS
  inout VBN, VDD, VSS;
`endif
  input A_P, A_N;
  output Z_P, Z_N;
  wire valid = ((A_P ^ A_N) === 1'b1);
  wire f = (A_P);
  assign Z_P = valid ? f : 1'bx;
  assign Z_N = valid ? ~f : 1'bx;
  specify
    specparam t_rise = 45.6, t_fall = 45.6;
    (A_P *> Z_P) = (t_rise, t_fall);
    (A_P *> Z_N) = (t_rise, t_fall);
    (A_N *> Z_P) = (t_rise, t_fall);
    (A_N *> Z_N) = (t_rise, t_fall);
  endspecify
endmodule

// ebcml_ls2buf_1: Z = A, outputs two level steps (0.40 V) down: drives level-3 inputs
`timescale 1ps/1fs
module ebcml_ls2buf_1 (A_P, A_N, Z_P, Z_N
`ifdef USE_POWER_PINS
  , VBN, VDD, VSS
`endif
  );
`ifdef USE_POWER_PINS
  inout VBN, VDD, VSS;
`endif
  input A_P, A_N;
  output Z_P, Z_N;
  wire valid = ((A_P ^ A_N) === 1'b1);
  wire f = (A_P);
  assign Z_P = valid ? f : 1'bx;
  assign Z_N = valid ? ~f : 1'bx;
  specify
    specparam t_rise = 43.3, t_fall = 43.3;
    (A_P *> Z_P) = (t_rise, t_fall);
    (A_P *> Z_N) = (t_rise, t_fall);
    (A_N *> Z_P) = (t_rise, t_fall);
    (A_N *> Z_N) = (t_rise, t_fall);
  endspecify
endmodule

// ebcml_and2_1: Z = A & B (Z_N: NAND2)
`timescale 1ps/1fs
module ebcml_and2_1 (A_P, A_N, B_P, B_N, Z_P, Z_N
`ifdef USE_POWER_PINS
  , VBN, VDD, VSS
`endif
  );
`ifdef USE_POWER_PINS
  inout VBN, VDD, VSS;
`endif
  input A_P, A_N;
  input B_P, B_N;
  output Z_P, Z_N;
  wire valid = ((A_P ^ A_N) === 1'b1) & ((B_P ^ B_N) === 1'b1);
  wire f = (A_P & B_P);
  assign Z_P = valid ? f : 1'bx;
  assign Z_N = valid ? ~f : 1'bx;
  specify
    specparam t_rise = 73.3, t_fall = 73.3;
    (A_P *> Z_P) = (t_rise, t_fall);
    (A_P *> Z_N) = (t_rise, t_fall);
    (A_N *> Z_P) = (t_rise, t_fall);
    (A_N *> Z_N) = (t_rise, t_fall);
    (B_P *> Z_P) = (t_rise, t_fall);
    (B_P *> Z_N) = (t_rise, t_fall);
    (B_N *> Z_P) = (t_rise, t_fall);
    (B_N *> Z_N) = (t_rise, t_fall);
  endspecify
endmodule

// ebcml_or2_1: Z = A | B (Z_N: NOR2)
`timescale 1ps/1fs
module ebcml_or2_1 (A_P, A_N, B_P, B_N, Z_P, Z_N
`ifdef USE_POWER_PINS
  , VBN, VDD, VSS
`endif
  );
`ifdef USE_POWER_PINS
  inout VBN, VDD, VSS;
`endif
  input A_P, A_N;
  input B_P, B_N;
  output Z_P, Z_N;
  wire valid = ((A_P ^ A_N) === 1'b1) & ((B_P ^ B_N) === 1'b1);
  wire f = (~A_P & B_P) | (A_P & ~B_P) | (A_P & B_P);
  assign Z_P = valid ? f : 1'bx;
  assign Z_N = valid ? ~f : 1'bx;
  specify
    specparam t_rise = 70.8, t_fall = 70.8;
    (A_P *> Z_P) = (t_rise, t_fall);
    (A_P *> Z_N) = (t_rise, t_fall);
    (A_N *> Z_P) = (t_rise, t_fall);
    (A_N *> Z_N) = (t_rise, t_fall);
    (B_P *> Z_P) = (t_rise, t_fall);
    (B_P *> Z_N) = (t_rise, t_fall);
    (B_N *> Z_P) = (t_rise, t_fall);
    (B_N *> Z_N) = (t_rise, t_fall);
  endspecify
endmodule

// ebcml_and3_1: Z = A & B & C (Z_N: NAND3)
`timescale 1ps/1fs
module ebcml_and3_1 (A_P, A_N, B_P, B_N, C_P, C_N, Z_P, Z_N
`ifdef USE_POWER_PINS
  , VBN, VDD, VSS
`endif
  );
`ifdef USE_POWER_PINS
  inout VBN, VDD, VSS;
`endif
  input A_P, A_N;
  input B_P, B_N;
  input C_P, C_N;
  output Z_P, Z_N;
  wire valid = ((A_P ^ A_N) === 1'b1) & ((B_P ^ B_N) === 1'b1) & ((C_P ^ C_N) === 1'b1);
  wire f = (A_P & B_P & C_P);
  assign Z_P = valid ? f : 1'bx;
  assign Z_N = valid ? ~f : 1'bx;
  specify
    specparam t_rise = 164.7, t_fall = 164.7;
    (A_P *> Z_P) = (t_rise, t_fall);
    (A_P *> Z_N) = (t_rise, t_fall);
    (A_N *> Z_P) = (t_rise, t_fall);
    (A_N *> Z_N) = (t_rise, t_fall);
    (B_P *> Z_P) = (t_rise, t_fall);
    (B_P *> Z_N) = (t_rise, t_fall);
    (B_N *> Z_P) = (t_rise, t_fall);
    (B_N *> Z_N) = (t_rise, t_fall);
    (C_P *> Z_P) = (t_rise, t_fall);
    (C_P *> Z_N) = (t_rise, t_fall);
    (C_N *> Z_P) = (t_rise, t_fall);
    (C_N *> Z_N) = (t_rise, t_fall);
  endspecify
endmodule

// ebcml_ao21_1: Z = A1 & A2 | B (Z_N: AOI21)
`timescale 1ps/1fs
module ebcml_ao21_1 (A1_P, A1_N, A2_P, A2_N, B_P, B_N, Z_P, Z_N
`ifdef USE_POWER_PINS
  , VBN, VDD, VSS
`endif
  );
`ifdef USE_POWER_PINS
  inout VBN, VDD, VSS;
`endif
  input A1_P, A1_N;
  input A2_P, A2_N;
  input B_P, B_N;
  output Z_P, Z_N;
  wire valid = ((A1_P ^ A1_N) === 1'b1) & ((A2_P ^ A2_N) === 1'b1) & ((B_P ^ B_N) === 1'b1);
  wire f = (~A1_P & ~A2_P & B_P) | (~A1_P & A2_P & B_P) | (A1_P & ~A2_P & B_P) | (A1_P & A2_P & ~B_P) | (A1_P & A2_P & B_P);
  assign Z_P = valid ? f : 1'bx;
  assign Z_N = valid ? ~f : 1'bx;
  specify
    specparam t_rise = 126.8, t_fall = 126.8;
    (A1_P *> Z_P) = (t_rise, t_fall);
    (A1_P *> Z_N) = (t_rise, t_fall);
    (A1_N *> Z_P) = (t_rise, t_fall);
    (A1_N *> Z_N) = (t_rise, t_fall);
    (A2_P *> Z_P) = (t_rise, t_fall);
    (A2_P *> Z_N) = (t_rise, t_fall);
    (A2_N *> Z_P) = (t_rise, t_fall);
    (A2_N *> Z_N) = (t_rise, t_fall);
    (B_P *> Z_P) = (t_rise, t_fall);
    (B_P *> Z_N) = (t_rise, t_fall);
    (B_N *> Z_P) = (t_rise, t_fall);
    (B_N *> Z_N) = (t_rise, t_fall);
  endspecify
endmodule

// ebcml_oa21_1: Z = (A1 | A2) & B (Z_N: OAI21)
`timescale 1ps/1fs
module ebcml_oa21_1 (A1_P, A1_N, A2_P, A2_N, B_P, B_N, Z_P, Z_N
`ifdef USE_POWER_PINS
  , VBN, VDD, VSS
`endif
  );
`ifdef USE_POWER_PINS
  inout VBN, VDD, VSS;
`endif
  input A1_P, A1_N;
  input A2_P, A2_N;
  input B_P, B_N;
  output Z_P, Z_N;
  wire valid = ((A1_P ^ A1_N) === 1'b1) & ((A2_P ^ A2_N) === 1'b1) & ((B_P ^ B_N) === 1'b1);
  wire f = (~A1_P & A2_P & B_P) | (A1_P & ~A2_P & B_P) | (A1_P & A2_P & B_P);
  assign Z_P = valid ? f : 1'bx;
  assign Z_N = valid ? ~f : 1'bx;
  specify
    specparam t_rise = 129.4, t_fall = 129.4;
    (A1_P *> Z_P) = (t_rise, t_fall);
    (A1_P *> Z_N) = (t_rise, t_fall);
    (A1_N *> Z_P) = (t_rise, t_fall);
    (A1_N *> Z_N) = (t_rise, t_fall);
    (A2_P *> Z_P) = (t_rise, t_fall);
    (A2_P *> Z_N) = (t_rise, t_fall);
    (A2_N *> Z_P) = (t_rise, t_fall);
    (A2_N *> Z_N) = (t_rise, t_fall);
    (B_P *> Z_P) = (t_rise, t_fall);
    (B_P *> Z_N) = (t_rise, t_fall);
    (B_N *> Z_P) = (t_rise, t_fall);
    (B_N *> Z_N) = (t_rise, t_fall);
  endspecify
endmodule

// ebcml_xor2_1: Z = A ^ B (Z_N: XNOR2)
`timescale 1ps/1fs
module ebcml_xor2_1 (A_P, A_N, B_P, B_N, Z_P, Z_N
`ifdef USE_POWER_PINS
  , VBN, VDD, VSS
`endif
  );
`ifdef USE_POWER_PINS
  inout VBN, VDD, VSS;
`endif
  input A_P, A_N;
  input B_P, B_N;
  output Z_P, Z_N;
  wire valid = ((A_P ^ A_N) === 1'b1) & ((B_P ^ B_N) === 1'b1);
  wire f = (~A_P & B_P) | (A_P & ~B_P);
  assign Z_P = valid ? f : 1'bx;
  assign Z_N = valid ? ~f : 1'bx;
  specify
    specparam t_rise = 100.4, t_fall = 100.4;
    (A_P *> Z_P) = (t_rise, t_fall);
    (A_P *> Z_N) = (t_rise, t_fall);
    (A_N *> Z_P) = (t_rise, t_fall);
    (A_N *> Z_N) = (t_rise, t_fall);
    (B_P *> Z_P) = (t_rise, t_fall);
    (B_P *> Z_N) = (t_rise, t_fall);
    (B_N *> Z_P) = (t_rise, t_fall);
    (B_N *> Z_N) = (t_rise, t_fall);
  endspecify
endmodule

// ebcml_mux2_1: Z = S ? A1 : A0
`timescale 1ps/1fs
module ebcml_mux2_1 (A0_P, A0_N, A1_P, A1_N, S_P, S_N, Z_P, Z_N
`ifdef USE_POWER_PINS
  , VBN, VDD, VSS
`endif
  );
`ifdef USE_POWER_PINS
  inout VBN, VDD, VSS;
`endif
  input A0_P, A0_N;
  input A1_P, A1_N;
  input S_P, S_N;
  output Z_P, Z_N;
  wire valid = ((A0_P ^ A0_N) === 1'b1) & ((A1_P ^ A1_N) === 1'b1) & ((S_P ^ S_N) === 1'b1);
  wire f = (~A0_P & A1_P & S_P) | (A0_P & ~A1_P & ~S_P) | (A0_P & A1_P & ~S_P) | (A0_P & A1_P & S_P);
  assign Z_P = valid ? f : 1'bx;
  assign Z_N = valid ? ~f : 1'bx;
  specify
    specparam t_rise = 100.5, t_fall = 100.5;
    (A0_P *> Z_P) = (t_rise, t_fall);
    (A0_P *> Z_N) = (t_rise, t_fall);
    (A0_N *> Z_P) = (t_rise, t_fall);
    (A0_N *> Z_N) = (t_rise, t_fall);
    (A1_P *> Z_P) = (t_rise, t_fall);
    (A1_P *> Z_N) = (t_rise, t_fall);
    (A1_N *> Z_P) = (t_rise, t_fall);
    (A1_N *> Z_N) = (t_rise, t_fall);
    (S_P *> Z_P) = (t_rise, t_fall);
    (S_P *> Z_N) = (t_rise, t_fall);
    (S_N *> Z_P) = (t_rise, t_fall);
    (S_N *> Z_N) = (t_rise, t_fall);
  endspecify
endmodule

// ebcml_dlatch_1: D latch: Z = D while CK = 1, holds while CK = 0
`timescale 1ps/1fs
module ebcml_dlatch_1 (D_P, D_N, CK_P, CK_N, Z_P, Z_N
`ifdef USE_POWER_PINS
  , VBN, VDD, VSS
`endif
  );
`ifdef USE_POWER_PINS
  inout VBN, VDD, VSS;
`endif
  input D_P, D_N;
  input CK_P, CK_N;
  output Z_P, Z_N;
  wire ck_ok = ((CK_P ^ CK_N) === 1'b1);
  wire d_ok = ((D_P ^ D_N) === 1'b1);
  wire f = (D_P);
  // Power-up state 0: the model starts in the all-zero lock of an
  // LFSR, the worst case for a PRBS (its start logic must leave it).
  reg q = 1'b0;
  always @* if (ck_ok && CK_P === 1'b1) q = d_ok ? f : 1'bx;
  assign Z_P = ck_ok ? q : 1'bx;
  assign Z_N = ck_ok ? ~q : 1'bx;
  specify
    specparam t_d_z = 80.7, t_ck_z = 122.9;
    (D_P *> Z_P) = (t_d_z, t_d_z);
    (D_P *> Z_N) = (t_d_z, t_d_z);
    (D_N *> Z_P) = (t_d_z, t_d_z);
    (D_N *> Z_N) = (t_d_z, t_d_z);
    (CK_P *> Z_P) = (t_ck_z, t_ck_z);
    (CK_P *> Z_N) = (t_ck_z, t_ck_z);
    (CK_N *> Z_P) = (t_ck_z, t_ck_z);
    (CK_N *> Z_N) = (t_ck_z, t_ck_z);
  endspecify
endmodule

// ebcml_xorlatch_1: XOR latch: Z = A ^ B while CK = 1, holds while CK = 0
`timescale 1ps/1fs
module ebcml_xorlatch_1 (A_P, A_N, B_P, B_N, CK_P, CK_N, Z_P, Z_N
`ifdef USE_POWER_PINS
  , VBN, VDD, VSS
`endif
  );
`ifdef USE_POWER_PINS
  inout VBN, VDD, VSS;
`endif
  input A_P, A_N;
  input B_P, B_N;
  input CK_P, CK_N;
  output Z_P, Z_N;
  wire ck_ok = ((CK_P ^ CK_N) === 1'b1);
  wire d_ok = ((A_P ^ A_N) === 1'b1) & ((B_P ^ B_N) === 1'b1);
  wire f = (~A_P & B_P) | (A_P & ~B_P);
  // Power-up state 0: the model starts in the all-zero lock of an
  // LFSR, the worst case for a PRBS (its start logic must leave it).
  reg q = 1'b0;
  always @* if (ck_ok && CK_P === 1'b1) q = d_ok ? f : 1'bx;
  assign Z_P = ck_ok ? q : 1'bx;
  assign Z_N = ck_ok ? ~q : 1'bx;
  specify
    specparam t_d_z = 133.2, t_ck_z = 172.3;
    (A_P *> Z_P) = (t_d_z, t_d_z);
    (A_P *> Z_N) = (t_d_z, t_d_z);
    (A_N *> Z_P) = (t_d_z, t_d_z);
    (A_N *> Z_N) = (t_d_z, t_d_z);
    (B_P *> Z_P) = (t_d_z, t_d_z);
    (B_P *> Z_N) = (t_d_z, t_d_z);
    (B_N *> Z_P) = (t_d_z, t_d_z);
    (B_N *> Z_N) = (t_d_z, t_d_z);
    (CK_P *> Z_P) = (t_ck_z, t_ck_z);
    (CK_P *> Z_N) = (t_ck_z, t_ck_z);
    (CK_N *> Z_P) = (t_ck_z, t_ck_z);
    (CK_N *> Z_N) = (t_ck_z, t_ck_z);
  endspecify
endmodule

// ebcml_buf_10: Z = A (fast buffer, 1 mA)
`timescale 1ps/1fs
module ebcml_buf_10 (A_P, A_N, Z_P, Z_N
`ifdef USE_POWER_PINS
  , VBN, VDD, VSS
`endif
  );
`ifdef USE_POWER_PINS
  inout VBN, VDD, VSS;
`endif
  input A_P, A_N;
  output Z_P, Z_N;
  wire valid = ((A_P ^ A_N) === 1'b1);
  wire f = (A_P);
  assign Z_P = valid ? f : 1'bx;
  assign Z_N = valid ? ~f : 1'bx;
  specify
    specparam t_rise = 19.2, t_fall = 19.2;
    (A_P *> Z_P) = (t_rise, t_fall);
    (A_P *> Z_N) = (t_rise, t_fall);
    (A_N *> Z_P) = (t_rise, t_fall);
    (A_N *> Z_N) = (t_rise, t_fall);
  endspecify
endmodule

// ebcml_buf_20: Z = A (fast buffer, 2 mA)
`timescale 1ps/1fs
module ebcml_buf_20 (A_P, A_N, Z_P, Z_N
`ifdef USE_POWER_PINS
  , VBN, VDD, VSS
`endif
  );
`ifdef USE_POWER_PINS
  inout VBN, VDD, VSS;
`endif
  input A_P, A_N;
  output Z_P, Z_N;
  wire valid = ((A_P ^ A_N) === 1'b1);
  wire f = (A_P);
  assign Z_P = valid ? f : 1'bx;
  assign Z_N = valid ? ~f : 1'bx;
  specify
    specparam t_rise = 21.7, t_fall = 21.7;
    (A_P *> Z_P) = (t_rise, t_fall);
    (A_P *> Z_N) = (t_rise, t_fall);
    (A_N *> Z_P) = (t_rise, t_fall);
    (A_N *> Z_N) = (t_rise, t_fall);
  endspecify
endmodule

// ebcml_lsbuf_10: Z = A, outputs one fast level step (0.10 V) down: drives fast level-2 inputs
`timescale 1ps/1fs
module ebcml_lsbuf_10 (A_P, A_N, Z_P, Z_N
`ifdef USE_POWER_PINS
  , VBN, VDD, VSS
`endif
  );
`ifdef USE_POWER_PINS
  inout VBN, VDD, VSS;
`endif
  input A_P, A_N;
  output Z_P, Z_N;
  wire valid = ((A_P ^ A_N) === 1'b1);
  wire f = (A_P);
  assign Z_P = valid ? f : 1'bx;
  assign Z_N = valid ? ~f : 1'bx;
  specify
    specparam t_rise = 18.8, t_fall = 18.8;
    (A_P *> Z_P) = (t_rise, t_fall);
    (A_P *> Z_N) = (t_rise, t_fall);
    (A_N *> Z_P) = (t_rise, t_fall);
    (A_N *> Z_N) = (t_rise, t_fall);
  endspecify
endmodule

// ebcml_ls2buf_10: Z = A, outputs two fast level steps (0.20 V) down: drives fast level-3 inputs
`timescale 1ps/1fs
module ebcml_ls2buf_10 (A_P, A_N, Z_P, Z_N
`ifdef USE_POWER_PINS
  , VBN, VDD, VSS
`endif
  );
`ifdef USE_POWER_PINS
  inout VBN, VDD, VSS;
`endif
  input A_P, A_N;
  output Z_P, Z_N;
  wire valid = ((A_P ^ A_N) === 1'b1);
  wire f = (A_P);
  assign Z_P = valid ? f : 1'bx;
  assign Z_N = valid ? ~f : 1'bx;
  specify
    specparam t_rise = 18.3, t_fall = 18.3;
    (A_P *> Z_P) = (t_rise, t_fall);
    (A_P *> Z_N) = (t_rise, t_fall);
    (A_N *> Z_P) = (t_rise, t_fall);
    (A_N *> Z_N) = (t_rise, t_fall);
  endspecify
endmodule

// ebcml_ckbuf_40: clock buffer: Z = A one fast level step down, drives four fast D-latch clock pairs
`timescale 1ps/1fs
module ebcml_ckbuf_40 (A_P, A_N, Z_P, Z_N
`ifdef USE_POWER_PINS
  , VBN, VDD, VSS
`endif
  );
`ifdef USE_POWER_PINS
  inout VBN, VDD, VSS;
`endif
  input A_P, A_N;
  output Z_P, Z_N;
  wire valid = ((A_P ^ A_N) === 1'b1);
  wire f = (A_P);
  assign Z_P = valid ? f : 1'bx;
  assign Z_N = valid ? ~f : 1'bx;
  specify
    specparam t_rise = 25.3, t_fall = 25.3;
    (A_P *> Z_P) = (t_rise, t_fall);
    (A_P *> Z_N) = (t_rise, t_fall);
    (A_N *> Z_P) = (t_rise, t_fall);
    (A_N *> Z_N) = (t_rise, t_fall);
  endspecify
endmodule

// ebcml_ck2buf_40: clock buffer: Z = A two fast level steps down, drives four fast XOR-latch clock pairs
`timescale 1ps/1fs
module ebcml_ck2buf_40 (A_P, A_N, Z_P, Z_N
`ifdef USE_POWER_PINS
  , VBN, VDD, VSS
`endif
  );
`ifdef USE_POWER_PINS
  inout VBN, VDD, VSS;
`endif
  input A_P, A_N;
  output Z_P, Z_N;
  wire valid = ((A_P ^ A_N) === 1'b1);
  wire f = (A_P);
  assign Z_P = valid ? f : 1'bx;
  assign Z_N = valid ? ~f : 1'bx;
  specify
    specparam t_rise = 25.0, t_fall = 25.0;
    (A_P *> Z_P) = (t_rise, t_fall);
    (A_P *> Z_N) = (t_rise, t_fall);
    (A_N *> Z_P) = (t_rise, t_fall);
    (A_N *> Z_N) = (t_rise, t_fall);
  endspecify
endmodule

// ebcml_or2_10: Z = A | B (Z_N: NOR2), fast
`timescale 1ps/1fs
module ebcml_or2_10 (A_P, A_N, B_P, B_N, Z_P, Z_N
`ifdef USE_POWER_PINS
  , VBN, VDD, VSS
`endif
  );
`ifdef USE_POWER_PINS
  inout VBN, VDD, VSS;
`endif
  input A_P, A_N;
  input B_P, B_N;
  output Z_P, Z_N;
  wire valid = ((A_P ^ A_N) === 1'b1) & ((B_P ^ B_N) === 1'b1);
  wire f = (~A_P & B_P) | (A_P & ~B_P) | (A_P & B_P);
  assign Z_P = valid ? f : 1'bx;
  assign Z_N = valid ? ~f : 1'bx;
  specify
    specparam t_rise = 40.2, t_fall = 40.2;
    (A_P *> Z_P) = (t_rise, t_fall);
    (A_P *> Z_N) = (t_rise, t_fall);
    (A_N *> Z_P) = (t_rise, t_fall);
    (A_N *> Z_N) = (t_rise, t_fall);
    (B_P *> Z_P) = (t_rise, t_fall);
    (B_P *> Z_N) = (t_rise, t_fall);
    (B_N *> Z_P) = (t_rise, t_fall);
    (B_N *> Z_N) = (t_rise, t_fall);
  endspecify
endmodule

// ebcml_mux2_10: Z = S ? A1 : A0, fast
`timescale 1ps/1fs
module ebcml_mux2_10 (A0_P, A0_N, A1_P, A1_N, S_P, S_N, Z_P, Z_N
`ifdef USE_POWER_PINS
  , VBN, VDD, VSS
`endif
  );
`ifdef USE_POWER_PINS
  inout VBN, VDD, VSS;
`endif
  input A0_P, A0_N;
  input A1_P, A1_N;
  input S_P, S_N;
  output Z_P, Z_N;
  wire valid = ((A0_P ^ A0_N) === 1'b1) & ((A1_P ^ A1_N) === 1'b1) & ((S_P ^ S_N) === 1'b1);
  wire f = (~A0_P & A1_P & S_P) | (A0_P & ~A1_P & ~S_P) | (A0_P & A1_P & ~S_P) | (A0_P & A1_P & S_P);
  assign Z_P = valid ? f : 1'bx;
  assign Z_N = valid ? ~f : 1'bx;
  specify
    specparam t_rise = 52.8, t_fall = 52.8;
    (A0_P *> Z_P) = (t_rise, t_fall);
    (A0_P *> Z_N) = (t_rise, t_fall);
    (A0_N *> Z_P) = (t_rise, t_fall);
    (A0_N *> Z_N) = (t_rise, t_fall);
    (A1_P *> Z_P) = (t_rise, t_fall);
    (A1_P *> Z_N) = (t_rise, t_fall);
    (A1_N *> Z_P) = (t_rise, t_fall);
    (A1_N *> Z_N) = (t_rise, t_fall);
    (S_P *> Z_P) = (t_rise, t_fall);
    (S_P *> Z_N) = (t_rise, t_fall);
    (S_N *> Z_P) = (t_rise, t_fall);
    (S_N *> Z_N) = (t_rise, t_fall);
  endspecify
endmodule

// ebcml_dlatch_10: fast D latch: Z = D while CK = 1, holds while CK = 0
`timescale 1ps/1fs
module ebcml_dlatch_10 (D_P, D_N, CK_P, CK_N, Z_P, Z_N
`ifdef USE_POWER_PINS
  , VBN, VDD, VSS
`endif
  );
`ifdef USE_POWER_PINS
  inout VBN, VDD, VSS;
`endif
  input D_P, D_N;
  input CK_P, CK_N;
  output Z_P, Z_N;
  wire ck_ok = ((CK_P ^ CK_N) === 1'b1);
  wire d_ok = ((D_P ^ D_N) === 1'b1);
  wire f = (D_P);
  // Power-up state 0: the model starts in the all-zero lock of an
  // LFSR, the worst case for a PRBS (its start logic must leave it).
  reg q = 1'b0;
  always @* if (ck_ok && CK_P === 1'b1) q = d_ok ? f : 1'bx;
  assign Z_P = ck_ok ? q : 1'bx;
  assign Z_N = ck_ok ? ~q : 1'bx;
  specify
    specparam t_d_z = 29.8, t_ck_z = 40.2;
    (D_P *> Z_P) = (t_d_z, t_d_z);
    (D_P *> Z_N) = (t_d_z, t_d_z);
    (D_N *> Z_P) = (t_d_z, t_d_z);
    (D_N *> Z_N) = (t_d_z, t_d_z);
    (CK_P *> Z_P) = (t_ck_z, t_ck_z);
    (CK_P *> Z_N) = (t_ck_z, t_ck_z);
    (CK_N *> Z_P) = (t_ck_z, t_ck_z);
    (CK_N *> Z_N) = (t_ck_z, t_ck_z);
  endspecify
endmodule

// ebcml_xorlatch_10: fast XOR latch: Z = A ^ B while CK = 1, holds while CK = 0
`timescale 1ps/1fs
module ebcml_xorlatch_10 (A_P, A_N, B_P, B_N, CK_P, CK_N, Z_P, Z_N
`ifdef USE_POWER_PINS
  , VBN, VDD, VSS
`endif
  );
`ifdef USE_POWER_PINS
  inout VBN, VDD, VSS;
`endif
  input A_P, A_N;
  input B_P, B_N;
  input CK_P, CK_N;
  output Z_P, Z_N;
  wire ck_ok = ((CK_P ^ CK_N) === 1'b1);
  wire d_ok = ((A_P ^ A_N) === 1'b1) & ((B_P ^ B_N) === 1'b1);
  wire f = (~A_P & B_P) | (A_P & ~B_P);
  // Power-up state 0: the model starts in the all-zero lock of an
  // LFSR, the worst case for a PRBS (its start logic must leave it).
  reg q = 1'b0;
  always @* if (ck_ok && CK_P === 1'b1) q = d_ok ? f : 1'bx;
  assign Z_P = ck_ok ? q : 1'bx;
  assign Z_N = ck_ok ? ~q : 1'bx;
  specify
    specparam t_d_z = 67.3, t_ck_z = 75.1;
    (A_P *> Z_P) = (t_d_z, t_d_z);
    (A_P *> Z_N) = (t_d_z, t_d_z);
    (A_N *> Z_P) = (t_d_z, t_d_z);
    (A_N *> Z_N) = (t_d_z, t_d_z);
    (B_P *> Z_P) = (t_d_z, t_d_z);
    (B_P *> Z_N) = (t_d_z, t_d_z);
    (B_N *> Z_P) = (t_d_z, t_d_z);
    (B_N *> Z_N) = (t_d_z, t_d_z);
    (CK_P *> Z_P) = (t_ck_z, t_ck_z);
    (CK_P *> Z_N) = (t_ck_z, t_ck_z);
    (CK_N *> Z_P) = (t_ck_z, t_ck_z);
    (CK_N *> Z_N) = (t_ck_z, t_ck_z);
  endspecify
endmodule

// ebcml_csf_1: clock source follower (the paper's): Z = A one V_GS lower
`timescale 1ps/1fs
module ebcml_csf_1 (A_P, A_N, Z_P, Z_N
`ifdef USE_POWER_PINS
  , VBN, VDD, VSS
`endif
  );
`ifdef USE_POWER_PINS
  inout VBN, VDD, VSS;
`endif
  input A_P, A_N;
  output Z_P, Z_N;
  wire valid = ((A_P ^ A_N) === 1'b1);
  wire f = (A_P);
  assign Z_P = valid ? f : 1'bx;
  assign Z_N = valid ? ~f : 1'bx;
  specify
    specparam t_rise = 18.7, t_fall = 18.7;
    (A_P *> Z_P) = (t_rise, t_fall);
    (A_P *> Z_N) = (t_rise, t_fall);
    (A_N *> Z_P) = (t_rise, t_fall);
    (A_N *> Z_N) = (t_rise, t_fall);
  endspecify
endmodule

// ebcml_bias: bias reference: makes VBN for tail units of 100 uA
`timescale 1ps/1fs
module ebcml_bias (
`ifdef USE_POWER_PINS
  VBN, VDD, VSS
`endif
  );
`ifdef USE_POWER_PINS
  inout VBN, VDD, VSS;
`endif
endmodule

// ebcml_rbias: replica bias: makes VBN that holds the fast family's 0.60 V swing
`timescale 1ps/1fs
module ebcml_rbias (
`ifdef USE_POWER_PINS
  VBN, VDD, VSS
`endif
  );
`ifdef USE_POWER_PINS
  inout VBN, VDD, VSS;
`endif
endmodule

// ebcml_term: load termination: rppd from A_P and A_N to VDD
`timescale 1ps/1fs
module ebcml_term (A_P, A_N
`ifdef USE_POWER_PINS
  , VBN, VDD, VSS
`endif
  );
`ifdef USE_POWER_PINS
  inout VBN, VDD, VSS;
`endif
  input A_P, A_N;
endmodule

// ebcml_tap: substrate tap to VSS
`timescale 1ps/1fs
module ebcml_tap (
`ifdef USE_POWER_PINS
  VBN, VDD, VSS
`endif
  );
`ifdef USE_POWER_PINS
  inout VBN, VDD, VSS;
`endif
endmodule

// ebcml_fill: fill: carries VDD, VSS and VBN rails, no taps
`timescale 1ps/1fs
module ebcml_fill (
`ifdef USE_POWER_PINS
  VBN, VDD, VSS
`endif
  );
`ifdef USE_POWER_PINS
  inout VBN, VDD, VSS;
`endif
endmodule

// ebcml_and4_c: Z = A & B & C & D (Z_N: NAND4) (composition of our cells)
module ebcml_and4_c (A_P, A_N, B_P, B_N, C_P, C_N, D_P, D_N, Z_P, Z_N);
  input A_P, A_N, B_P, B_N, C_P, C_N, D_P, D_N;
  output Z_P, Z_N;
  wire n1_P, n1_N, n2_P, n2_N, n2s_P, n2s_N;
  ebcml_and2_1 u1 (.A_P(A_P), .A_N(A_N), .B_P(B_P), .B_N(B_N), .Z_P(n1_P), .Z_N(n1_N));
  ebcml_and2_1 u2 (.A_P(C_P), .A_N(C_N), .B_P(D_P), .B_N(D_N), .Z_P(n2_P), .Z_N(n2_N));
  ebcml_lsbuf_1 u3 (.A_P(n2_P), .A_N(n2_N), .Z_P(n2s_P), .Z_N(n2s_N));
  ebcml_and2_1 u4 (.A_P(n1_P), .A_N(n1_N), .B_P(n2s_P), .B_N(n2s_N), .Z_P(Z_P), .Z_N(Z_N));
endmodule

// ebcml_or4_c: Z = A | B | C | D (Z_N: NOR4, the all-zero detector) (composition of our cells)
module ebcml_or4_c (A_P, A_N, B_P, B_N, C_P, C_N, D_P, D_N, Z_P, Z_N);
  input A_P, A_N, B_P, B_N, C_P, C_N, D_P, D_N;
  output Z_P, Z_N;
  wire n1_P, n1_N, n2_P, n2_N, n2s_P, n2s_N;
  ebcml_or2_1 u1 (.A_P(A_P), .A_N(A_N), .B_P(B_P), .B_N(B_N), .Z_P(n1_P), .Z_N(n1_N));
  ebcml_or2_1 u2 (.A_P(C_P), .A_N(C_N), .B_P(D_P), .B_N(D_N), .Z_P(n2_P), .Z_N(n2_N));
  ebcml_lsbuf_1 u3 (.A_P(n2_P), .A_N(n2_N), .Z_P(n2s_P), .Z_N(n2s_N));
  ebcml_or2_1 u4 (.A_P(n1_P), .A_N(n1_N), .B_P(n2s_P), .B_N(n2s_N), .Z_P(Z_P), .Z_N(Z_N));
endmodule

// ebcml_ao22_c: Z = A1 & A2 | B1 & B2 (Z_N: AOI22) (composition of our cells)
module ebcml_ao22_c (A1_P, A1_N, A2_P, A2_N, B1_P, B1_N, B2_P, B2_N, Z_P, Z_N);
  input A1_P, A1_N, A2_P, A2_N, B1_P, B1_N, B2_P, B2_N;
  output Z_P, Z_N;
  wire n1_P, n1_N, n2_P, n2_N, n2s_P, n2s_N;
  ebcml_and2_1 u1 (.A_P(A1_P), .A_N(A1_N), .B_P(A2_P), .B_N(A2_N), .Z_P(n1_P), .Z_N(n1_N));
  ebcml_and2_1 u2 (.A_P(B1_P), .A_N(B1_N), .B_P(B2_P), .B_N(B2_N), .Z_P(n2_P), .Z_N(n2_N));
  ebcml_lsbuf_1 u3 (.A_P(n2_P), .A_N(n2_N), .Z_P(n2s_P), .Z_N(n2s_N));
  ebcml_or2_1 u4 (.A_P(n1_P), .A_N(n1_N), .B_P(n2s_P), .B_N(n2s_N), .Z_P(Z_P), .Z_N(Z_N));
endmodule

// ebcml_div2_c: Z toggles on each rising edge of CK (divide by 2): a master-slave flip-flop fed back inverted (composition of our cells)
module ebcml_div2_c (CK_P, CK_N, Z_P, Z_N);
  input CK_P, CK_N;
  output Z_P, Z_N;
  wire m_P, m_N;
  ebcml_dlatch_1 m (.D_P(Z_N), .D_N(Z_P), .CK_P(CK_N), .CK_N(CK_P), .Z_P(m_P), .Z_N(m_N));
  ebcml_dlatch_1 s (.D_P(m_P), .D_N(m_N), .CK_P(CK_P), .CK_N(CK_N), .Z_P(Z_P), .Z_N(Z_N));
endmodule
