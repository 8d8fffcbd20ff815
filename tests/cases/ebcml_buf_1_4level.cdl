* Planted fault for tests/test_invariants.py: ebcml_buf_1 with four series
* switching pairs between the tail node T and the loads (one more than
* tech.MAX_SERIES_LEVELS). Each level's other drain dumps its current to
* VDD, so every device is still a proper pair on a common source.
.SUBCKT ebcml_buf_1 A_P A_N Z_P Z_N VBN VDD VSS
RLP Z_P VDD VSS rppd w=1u l=5.6u m=1 b=0
RLN Z_N VDD VSS rppd w=1u l=5.6u m=1 b=0
M1P D1 A_P T VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
M1N VDD A_N T VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
M2P D2 A_P D1 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
M2N VDD A_N D1 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
M3P D3 A_P D2 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
M3N VDD A_N D2 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
M4P Z_N A_P D3 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
M4N Z_P A_N D3 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
MT1 T VBN TS VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
MT2 TS VBN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
.ENDS
