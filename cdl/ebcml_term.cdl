* ebcml_term: on-chip load termination of a CML pair, two parallel rppd
* halves (laid out P N N P, common centroid) from each
* pin to VDD (about 760 ohm each at typ).
.SUBCKT ebcml_term A_P A_N VBN VDD VSS
RTP1 A_P VDD VSS rppd w=1u l=5.6u m=1 b=0
RTP2 A_P VDD VSS rppd w=1u l=5.6u m=1 b=0
RTN1 A_N VDD VSS rppd w=1u l=5.6u m=1 b=0
RTN2 A_N VDD VSS rppd w=1u l=5.6u m=1 b=0
.ENDS
