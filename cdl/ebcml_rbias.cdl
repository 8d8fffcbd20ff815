* ebcml_rbias: replica bias for the fast family (0.60 V swing). VREF =
* VDD - 10/8 x V_GS(M1) (rppd segment ratio R_ref/R_s); an OTA holds ZR, the
* output of a 1/20 replica of half an ebcml_buf_10 (load: 10 halves of its
* load in series, on device, two stacked tail devices on VBN), at VREF by
* driving MPX into a diode-connected copy of that tail: VBN. MCC, a PMOS
* capacitor to VDD, is the loop's dominant pole.
.SUBCKT ebcml_rbias VBN VDD VSS
* V_GS reference: V(B) = V_GS(M1) (R1: 9 segments from VDD); I(M2) = V(B)/R_s;
* VREF = VDD - V(B) x R_ref/R_s
R11 VDD AR1 VSS rppd w=0.5u l=4.4u m=1 b=0
R12 AR1 AR2 VSS rppd w=0.5u l=4.4u m=1 b=0
R13 AR2 AR3 VSS rppd w=0.5u l=4.4u m=1 b=0
R14 AR3 AR4 VSS rppd w=0.5u l=4.4u m=1 b=0
R15 AR4 AR5 VSS rppd w=0.5u l=4.4u m=1 b=0
R16 AR5 AR6 VSS rppd w=0.5u l=4.4u m=1 b=0
R17 AR6 AR7 VSS rppd w=0.5u l=4.4u m=1 b=0
R18 AR7 AR8 VSS rppd w=0.5u l=4.4u m=1 b=0
R19 AR8 A VSS rppd w=0.5u l=4.4u m=1 b=0
M1 A B VSS VSS sg13_lv_nmos w=2.1u l=0.6u ng=1 m=1
M2 VREF A B VSS sg13_lv_nmos w=8u l=0.3u ng=2 m=1
RS1 B S1 VSS rppd w=0.5u l=4.4u m=1 b=0
RS2 S1 S2 VSS rppd w=0.5u l=4.4u m=1 b=0
RS3 S2 S3 VSS rppd w=0.5u l=4.4u m=1 b=0
RS4 S3 S4 VSS rppd w=0.5u l=4.4u m=1 b=0
RS5 S4 S5 VSS rppd w=0.5u l=4.4u m=1 b=0
RS6 S5 S6 VSS rppd w=0.5u l=4.4u m=1 b=0
RS7 S6 S7 VSS rppd w=0.5u l=4.4u m=1 b=0
RS8 S7 VSS VSS rppd w=0.5u l=4.4u m=1 b=0
RF1 VDD F1 VSS rppd w=0.5u l=4.4u m=1 b=0
RF2 F1 F2 VSS rppd w=0.5u l=4.4u m=1 b=0
RF3 F2 F3 VSS rppd w=0.5u l=4.4u m=1 b=0
RF4 F3 F4 VSS rppd w=0.5u l=4.4u m=1 b=0
RF5 F4 F5 VSS rppd w=0.5u l=4.4u m=1 b=0
RF6 F5 F6 VSS rppd w=0.5u l=4.4u m=1 b=0
RF7 F6 F7 VSS rppd w=0.5u l=4.4u m=1 b=0
RF8 F7 F8 VSS rppd w=0.5u l=4.4u m=1 b=0
RF9 F8 F9 VSS rppd w=0.5u l=4.4u m=1 b=0
RF10 F9 VREF VSS rppd w=0.5u l=4.4u m=1 b=0
* replica half buffer at 1/20: load, on device (gate at VDD), two-device tail
RP1 VDD P1 VSS rppd w=1u l=4.4u m=1 b=0
RP2 P1 P2 VSS rppd w=1u l=4.4u m=1 b=0
RP3 P2 P3 VSS rppd w=1u l=4.4u m=1 b=0
RP4 P3 P4 VSS rppd w=1u l=4.4u m=1 b=0
RP5 P4 P5 VSS rppd w=1u l=4.4u m=1 b=0
RP6 P5 P6 VSS rppd w=1u l=4.4u m=1 b=0
RP7 P6 P7 VSS rppd w=1u l=4.4u m=1 b=0
RP8 P7 P8 VSS rppd w=1u l=4.4u m=1 b=0
RP9 P8 P9 VSS rppd w=1u l=4.4u m=1 b=0
RP10 P9 ZR VSS rppd w=1u l=4.4u m=1 b=0
MR ZR VDD TR VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
MRT1 TR VBN TRS VSS sg13_lv_nmos w=4u l=0.3u ng=1 m=1
MRT2 TRS VBN VSS VSS sg13_lv_nmos w=4u l=0.3u ng=1 m=1
* error amplifier (NMOS pair, PMOS mirror), tail mirrored from M1
MA1 X VREF CS VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1
MA2 G ZR CS VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1
MA3 X X VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
MA4 G X VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
MA5 CS B VSS VSS sg13_lv_nmos w=0.5u l=0.6u ng=1 m=1
* PMOS source into the diode-connected tail copy: VBN
MPX VBN G VDD VDD sg13_lv_pmos w=16u l=1u ng=8 m=1
MC1 VBN VBN CPS VSS sg13_lv_nmos w=4u l=0.3u ng=1 m=1
MC2 CPS VBN VSS VSS sg13_lv_nmos w=4u l=0.3u ng=1 m=1
MCC VDD G VDD VDD sg13_lv_pmos w=14u l=10u ng=2 m=1
.ENDS
