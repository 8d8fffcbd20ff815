// ebcml_buf_1: Z = A (CML buffer)
`timescale 1ps/1fs
module ebcml_buf_1 (A_P, A_N, Z_P, Z_N);
  input A_P, A_N;
  output Z_P, Z_N;
  wire valid = ((A_P ^ A_N) === 1'b1);
  wire f = (A_P);
  assign Z_P = valid ? f : 1'bx;
  assign Z_N = valid ? ~f : 1'bx;
  specify
    specparam t_rise = 42.5, t_fall = 42.5;
    (A_P *> Z_P) = (t_rise, t_fall);
    (A_P *> Z_N) = (t_rise, t_fall);
    (A_N *> Z_P) = (t_rise, t_fall);
    (A_N *> Z_N) = (t_rise, t_fall);
  endspecify
endmodule

// ebcml_buf_2: Z = A (CML buffer)
`timescale 1ps/1fs
module ebcml_buf_2 (A_P, A_N, Z_P, Z_N);
  input A_P, A_N;
  output Z_P, Z_N;
  wire valid = ((A_P ^ A_N) === 1'b1);
  wire f = (A_P);
  assign Z_P = valid ? f : 1'bx;
  assign Z_N = valid ? ~f : 1'bx;
  specify
    specparam t_rise = 41.6, t_fall = 41.6;
    (A_P *> Z_P) = (t_rise, t_fall);
    (A_P *> Z_N) = (t_rise, t_fall);
    (A_N *> Z_P) = (t_rise, t_fall);
    (A_N *> Z_N) = (t_rise, t_fall);
  endspecify
endmodule

// ebcml_bias: bias reference: makes VBN for tail units of 100 uA
`timescale 1ps/1fs
module ebcml_bias ();
endmodule

// ebcml_term: load termination: rppd from A_P and A_N to VDD
`timescale 1ps/1fs
module ebcml_term (A_P, A_N);
  input A_P, A_N;
endmodule

// ebcml_tap: substrate tap to VSS
`timescale 1ps/1fs
module ebcml_tap ();
endmodule

// ebcml_fill: fill: carries VDD, VSS and VBN rails, no taps
`timescale 1ps/1fs
module ebcml_fill ();
endmodule
