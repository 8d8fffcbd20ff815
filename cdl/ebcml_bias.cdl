* ebcml_bias: bias reference that makes VBN. A diode-connected copy of one
* tail unit (two stacked devices, 8u x 0.3u each) fed from VDD through
* three rppd segments: about 100 uA at typ, so a tail of k units carries
* k x 100 uA and the swing is set by a ratio of rppd values.
.SUBCKT ebcml_bias VBN VDD VSS
RB1 VDD B1 VSS rppd w=0.5u l=5.6u m=1 b=0
RB2 B1 B2 VSS rppd w=0.5u l=5.6u m=1 b=0
RB3 B2 VBN VSS rppd w=0.5u l=5.6u m=1 b=0
MB1 VBN VBN BS VSS sg13_lv_nmos w=8u l=0.3u ng=2 m=1
MB2 BS VBN VSS VSS sg13_lv_nmos w=8u l=0.3u ng=2 m=1
.ENDS
