* ebcml_oa21_1: Z_P = (A1|A2)&B, Z_N = OAI21; 200 uA tail (2 units).
* B on the tail: B=0 pulls Z_P low; B=1 hands the current (n1) to the
* A1|A2 tree: A2 on n1 (A2=1 pulls Z_N low), A1 on n2.
.SUBCKT ebcml_oa21_1 A1_P A1_N A2_P A2_N B_P B_N Z_P Z_N VBN VDD VSS
RLP1 Z_P VDD VSS rppd w=0.5u l=5.6u m=1 b=0
RLP2 Z_P VDD VSS rppd w=0.5u l=5.6u m=1 b=0
RLN1 Z_N VDD VSS rppd w=0.5u l=5.6u m=1 b=0
RLN2 Z_N VDD VSS rppd w=0.5u l=5.6u m=1 b=0
MA1P Z_N A1_P n2 VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
MA1N Z_P A1_N n2 VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
MA2P Z_N A2_P n1 VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
MA2N n2 A2_N n1 VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
MBP n1 B_P T VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
MBN Z_P B_N T VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
MT1 T VBN TS VSS sg13_lv_nmos w=16u l=0.3u ng=4 m=1
MT2 TS VBN VSS VSS sg13_lv_nmos w=16u l=0.3u ng=4 m=1
.ENDS
