# Wiring capacitance inside the fast cells

Magic C-only extraction of each fast cell (wiring and poly, no junctions: the device model adds those from as/ad): the total capacitance on each output net and on each switching pair's common source node (the node on T sits on the tail's drains too). Budget (tech.FAST_WIRING_BUDGET_FF): 5 fF an output net, 3 fF a source node; GAPS.md row fast-wiring while a node is over.

| cell | node | kind | wiring (fF) | budget (fF) | within |
|---|---|---|---|---|---|
| ebcml_buf_10 | Z_P | output | 4.04 | 5 | yes |
| ebcml_buf_10 | Z_N | output | 3.27 | 5 | yes |
| ebcml_buf_10 | source of A (a_1392_1122) | source | 12.28 | 3 | no |
| ebcml_buf_20 | Z_P | output | 7.96 | 5 | no |
| ebcml_buf_20 | Z_N | output | 6.88 | 5 | no |
| ebcml_buf_20 | source of A (a_2160_1122) | source | 29.66 | 3 | no |
| ebcml_lsbuf_10 | Z_P | output | 4.02 | 5 | yes |
| ebcml_lsbuf_10 | Z_N | output | 3.27 | 5 | yes |
| ebcml_lsbuf_10 | source of A (a_2256_1122) | source | 12.28 | 3 | no |
| ebcml_ls2buf_10 | Z_P | output | 4.02 | 5 | yes |
| ebcml_ls2buf_10 | Z_N | output | 3.27 | 5 | yes |
| ebcml_ls2buf_10 | source of A (a_2256_1122) | source | 12.28 | 3 | no |
| ebcml_ckbuf_40 | Z_P | output | 12.84 | 5 | no |
| ebcml_ckbuf_40 | Z_N | output | 11.20 | 5 | no |
| ebcml_ckbuf_40 | source of A (a_6576_1122) | source | 58.76 | 3 | no |
| ebcml_ck2buf_40 | Z_P | output | 12.84 | 5 | no |
| ebcml_ck2buf_40 | Z_N | output | 11.20 | 5 | no |
| ebcml_ck2buf_40 | source of A (a_6576_1122) | source | 58.76 | 3 | no |
| ebcml_or2_10 | Z_P | output | 5.00 | 5 | yes |
| ebcml_or2_10 | Z_N | output | 6.96 | 5 | no |
| ebcml_or2_10 | source of B (a_1656_100) | source | 14.54 | 3 | no |
| ebcml_or2_10 | source of A (a_1392_1122) | source | 9.65 | 3 | no |
| ebcml_mux2_10 | Z_P | output | 7.95 | 5 | no |
| ebcml_mux2_10 | Z_N | output | 7.39 | 5 | no |
| ebcml_mux2_10 | source of S (a_1656_100) | source | 14.64 | 3 | no |
| ebcml_mux2_10 | source of A1 (a_1392_1122) | source | 11.38 | 3 | no |
| ebcml_mux2_10 | source of A0 (a_2528_1122) | source | 10.24 | 3 | no |
| ebcml_dlatch_10 | Z_P | output | 8.99 | 5 | no |
| ebcml_dlatch_10 | Z_N | output | 6.92 | 5 | no |
| ebcml_dlatch_10 | source of CK (a_1656_100) | source | 14.72 | 3 | no |
| ebcml_dlatch_10 | source of D (a_1392_1122) | source | 11.48 | 3 | no |
| ebcml_dlatch_10 | source of Z (a_2528_1122) | source | 9.48 | 3 | no |
| ebcml_xorlatch_10 | Z_P | output | 10.34 | 5 | no |
| ebcml_xorlatch_10 | Z_N | output | 11.92 | 5 | no |
| ebcml_xorlatch_10 | source of CK (a_3736_100) | source | 17.32 | 3 | no |
| ebcml_xorlatch_10 | source of Z (a_3488_1122) | source | 13.97 | 3 | no |
| ebcml_xorlatch_10 | source of B (a_4444_1122) | source | 13.07 | 3 | no |
| ebcml_xorlatch_10 | source of A (a_1392_1122) | source | 13.90 | 3 | no |
| ebcml_xorlatch_10 | source of A (a_2348_1122) | source | 11.51 | 3 | no |

32 of 39 nodes over the budget.
