* ebcml_dlatch_10: fast D latch, 1 mA: Z = D while CK = 1, holds while
* CK = 0. Data pair 8 um, hold pair 6 um in as many fingers (1.5 um:
* tech.FAST_DLATCH_HOLD_FACTOR), clock pair (level 2) 16 um.
.SUBCKT ebcml_dlatch_10 D_P D_N CK_P CK_N Z_P Z_N VBN VDD VSS
RLP1 Z_P VDD VSS rppd w=1u l=4.4u m=1 b=0
RLP2 Z_P VDD VSS rppd w=1u l=4.4u m=1 b=0
RLN1 Z_N VDD VSS rppd w=1u l=4.4u m=1 b=0
RLN2 Z_N VDD VSS rppd w=1u l=4.4u m=1 b=0
MDP Z_N D_P n1 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
MDN Z_P D_N n1 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
MHP Z_N Z_P n0 VSS sg13_lv_nmos w=6u l=0.13u ng=4 m=1
MHN Z_P Z_N n0 VSS sg13_lv_nmos w=6u l=0.13u ng=4 m=1
MCKP n1 CK_P T VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
MCKN n0 CK_N T VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
MT1 T VBN TS VSS sg13_lv_nmos w=80u l=0.3u ng=20 m=1
MT2 TS VBN VSS VSS sg13_lv_nmos w=80u l=0.3u ng=20 m=1
.ENDS
