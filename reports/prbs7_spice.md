# PRBS7 demonstrator in ngspice (Magic RC-extracted cells)

Written by `make prbs-sweep` (src/ebcml/prbs_sim.py). Ideal differential clock and START at CML level 1, all latches starting at 0. Z passes when 7 + 254 bits from the first 1 equal the model (x^7 + x^6 + 1), every sample |Z diff| >= 0.15 V; TRIG when its edges of one direction are 127 bits apart. Each run 285 bits, tran step <= bit/20, KLU; up to 8 runs at once on 8 cores.

The sweep's criterion is Z (the 254 bits and their swing); TRIG is reported beside it (- : not judged, Z never started).

| corner | highest clock Z matches | bit rate | lowest failing clock | TRIG there |
|---|---|---|---|---|
| typ | 1.824 GHz | 3.648 Gb/s | 1.845 GHz | pass |
| slow | 0.473 GHz | 0.946 Gb/s | 0.486 GHz | pass |

| corner | clock (GHz) | Z | TRIG | min swing (V) | ngspice run (s) | faults |
|---|---|---|---|---|---|---|
| slow | 0.250 | pass | pass | 0.204 | 834 |  |
| slow | 0.287 | pass | pass | 0.195 | 781 |  |
| slow | 0.330 | pass | pass | 0.186 | 805 |  |
| slow | 0.379 | pass | pass | 0.177 | 774 |  |
| slow | 0.435 | pass | pass | 0.166 | 744 |  |
| slow | 0.448 | pass | pass | 0.163 | 561 |  |
| slow | 0.460 | pass | pass | 0.159 | 552 |  |
| slow | 0.473 | pass | pass | 0.154 | 558 |  |
| slow | 0.486 | FAIL | pass | 0.148 | 559 | 1 samples below 0.150 V, first at bit 6 (0.148 V) |
| slow | 0.500 | FAIL | pass | 0.139 | 787 | 3 samples below 0.150 V, first at bit 6 (0.139 V) |
| slow | 0.750 | FAIL | - | nan | 760 | all-zero state persists: Z stayed 0 over all 285 bits (START never took the generator out of the lock) |
| slow | 1.000 | FAIL | FAIL | 0.045 | 735 | only 236 bits compared, not 254; Z differs from the model at 117 of 243 bits, first at bit 53; 30 samples below 0.150 V, first at bit 44 (0.075 V); TRIG period 4.64, 1.76, 1.73, 1.70 (+6 more) bits, not 127 |
| typ | 1.000 | pass | pass | 0.264 | 808 |  |
| typ | 1.500 | pass | pass | 0.221 | 735 |  |
| typ | 1.589 | pass | pass | 0.208 | 683 |  |
| typ | 1.683 | pass | pass | 0.192 | 682 |  |
| typ | 1.783 | pass | pass | 0.169 | 675 |  |
| typ | 1.803 | pass | pass | 0.162 | 478 |  |
| typ | 1.824 | pass | pass | 0.153 | 483 |  |
| typ | 1.845 | FAIL | pass | 0.141 | 472 | 2 samples below 0.150 V, first at bit 127 (0.141 V) |
| typ | 1.867 | FAIL | pass | 0.124 | 482 | 5 samples below 0.150 V, first at bit 57 (0.147 V) |
| typ | 1.888 | FAIL | pass | 0.093 | 742 | 10 samples below 0.150 V, first at bit 16 (0.147 V) |
| typ | 2.000 | FAIL | FAIL | 0.069 | 718 | Z differs from the model at 108 of 261 bits, first at bit 49; 12 samples below 0.150 V, first at bit 16 (0.069 V); TRIG period 120.44, 120.05, 124.59 bits, not 127 |
| typ | 2.500 | FAIL | FAIL | 0.004 | 712 | Z differs from the model at 133 of 261 bits, first at bit 15; 45 samples below 0.150 V, first at bit 8 (0.030 V); TRIG period 162.96, 206.60 bits, not 127 |

Plots: docs/img/prbs7_wave.png, docs/img/prbs7_eye.png (typ, highest clock at which Z matches).
