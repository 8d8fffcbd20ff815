* ebcml_csf_1: the clock source follower the paper puts in front of its
* clocked cells: each side an NMOS follower from VDD (8u) on its own
* two-device tail (one 100 uA unit); the outputs follow the inputs one
* V_GS lower (the shift is measured, see the datasheet).
.SUBCKT ebcml_csf_1 A_P A_N Z_P Z_N VBN VDD VSS
MFP VDD A_P Z_P VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
MFN VDD A_N Z_N VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
MTP1 Z_P VBN TSP VSS sg13_lv_nmos w=8u l=0.3u ng=2 m=1
MTP2 TSP VBN VSS VSS sg13_lv_nmos w=8u l=0.3u ng=2 m=1
MTN1 Z_N VBN TSN VSS sg13_lv_nmos w=8u l=0.3u ng=2 m=1
MTN2 TSN VBN VSS VSS sg13_lv_nmos w=8u l=0.3u ng=2 m=1
.ENDS
