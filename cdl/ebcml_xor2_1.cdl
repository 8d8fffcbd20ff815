* ebcml_xor2_1: XOR2 on Z_P, XNOR2 on Z_N; 200 uA tail (2 units).
* B on the tail picks one of two A pairs: on n1 (B=1) A=1 pulls Z_P low,
* on n2 (B=0) A=1 pulls Z_N low.
.SUBCKT ebcml_xor2_1 A_P A_N B_P B_N Z_P Z_N VBN VDD VSS
RLP1 Z_P VDD VSS rppd w=0.5u l=5.6u m=1 b=0
RLP2 Z_P VDD VSS rppd w=0.5u l=5.6u m=1 b=0
RLN1 Z_N VDD VSS rppd w=0.5u l=5.6u m=1 b=0
RLN2 Z_N VDD VSS rppd w=0.5u l=5.6u m=1 b=0
MA1P Z_P A_P n1 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
MA1N Z_N A_N n1 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
MA0P Z_N A_P n2 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
MA0N Z_P A_N n2 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
MBP n1 B_P T VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
MBN n2 B_N T VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
MT1 T VBN TS VSS sg13_lv_nmos w=16u l=0.3u ng=4 m=1
MT2 TS VBN VSS VSS sg13_lv_nmos w=16u l=0.3u ng=4 m=1
.ENDS
