* ebcml_and2_1: AND2 on Z_P, NAND2 on Z_N; 200 uA tail (2 units).
* Level 2 (B, on the tail) steers the current to n1 when B=1, else pulls
* Z_P low; level 1 (A, on n1) pulls Z_N low when A=1, else Z_P.
.SUBCKT ebcml_and2_1 A_P A_N B_P B_N Z_P Z_N VBN VDD VSS
RLP1 Z_P VDD VSS rppd w=0.5u l=5.6u m=1 b=0
RLP2 Z_P VDD VSS rppd w=0.5u l=5.6u m=1 b=0
RLN1 Z_N VDD VSS rppd w=0.5u l=5.6u m=1 b=0
RLN2 Z_N VDD VSS rppd w=0.5u l=5.6u m=1 b=0
MAP Z_N A_P n1 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
MAN Z_P A_N n1 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
MBP n1 B_P T VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
MBN Z_P B_N T VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
MT1 T VBN TS VSS sg13_lv_nmos w=16u l=0.3u ng=4 m=1
MT2 TS VBN VSS VSS sg13_lv_nmos w=16u l=0.3u ng=4 m=1
.ENDS
