# Monte Carlo offset (mismatch) of the logic cells

Magic RC-extracted netlists, corner typ (1.5 V, 25.0 C), kit sections `mos_tt_mismatch` / `res_typ_mismatch`. 200 samples a cell; sample k runs `setseed 1+k` then `reset` (seeds 1..200). Offset: differential input where the output differential crosses zero (DC sweep +-0.3 V, step 2 mV). Swing: smallest |V(P)-V(N)| of the DC logic table (nominal models), i.e. the single-ended swing = the differential amplitude (x 2 for peak-to-peak). Margin = swing / (3 sigma), must be > 1. Nominal: offset with no mismatch (systematic), limit +-2.0 mV.

| cell | pair | samples | sigma (mV) | mean (mV) | min..max (mV) | nominal (mV) | swing (mV) | margin | ok |
|---|---|---|---|---|---|---|---|---|---|
| ebcml_buf_1 | A_P/A_N | 200 | 5.65 | +0.14 | -13.7..+16.5 | +0.01 | 332 | 19.57 | yes |
| ebcml_buf_2 | A_P/A_N | 200 | 3.67 | +0.36 | -8.7..+9.2 | +0.14 | 335 | 30.49 | yes |
| ebcml_and2_1 | A_P/A_N | 200 | 6.41 | +28.91 | +7.6..+45.0 | +28.66 | 275 | 14.30 | NO: nominal (systematic) offset +28.66 mV beyond +-2.0 mV; mean offset +28.91 mV beyond +-3.81 mV (2.0 + 4 sigma/sqrt(200)) |
| ebcml_and2_1 | B_P/B_N | 200 | 5.58 | +46.60 | +25.4..+60.4 | +47.18 | 275 | 16.43 | NO: nominal (systematic) offset +47.18 mV beyond +-2.0 mV; mean offset +46.60 mV beyond +-3.58 mV (2.0 + 4 sigma/sqrt(200)) |
| ebcml_or2_1 | A_P/A_N | 200 | 6.34 | -28.36 | -48.9..-14.5 | -28.68 | 275 | 14.46 | NO: nominal (systematic) offset -28.68 mV beyond +-2.0 mV; mean offset -28.36 mV beyond +-3.79 mV (2.0 + 4 sigma/sqrt(200)) |
| ebcml_or2_1 | B_P/B_N | 200 | 5.65 | -47.61 | -68.1..-32.9 | -47.17 | 275 | 16.25 | NO: nominal (systematic) offset -47.17 mV beyond +-2.0 mV; mean offset -47.61 mV beyond +-3.60 mV (2.0 + 4 sigma/sqrt(200)) |
| ebcml_and3_1 | A_P/A_N | 200 | 6.92 | +71.93 | +53.4..+87.4 | +72.00 | 189 | 9.09 | NO: nominal (systematic) offset +72.00 mV beyond +-2.0 mV; mean offset +71.93 mV beyond +-3.96 mV (2.0 + 4 sigma/sqrt(200)) |
| ebcml_and3_1 | B_P/B_N | 200 | 6.85 | +86.73 | +67.7..+103.4 | +86.66 | 189 | 9.19 | NO: nominal (systematic) offset +86.66 mV beyond +-2.0 mV; mean offset +86.73 mV beyond +-3.94 mV (2.0 + 4 sigma/sqrt(200)) |
| ebcml_and3_1 | C_P/C_N | 200 | 6.31 | +75.83 | +58.0..+92.3 | +75.73 | 189 | 9.97 | NO: nominal (systematic) offset +75.73 mV beyond +-2.0 mV; mean offset +75.83 mV beyond +-3.79 mV (2.0 + 4 sigma/sqrt(200)) |
| ebcml_ao21_1 | A1_P/A1_N | 200 | 5.97 | -31.07 | -48.1..-16.7 | -30.98 | 216 | 12.04 | NO: nominal (systematic) offset -30.98 mV beyond +-2.0 mV; mean offset -31.07 mV beyond +-3.69 mV (2.0 + 4 sigma/sqrt(200)) |
| ebcml_ao21_1 | A2_P/A2_N | 200 | 7.25 | +8.14 | -13.8..+27.2 | +8.02 | 216 | 9.91 | NO: nominal (systematic) offset +8.02 mV beyond +-2.0 mV; mean offset +8.14 mV beyond +-4.05 mV (2.0 + 4 sigma/sqrt(200)) |
| ebcml_ao21_1 | B_P/B_N | 200 | 5.65 | -46.87 | -63.6..-33.4 | -46.85 | 216 | 12.72 | NO: nominal (systematic) offset -46.85 mV beyond +-2.0 mV; mean offset -46.87 mV beyond +-3.60 mV (2.0 + 4 sigma/sqrt(200)) |
| ebcml_oa21_1 | A1_P/A1_N | 200 | 6.73 | +30.91 | +16.5..+47.0 | +30.98 | 216 | 10.68 | NO: nominal (systematic) offset +30.98 mV beyond +-2.0 mV; mean offset +30.91 mV beyond +-3.90 mV (2.0 + 4 sigma/sqrt(200)) |
| ebcml_oa21_1 | A2_P/A2_N | 200 | 6.76 | -7.99 | -27.0..+6.9 | -8.05 | 216 | 10.63 | NO: nominal (systematic) offset -8.05 mV beyond +-2.0 mV; mean offset -7.99 mV beyond +-3.91 mV (2.0 + 4 sigma/sqrt(200)) |
| ebcml_oa21_1 | B_P/B_N | 200 | 5.68 | +47.11 | +28.5..+60.6 | +47.05 | 216 | 12.65 | NO: nominal (systematic) offset +47.05 mV beyond +-2.0 mV; mean offset +47.11 mV beyond +-3.61 mV (2.0 + 4 sigma/sqrt(200)) |
| ebcml_xor2_1 | A_P/A_N | 200 | 7.43 | +0.47 | -23.9..+19.6 | +0.02 | 300 | 13.43 | yes |
| ebcml_xor2_1 | B_P/B_N | 200 | 6.07 | -0.68 | -15.9..+17.5 | -0.04 | 300 | 16.45 | yes |
| ebcml_mux2_1 | A0_P/A0_N | 200 | 5.68 | +17.35 | +5.1..+35.5 | +17.45 | 300 | 17.57 | NO: nominal (systematic) offset +17.45 mV beyond +-2.0 mV; mean offset +17.35 mV beyond +-3.61 mV (2.0 + 4 sigma/sqrt(200)) |
| ebcml_mux2_1 | A1_P/A1_N | 200 | 6.52 | +17.40 | -0.7..+31.8 | +17.28 | 300 | 15.32 | NO: nominal (systematic) offset +17.28 mV beyond +-2.0 mV; mean offset +17.40 mV beyond +-3.84 mV (2.0 + 4 sigma/sqrt(200)) |
| ebcml_mux2_1 | S_P/S_N | 200 | 5.67 | -0.07 | -17.4..+13.3 | -0.06 | 300 | 17.59 | yes |

Independent draws (copy 0 of each cell: delvto of every MOS instance, nsmm_rsh of every rppd instance, per sample):

| cell | instances | all differ in every sample | every instance varies | max abs correlation between instances |
|---|---|---|---|---|
| ebcml_buf_1 | 18 | yes | yes | 0.23 |
| ebcml_buf_2 | 34 | yes | yes | 0.26 |
| ebcml_and2_1 | 26 | yes | yes | 0.23 |
| ebcml_or2_1 | 26 | yes | yes | 0.23 |
| ebcml_and3_1 | 34 | yes | yes | 0.23 |
| ebcml_ao21_1 | 34 | yes | yes | 0.23 |
| ebcml_oa21_1 | 34 | yes | yes | 0.23 |
| ebcml_xor2_1 | 34 | yes | yes | 0.23 |
| ebcml_mux2_1 | 34 | yes | yes | 0.23 |

Wall time 290.5 s on 8 parallel ngspice runs (extraction included).
