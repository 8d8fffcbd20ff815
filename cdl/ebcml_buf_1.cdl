* ebcml_buf_1: CML buffer, 200 uA tail (2 units). Hand-written for the kit LVS.
* A_P high steers the tail through M1P and pulls Z_N low: Z_P follows A_P.
.SUBCKT ebcml_buf_1 A_P A_N Z_P Z_N VBN VDD VSS
RLP1 Z_P VDD VSS rppd w=0.5u l=5.6u m=1 b=0
RLP2 Z_P VDD VSS rppd w=0.5u l=5.6u m=1 b=0
RLN1 Z_N VDD VSS rppd w=0.5u l=5.6u m=1 b=0
RLN2 Z_N VDD VSS rppd w=0.5u l=5.6u m=1 b=0
M1P Z_N A_P T VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
M1N Z_P A_N T VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
MT1 T VBN TS VSS sg13_lv_nmos w=16u l=0.3u ng=4 m=1
MT2 TS VBN VSS VSS sg13_lv_nmos w=16u l=0.3u ng=4 m=1
.ENDS
