* ebcml_lsbuf_1: CML buffer whose loads hang from VL, one rppd (1 kOhm)
* below VDD: the whole 200 uA tail current flows through RCM, so both
* output levels sit 0.20 V lower, the levels of a level-2 input.
.SUBCKT ebcml_lsbuf_1 A_P A_N Z_P Z_N VBN VDD VSS
RCM VDD VL VSS rppd w=1u l=3.6u m=1 b=0
RLP1 Z_P VL VSS rppd w=0.5u l=5.6u m=1 b=0
RLP2 Z_P VL VSS rppd w=0.5u l=5.6u m=1 b=0
RLN1 Z_N VL VSS rppd w=0.5u l=5.6u m=1 b=0
RLN2 Z_N VL VSS rppd w=0.5u l=5.6u m=1 b=0
MAP Z_N A_P T VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
MAN Z_P A_N T VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
MT1 T VBN TS VSS sg13_lv_nmos w=16u l=0.3u ng=4 m=1
MT2 TS VBN VSS VSS sg13_lv_nmos w=16u l=0.3u ng=4 m=1
.ENDS
