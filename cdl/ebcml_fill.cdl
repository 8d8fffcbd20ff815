* ebcml_fill: the three rails only; no devices, no taps.
.SUBCKT ebcml_fill VBN VDD VSS
.ENDS
