# Monte Carlo offset (mismatch) of the logic cells

Magic RC-extracted netlists, corner typ (1.5 V, 25.0 C), kit sections `mos_tt_mismatch` / `res_typ_mismatch`. 200 samples a cell; sample k runs `setseed 1+k` then `reset` (seeds 1..200). Offset: differential input where the output differential crosses zero (DC sweep +-0.3 V, step 2 mV). Swing: smallest |V(P)-V(N)| of the DC logic table (nominal models), i.e. the single-ended swing = the differential amplitude (x 2 for peak-to-peak). Margin = swing / (3 sigma), must be > 1. Nominal: offset with no mismatch (systematic), limit +-2.0 mV. Margin with mean = swing / (|mean| + 3 sigma), for information.

| cell | pair | samples | sigma (mV) | mean (mV) | min..max (mV) | nominal (mV) | swing (mV) | margin | margin with mean | ok |
|---|---|---|---|---|---|---|---|---|---|---|
| ebcml_buf_1 | A_P/A_N | 200 | 5.65 | +0.14 | -13.7..+16.5 | +0.01 | 332 | 19.57 | 19.41 | yes |
| ebcml_buf_2 | A_P/A_N | 200 | 3.67 | +0.36 | -8.7..+9.2 | +0.15 | 335 | 30.49 | 29.52 | yes |
| ebcml_lsbuf_1 | A_P/A_N | 200 | 5.22 | +0.03 | -12.1..+13.1 | +0.00 | 287 | 18.33 | 18.30 | yes |
| ebcml_and2_1 | A_P/A_N | 200 | 5.77 | +2.61 | -17.5..+16.5 | +2.27 | 296 | 17.12 | 14.88 | NO: nominal (systematic) offset +2.27 mV beyond +-2.0 mV |
| ebcml_and2_1 | B_P/B_N | 200 | 5.59 | +29.42 | +8.4..+43.3 | +29.97 | 296 | 17.66 | 6.41 | NO: nominal (systematic) offset +29.97 mV beyond +-2.0 mV; mean offset +29.42 mV beyond +-3.58 mV (2.0 + 4 sigma/sqrt(200)) |
| ebcml_or2_1 | A_P/A_N | 200 | 5.78 | -1.99 | -22.1..+11.7 | -2.25 | 296 | 17.09 | 15.33 | NO: nominal (systematic) offset -2.25 mV beyond +-2.0 mV |
| ebcml_or2_1 | B_P/B_N | 200 | 5.57 | -30.39 | -50.5..-16.1 | -29.95 | 296 | 17.75 | 6.29 | NO: nominal (systematic) offset -29.95 mV beyond +-2.0 mV; mean offset -30.39 mV beyond +-3.57 mV (2.0 + 4 sigma/sqrt(200)) |
| ebcml_and3_1 | A_P/A_N | 200 | 5.88 | +17.20 | +4.7..+33.3 | +17.16 | 243 | 13.75 | 6.96 | NO: nominal (systematic) offset +17.16 mV beyond +-2.0 mV; mean offset +17.20 mV beyond +-3.66 mV (2.0 + 4 sigma/sqrt(200)); dc_logic: ebcml_and3_1 typ inputs (False, True, True): tail 197.1 uA is 0.896 x 2 bias units; dc_logic: ebcml_and3_1 typ inputs (True, True, True): tail 197.2 uA is 0.897 x 2 bias units |
| ebcml_and3_1 | B_P/B_N | 200 | 6.68 | +59.76 | +40.7..+75.6 | +59.74 | 243 | 12.10 | 3.04 | NO: nominal (systematic) offset +59.74 mV beyond +-2.0 mV; mean offset +59.76 mV beyond +-3.89 mV (2.0 + 4 sigma/sqrt(200)); dc_logic: ebcml_and3_1 typ inputs (False, True, True): tail 197.1 uA is 0.896 x 2 bias units; dc_logic: ebcml_and3_1 typ inputs (True, True, True): tail 197.2 uA is 0.897 x 2 bias units |
| ebcml_and3_1 | C_P/C_N | 200 | 5.78 | +68.58 | +49.8..+82.7 | +68.50 | 243 | 13.98 | 2.82 | NO: nominal (systematic) offset +68.50 mV beyond +-2.0 mV; mean offset +68.58 mV beyond +-3.64 mV (2.0 + 4 sigma/sqrt(200)); dc_logic: ebcml_and3_1 typ inputs (False, True, True): tail 197.1 uA is 0.896 x 2 bias units; dc_logic: ebcml_and3_1 typ inputs (True, True, True): tail 197.2 uA is 0.897 x 2 bias units |
| ebcml_ao21_1 | A1_P/A1_N | 200 | 5.62 | -13.77 | -27.9..+0.3 | -13.58 | 248 | 14.70 | 8.09 | NO: nominal (systematic) offset -13.58 mV beyond +-2.0 mV; mean offset -13.77 mV beyond +-3.59 mV (2.0 + 4 sigma/sqrt(200)); dc_logic: ebcml_ao21_1 typ inputs (False, True, False): tail 197.2 uA is 0.897 x 2 bias units; dc_logic: ebcml_ao21_1 typ inputs (True, True, False): tail 197.1 uA is 0.896 x 2 bias units |
| ebcml_ao21_1 | A2_P/A2_N | 200 | 7.14 | +0.35 | -21.2..+18.9 | +0.30 | 248 | 11.56 | 11.38 | NO: dc_logic: ebcml_ao21_1 typ inputs (False, True, False): tail 197.2 uA is 0.897 x 2 bias units; dc_logic: ebcml_ao21_1 typ inputs (True, True, False): tail 197.1 uA is 0.896 x 2 bias units |
| ebcml_ao21_1 | B_P/B_N | 200 | 5.67 | -61.85 | -78.7..-48.6 | -61.83 | 248 | 14.58 | 3.14 | NO: nominal (systematic) offset -61.83 mV beyond +-2.0 mV; mean offset -61.85 mV beyond +-3.60 mV (2.0 + 4 sigma/sqrt(200)); dc_logic: ebcml_ao21_1 typ inputs (False, True, False): tail 197.2 uA is 0.897 x 2 bias units; dc_logic: ebcml_ao21_1 typ inputs (True, True, False): tail 197.1 uA is 0.896 x 2 bias units |
| ebcml_oa21_1 | A1_P/A1_N | 200 | 5.91 | +13.54 | +1.7..+29.0 | +13.59 | 248 | 13.97 | 7.92 | NO: nominal (systematic) offset +13.59 mV beyond +-2.0 mV; mean offset +13.54 mV beyond +-3.67 mV (2.0 + 4 sigma/sqrt(200)); dc_logic: ebcml_oa21_1 typ inputs (False, False, True): tail 197.1 uA is 0.896 x 2 bias units; dc_logic: ebcml_oa21_1 typ inputs (True, False, True): tail 197.2 uA is 0.897 x 2 bias units |
| ebcml_oa21_1 | A2_P/A2_N | 200 | 6.72 | -0.21 | -19.3..+14.5 | -0.30 | 248 | 12.29 | 12.16 | NO: dc_logic: ebcml_oa21_1 typ inputs (False, False, True): tail 197.1 uA is 0.896 x 2 bias units; dc_logic: ebcml_oa21_1 typ inputs (True, False, True): tail 197.2 uA is 0.897 x 2 bias units |
| ebcml_oa21_1 | B_P/B_N | 200 | 5.70 | +62.06 | +43.4..+75.6 | +62.02 | 248 | 14.49 | 3.13 | NO: nominal (systematic) offset +62.02 mV beyond +-2.0 mV; mean offset +62.06 mV beyond +-3.61 mV (2.0 + 4 sigma/sqrt(200)); dc_logic: ebcml_oa21_1 typ inputs (False, False, True): tail 197.1 uA is 0.896 x 2 bias units; dc_logic: ebcml_oa21_1 typ inputs (True, False, True): tail 197.2 uA is 0.897 x 2 bias units |
| ebcml_xor2_1 | A_P/A_N | 200 | 6.11 | +0.47 | -19.1..+14.4 | +0.01 | 299 | 16.30 | 15.89 | yes |
| ebcml_xor2_1 | B_P/B_N | 200 | 6.04 | -0.58 | -15.8..+17.4 | -0.01 | 299 | 16.48 | 15.97 | yes |
| ebcml_mux2_1 | A0_P/A0_N | 200 | 5.45 | +1.48 | -10.7..+17.7 | +1.60 | 299 | 18.29 | 16.77 | yes |
| ebcml_mux2_1 | A1_P/A1_N | 200 | 6.51 | +1.74 | -15.8..+16.8 | +1.59 | 299 | 15.29 | 14.04 | yes |
| ebcml_mux2_1 | S_P/S_N | 200 | 5.63 | -0.02 | -17.5..+12.7 | -0.01 | 299 | 17.69 | 17.67 | yes |

Independent draws (copy 0 of each cell: delvto of every MOS instance, nsmm_rsh of every rppd instance, per sample):

| cell | instances | all differ in every sample | every instance varies | max abs correlation between instances |
|---|---|---|---|---|
| ebcml_buf_1 | 18 | yes | yes | 0.23 |
| ebcml_buf_2 | 34 | yes | yes | 0.26 |
| ebcml_lsbuf_1 | 19 | yes | yes | 0.23 |
| ebcml_and2_1 | 26 | yes | yes | 0.23 |
| ebcml_or2_1 | 26 | yes | yes | 0.23 |
| ebcml_and3_1 | 34 | yes | yes | 0.23 |
| ebcml_ao21_1 | 34 | yes | yes | 0.23 |
| ebcml_oa21_1 | 34 | yes | yes | 0.23 |
| ebcml_xor2_1 | 34 | yes | yes | 0.23 |
| ebcml_mux2_1 | 34 | yes | yes | 0.23 |

Wall time 206.8 s on 8 parallel ngspice runs (extraction included).
