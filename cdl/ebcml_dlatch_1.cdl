* ebcml_dlatch_1: D latch, transparent while CK = 1 (Z = D), holds while
* CK = 0; 200 uA tail. The clock pair on the tail hands the current to the
* D pair (n1, CK=1) or to the cross-coupled hold pair on the outputs
* (n0, CK=0), whose gates are the outputs themselves. The clock pair is
* twice as wide as the others (tech.LATCH_CLOCK_FACTOR).
.SUBCKT ebcml_dlatch_1 D_P D_N CK_P CK_N Z_P Z_N VBN VDD VSS
RLP1 Z_P VDD VSS rppd w=0.5u l=5.6u m=1 b=0
RLP2 Z_P VDD VSS rppd w=0.5u l=5.6u m=1 b=0
RLN1 Z_N VDD VSS rppd w=0.5u l=5.6u m=1 b=0
RLN2 Z_N VDD VSS rppd w=0.5u l=5.6u m=1 b=0
MDP Z_N D_P n1 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
MDN Z_P D_N n1 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
MHP Z_N Z_P n0 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
MHN Z_P Z_N n0 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
MCKP n1 CK_P T VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
MCKN n0 CK_N T VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
MT1 T VBN TS VSS sg13_lv_nmos w=16u l=0.3u ng=4 m=1
MT2 TS VBN VSS VSS sg13_lv_nmos w=16u l=0.3u ng=4 m=1
.ENDS
