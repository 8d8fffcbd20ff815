# Headroom of stacked levels (slow, scheme library, steps ((0, 1, 2), 0.2))

V(T) must be >= 0.20 V. Levels numbered from the top (1 = at the loads); CS = common source.

| depth | input high L1..Ld (V) | V(CS) L1..Ld (V) | V(T) (V) | V_DS MT1 (V) | V_DS MT2 (V) | I tail (uA) | steered | margin (V) | ok |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.350 | 0.662 | 0.662 | 0.580 | 0.082 | 163.1 | 99% | +0.462 | yes |
| 2 | 1.350 / 1.150 | 0.671 / 0.464 | 0.464 | 0.389 | 0.075 | 153.7 | 97% | +0.264 | yes |
| 3 | 1.350 / 1.150 / 0.950 | 0.732 / 0.529 / 0.345 | 0.345 | 0.275 | 0.070 | 146.4 | 98% | +0.145 | yes |
