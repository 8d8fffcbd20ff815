* ebcml_or2_1: OR2 on Z_P, NOR2 on Z_N; 200 uA tail (2 units).
* The AND2 tree with every pair read the other way round (De Morgan):
* B=1 pulls Z_N low; B=0 hands the current to A on n1.
.SUBCKT ebcml_or2_1 A_P A_N B_P B_N Z_P Z_N VBN VDD VSS
RLP1 Z_P VDD VSS rppd w=0.5u l=5.6u m=1 b=0
RLP2 Z_P VDD VSS rppd w=0.5u l=5.6u m=1 b=0
RLN1 Z_N VDD VSS rppd w=0.5u l=5.6u m=1 b=0
RLN2 Z_N VDD VSS rppd w=0.5u l=5.6u m=1 b=0
MAP Z_N A_P n1 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
MAN Z_P A_N n1 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
MBP Z_N B_P T VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
MBN n1 B_N T VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
MT1 T VBN TS VSS sg13_lv_nmos w=16u l=0.3u ng=4 m=1
MT2 TS VBN VSS VSS sg13_lv_nmos w=16u l=0.3u ng=4 m=1
.ENDS
