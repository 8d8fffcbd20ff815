* ebcml_xorlatch_1: the paper's XOR-latch. Transparent while CK = 1
* (Z = A ^ B through an XOR2 tree: B pair on n1, A pairs on m1/m2), holds
* while CK = 0 (cross-coupled pair on n0). Three switching levels (CK, B,
* A) above the tail: the stack limit; 8 um pairs, the clock pair 16 um
* (cells.py, tech.LATCH_CLOCK_FACTOR); 200 uA.
.SUBCKT ebcml_xorlatch_1 A_P A_N B_P B_N CK_P CK_N Z_P Z_N VBN VDD VSS
RLP1 Z_P VDD VSS rppd w=0.5u l=5.6u m=1 b=0
RLP2 Z_P VDD VSS rppd w=0.5u l=5.6u m=1 b=0
RLN1 Z_N VDD VSS rppd w=0.5u l=5.6u m=1 b=0
RLN2 Z_N VDD VSS rppd w=0.5u l=5.6u m=1 b=0
MA1P Z_P A_P m1 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
MA1N Z_N A_N m1 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
MA2P Z_N A_P m2 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
MA2N Z_P A_N m2 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
MBP m1 B_P n1 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
MBN m2 B_N n1 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
MHP Z_N Z_P n0 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
MHN Z_P Z_N n0 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
MCKP n1 CK_P T VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
MCKN n0 CK_N T VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
MT1 T VBN TS VSS sg13_lv_nmos w=16u l=0.3u ng=4 m=1
MT2 TS VBN VSS VSS sg13_lv_nmos w=16u l=0.3u ng=4 m=1
.ENDS
