# Monte Carlo offset (mismatch) of the logic cells and latches

Latches: their data pairs with the clock held at 1 (transparent); the clock pair's offset only moves the sampling instant and a DC sweep of it would cross the bistable hold state.

Magic RC-extracted netlists, corner typ (1.5 V, 25.0 C), kit sections `mos_tt_mismatch` / `res_typ_mismatch`. 200 samples a cell; sample k runs `setseed 1+k` then `reset` (seeds 1..200). Offset: differential input where the output differential crosses zero (DC sweep over +- the cell's swing, step 2 mV). Swing: smallest |V(P)-V(N)| of the DC logic table (nominal models), i.e. the single-ended swing = the differential amplitude (x 2 for peak-to-peak). Margin = swing / (3 sigma), must be > 1. Nominal: offset with no mismatch (systematic) of the extracted cell; CDL: the same on the hand CDL (a pair whose drains see unequal circuits has one by topology); the layout may add at most +-2.0 mV to it. Margin with systematic = swing / (|nominal| + 3 sigma), must be > 1.

| cell | pair | samples | sigma (mV) | mean (mV) | min..max (mV) | nominal (mV) | CDL (mV) | swing (mV) | margin | margin with systematic | ok |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ebcml_buf_1 | A_P/A_N | 200 | 5.60 | -0.72 | -16.6..+13.4 | -0.05 | +0.00 | 332 | 19.78 | 19.71 | yes |
| ebcml_buf_2 | A_P/A_N | 200 | 3.67 | -0.04 | -9.7..+10.3 | -0.06 | +0.00 | 339 | 30.78 | 30.60 | yes |
| ebcml_lsbuf_1 | A_P/A_N | 200 | 5.37 | +0.19 | -13.8..+18.6 | -0.05 | +0.00 | 328 | 20.40 | 20.33 | yes |
| ebcml_ls2buf_1 | A_P/A_N | 200 | 5.38 | +0.19 | -13.9..+18.6 | -0.06 | +0.00 | 287 | 17.82 | 17.75 | yes |
| ebcml_and2_1 | A_P/A_N | 200 | 5.24 | +4.39 | -13.3..+18.1 | +4.34 | +4.21 | 307 | 19.53 | 15.30 | yes |
| ebcml_and2_1 | B_P/B_N | 200 | 6.17 | +34.52 | +17.8..+53.7 | +35.53 | +35.57 | 307 | 16.57 | 5.68 | yes |
| ebcml_or2_1 | A_P/A_N | 200 | 5.26 | -4.45 | -22.0..+9.3 | -4.44 | -4.21 | 307 | 19.44 | 15.17 | yes |
| ebcml_or2_1 | B_P/B_N | 200 | 6.19 | -36.62 | -53.7..-16.6 | -35.64 | -35.57 | 307 | 16.52 | 5.66 | yes |
| ebcml_and3_1 | A_P/A_N | 200 | 3.76 | +1.31 | -9.5..+10.0 | +1.83 | +1.79 | 307 | 27.20 | 23.40 | yes |
| ebcml_and3_1 | B_P/B_N | 200 | 4.02 | +36.51 | +25.0..+47.7 | +36.88 | +36.87 | 307 | 25.45 | 6.27 | yes |
| ebcml_and3_1 | C_P/C_N | 200 | 4.06 | +46.59 | +36.4..+58.0 | +46.84 | +46.79 | 307 | 25.17 | 5.19 | yes |
| ebcml_ao21_1 | A1_P/A1_N | 200 | 3.75 | -0.51 | -11.3..+8.1 | +0.03 | +0.03 | 310 | 27.56 | 27.49 | yes |
| ebcml_ao21_1 | A2_P/A2_N | 200 | 4.02 | +34.14 | +22.8..+45.4 | +34.54 | +34.61 | 310 | 25.72 | 6.66 | yes |
| ebcml_ao21_1 | B_P/B_N | 200 | 4.05 | -43.36 | -53.7..-32.2 | -43.23 | -43.20 | 310 | 25.54 | 5.60 | yes |
| ebcml_oa21_1 | A1_P/A1_N | 200 | 3.75 | -0.59 | -11.3..+8.0 | -0.04 | -0.03 | 310 | 27.55 | 27.45 | yes |
| ebcml_oa21_1 | A2_P/A2_N | 200 | 4.04 | -34.79 | -47.5..-23.6 | -34.55 | -34.61 | 310 | 25.58 | 6.64 | yes |
| ebcml_oa21_1 | B_P/B_N | 200 | 4.06 | +43.05 | +32.9..+54.5 | +43.30 | +43.26 | 310 | 25.47 | 5.59 | yes |
| ebcml_xor2_1 | A_P/A_N | 200 | 5.57 | -0.48 | -19.0..+13.0 | -0.04 | +0.00 | 312 | 18.71 | 18.66 | yes |
| ebcml_xor2_1 | B_P/B_N | 200 | 6.04 | -0.08 | -18.8..+17.7 | -0.08 | +0.00 | 312 | 17.26 | 17.19 | yes |
| ebcml_mux2_1 | A0_P/A0_N | 200 | 5.44 | +2.99 | -11.9..+18.8 | +2.73 | +2.63 | 312 | 19.14 | 16.40 | yes |
| ebcml_mux2_1 | A1_P/A1_N | 200 | 5.85 | +2.48 | -11.7..+20.2 | +2.71 | +2.63 | 312 | 17.80 | 15.42 | yes |
| ebcml_mux2_1 | S_P/S_N | 200 | 5.64 | +0.09 | -13.9..+13.1 | -0.09 | +0.00 | 312 | 18.46 | 18.37 | yes |
| ebcml_buf_10 | A_P/A_N | 200 | 5.68 | -1.02 | -14.4..+17.8 | -0.30 | +0.00 | 625 | 36.71 | 36.07 | yes |
| ebcml_buf_20 | A_P/A_N | 200 | 3.97 | -0.05 | -10.8..+10.0 | -0.05 | +0.00 | 627 | 52.56 | 52.33 | yes |
| ebcml_lsbuf_10 | A_P/A_N | 200 | 5.56 | -0.22 | -17.4..+15.2 | -0.31 | +0.00 | 621 | 37.19 | 36.53 | yes |
| ebcml_ls2buf_10 | A_P/A_N | 200 | 5.57 | -0.22 | -17.4..+15.2 | -0.31 | +0.00 | 612 | 36.64 | 35.98 | yes |
| ebcml_ckbuf_40 | A_P/A_N | 200 | 2.88 | +0.22 | -6.2..+10.3 | +0.16 | +0.00 | 643 | 74.53 | 73.15 | yes |
| ebcml_ck2buf_40 | A_P/A_N | 200 | 2.88 | +0.21 | -6.3..+10.3 | +0.15 | +0.00 | 631 | 73.09 | 71.82 | yes |
| ebcml_or2_10 | A_P/A_N | 200 | 5.96 | -6.27 | -21.9..+7.4 | -6.40 | -4.72 | 608 | 34.03 | 25.06 | yes |
| ebcml_or2_10 | B_P/B_N | 200 | 4.20 | -35.00 | -45.8..-22.2 | -34.81 | -35.20 | 608 | 48.23 | 12.83 | yes |
| ebcml_mux2_10 | A0_P/A0_N | 200 | 5.18 | +4.77 | -7.0..+19.3 | +4.45 | +3.53 | 609 | 39.17 | 30.45 | yes |
| ebcml_mux2_10 | A1_P/A1_N | 200 | 5.63 | +4.41 | -9.5..+17.9 | +4.60 | +3.53 | 609 | 36.02 | 28.31 | yes |
| ebcml_mux2_10 | S_P/S_N | 200 | 3.92 | -0.48 | -9.8..+10.9 | -0.14 | +0.00 | 609 | 51.70 | 51.07 | yes |
| ebcml_csf_1 | A_P/A_N | 200 | 5.83 | +0.09 | -13.9..+16.5 | -0.21 | +0.00 | 257 | 14.71 | 14.54 | yes |
| ebcml_dlatch_1 | D_P/D_N | 200 | 5.95 | +0.66 | -15.3..+16.9 | -0.04 | +0.00 | 323 | 18.10 | 18.06 | yes |
| ebcml_xorlatch_1 | A_P/A_N | 200 | 5.50 | +0.06 | -14.7..+13.6 | -0.04 | +0.00 | 303 | 18.39 | 18.35 | yes |
| ebcml_xorlatch_1 | B_P/B_N | 200 | 5.83 | +0.53 | -16.0..+14.6 | -0.07 | +0.00 | 303 | 17.34 | 17.28 | yes |
| ebcml_dlatch_10 | D_P/D_N | 200 | 5.44 | -0.17 | -12.7..+15.2 | -0.20 | +0.00 | 610 | 37.37 | 36.92 | yes |
| ebcml_xorlatch_10 | A_P/A_N | 200 | 5.96 | -0.48 | -16.8..+16.7 | -0.60 | +0.00 | 596 | 33.32 | 32.23 | yes |
| ebcml_xorlatch_10 | B_P/B_N | 200 | 4.31 | -0.00 | -12.6..+11.3 | -0.31 | +0.00 | 596 | 46.13 | 45.06 | yes |

Independent draws (copy 0 of each cell: delvto of every MOS instance, nsmm_rsh of every rppd instance, per sample):

| cell | instances | all differ in every sample | every instance varies | max abs correlation between instances |
|---|---|---|---|---|
| ebcml_buf_1 | 20 | yes | yes | 0.20 |
| ebcml_buf_2 | 36 | yes | yes | 0.26 |
| ebcml_lsbuf_1 | 21 | yes | yes | 0.20 |
| ebcml_ls2buf_1 | 21 | yes | yes | 0.20 |
| ebcml_and2_1 | 28 | yes | yes | 0.20 |
| ebcml_or2_1 | 28 | yes | yes | 0.20 |
| ebcml_and3_1 | 60 | yes | yes | 0.26 |
| ebcml_ao21_1 | 60 | yes | yes | 0.26 |
| ebcml_oa21_1 | 60 | yes | yes | 0.26 |
| ebcml_xor2_1 | 36 | yes | yes | 0.23 |
| ebcml_mux2_1 | 36 | yes | yes | 0.20 |
| ebcml_buf_10 | 52 | yes | yes | 0.23 |
| ebcml_buf_20 | 100 | NO | yes | 0.31 |
| ebcml_lsbuf_10 | 53 | yes | yes | 0.24 |
| ebcml_ls2buf_10 | 53 | yes | yes | 0.24 |
| ebcml_ckbuf_40 | 197 | NO | yes | 0.27 |
| ebcml_ck2buf_40 | 197 | NO | yes | 0.27 |
| ebcml_or2_10 | 68 | yes | yes | 0.29 |
| ebcml_mux2_10 | 76 | NO | yes | 0.29 |
| ebcml_csf_1 | 16 | yes | yes | 0.23 |
| ebcml_dlatch_1 | 44 | NO | yes | 0.22 |
| ebcml_xorlatch_1 | 60 | yes | yes | 0.26 |
| ebcml_dlatch_10 | 76 | yes | yes | 0.29 |
| ebcml_xorlatch_10 | 108 | yes | yes | 0.29 |

Wall time 3935.2 s on 8 parallel ngspice runs (extraction included).
