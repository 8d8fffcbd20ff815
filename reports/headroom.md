# Headroom of stacked levels (slow, scheme triode, shifts (0, 1, 1))

V(T) must be >= 0.20 V. Levels numbered from the top (1 = at the loads); CS = common source.

| depth | input high L1..Ld (V) | V(CS) L1..Ld (V) | V(T) (V) | V_DS MT1 (V) | V_DS MT2 (V) | I tail (uA) | steered | margin (V) | ok |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.350 | 0.662 | 0.662 | 0.580 | 0.082 | 163.1 | 99% | +0.462 | yes |
| 2 | 1.350 / 0.950 | 0.678 / 0.307 | 0.307 | 0.239 | 0.068 | 143.6 | 97% | +0.107 | yes |
| 3 | 1.350 / 0.950 / 0.950 | 0.690 / 0.318 / 0.246 | 0.246 | 0.181 | 0.065 | 137.6 | 90% | +0.046 | yes |
