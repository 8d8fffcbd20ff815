* ebcml_term: on-chip load termination of a CML pair, one rppd from each
* pin to VDD (about 760 ohm each at typ).
.SUBCKT ebcml_term A_P A_N VBN VDD VSS
RTP A_P VDD VSS rppd w=2u l=5.6u m=1 b=0
RTN A_N VDD VSS rppd w=2u l=5.6u m=1 b=0
.ENDS
