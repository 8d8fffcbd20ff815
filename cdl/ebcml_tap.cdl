* ebcml_tap: substrate ties under the VSS rail; no devices.
.SUBCKT ebcml_tap VBN VDD VSS
.ENDS
