# Wiring capacitance inside the fast cells

Magic C-only extraction of each fast cell (wiring and poly, no junctions: the device model adds those from as/ad): the total capacitance on each output net and on each switching pair's common source node (the node on T sits on the tail's drains too). Budget (tech.FAST_WIRING_BUDGET_FF): 5 fF an output net, 3 fF a source node; GAPS.md row fast-wiring while a node is over.

| cell | node | kind | wiring (fF) | budget (fF) | within |
|---|---|---|---|---|---|
| ebcml_buf_10 | Z_P | output | 4.04 | 5 | yes |
| ebcml_buf_10 | Z_N | output | 3.27 | 5 | yes |
| ebcml_buf_10 | source of A (a_1392_1122) | source | 12.28 | 3 | no |
| ebcml_buf_20 | Z_P | output | 6.26 | 5 | no |
| ebcml_buf_20 | Z_N | output | 5.30 | 5 | no |
| ebcml_buf_20 | source of A (a_2160_1122) | source | 24.36 | 3 | no |
| ebcml_lsbuf_10 | Z_P | output | 4.02 | 5 | yes |
| ebcml_lsbuf_10 | Z_N | output | 3.27 | 5 | yes |
| ebcml_lsbuf_10 | source of A (a_2256_1122) | source | 12.28 | 3 | no |
| ebcml_ls2buf_10 | Z_P | output | 4.02 | 5 | yes |
| ebcml_ls2buf_10 | Z_N | output | 3.27 | 5 | yes |
| ebcml_ls2buf_10 | source of A (a_2256_1122) | source | 12.28 | 3 | no |
| ebcml_ckbuf_40 | Z_P | output | 10.74 | 5 | no |
| ebcml_ckbuf_40 | Z_N | output | 9.42 | 5 | no |
| ebcml_ckbuf_40 | source of A (a_6576_1122) | source | 48.51 | 3 | no |
| ebcml_ck2buf_40 | Z_P | output | 10.74 | 5 | no |
| ebcml_ck2buf_40 | Z_N | output | 9.42 | 5 | no |
| ebcml_ck2buf_40 | source of A (a_6576_1122) | source | 48.51 | 3 | no |
| ebcml_or2_10 | Z_P | output | 4.28 | 5 | yes |
| ebcml_or2_10 | Z_N | output | 6.87 | 5 | no |
| ebcml_or2_10 | source of B (a_1656_100) | source | 14.42 | 3 | no |
| ebcml_or2_10 | source of A (a_1392_1122) | source | 9.20 | 3 | no |
| ebcml_mux2_10 | Z_P | output | 5.67 | 5 | no |
| ebcml_mux2_10 | Z_N | output | 7.67 | 5 | no |
| ebcml_mux2_10 | source of S (a_1656_100) | source | 14.42 | 3 | no |
| ebcml_mux2_10 | source of A1 (a_1392_1122) | source | 11.19 | 3 | no |
| ebcml_mux2_10 | source of A0 (a_2528_1122) | source | 8.84 | 3 | no |
| ebcml_dlatch_10 | Z_P | output | 8.25 | 5 | no |
| ebcml_dlatch_10 | Z_N | output | 6.47 | 5 | no |
| ebcml_dlatch_10 | source of CK (a_1656_100) | source | 14.49 | 3 | no |
| ebcml_dlatch_10 | source of D (a_1392_1122) | source | 10.37 | 3 | no |
| ebcml_dlatch_10 | source of Z (a_2528_1122) | source | 8.95 | 3 | no |
| ebcml_xorlatch_10 | Z_P | output | 9.85 | 5 | no |
| ebcml_xorlatch_10 | Z_N | output | 10.91 | 5 | no |
| ebcml_xorlatch_10 | source of CK (a_3736_100) | source | 16.98 | 3 | no |
| ebcml_xorlatch_10 | source of Z (a_3488_1122) | source | 12.90 | 3 | no |
| ebcml_xorlatch_10 | source of B (a_4444_1122) | source | 11.89 | 3 | no |
| ebcml_xorlatch_10 | source of A (a_1392_1122) | source | 12.75 | 3 | no |
| ebcml_xorlatch_10 | source of A (a_2348_1122) | source | 10.26 | 3 | no |

32 of 39 nodes over the budget.
