# Headroom of stacked levels (slow, scheme library, steps ((0, 1, 2), 0.2))

V(T) must be >= 0.20 V. Levels numbered from the top (1 = at the loads); CS = common source.

| depth | input high L1..Ld (V) | V(CS) L1..Ld (V) | V(T) (V) | V_DS MT1 (V) | V_DS MT2 (V) | I tail (uA) | steered | margin (V) | ok |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.350 | 0.671 | 0.671 | 0.592 | 0.080 | 150.1 | 99% | +0.471 | yes |
| 2 | 1.350 / 1.150 | 0.679 / 0.472 | 0.472 | 0.398 | 0.074 | 142.6 | 97% | +0.272 | yes |
| 3 | 1.350 / 1.150 / 0.950 | 0.738 / 0.535 / 0.350 | 0.350 | 0.280 | 0.070 | 136.9 | 98% | +0.150 | yes |

## ebcml_xorlatch_1, transparent (clock at 1), slow, hand CDL

V(T) must be >= 0.20 V.

| data inputs | V(T) (V) | V(TS) (V) | I tail (uA) | Z diff (V) | ok |
|---|---|---|---|---|---|
| 0, 0 | 0.333 | 0.072 | 151.1 | -0.239 | yes |
| 0, 1 | 0.333 | 0.072 | 151.1 | +0.239 | yes |
| 1, 1 | 0.333 | 0.072 | 151.1 | -0.239 | yes |
| 1, 0 | 0.333 | 0.072 | 151.1 | +0.239 | yes |

# Headroom of stacked levels (slow, scheme library, steps ((0, 1, 2), 0.1)), fast family

V(T) must be >= 0.20 V. Levels numbered from the top (1 = at the loads); CS = common source.

| depth | input high L1..Ld (V) | V(CS) L1..Ld (V) | V(T) (V) | V_DS MT1 (V) | V_DS MT2 (V) | I tail (uA) | steered | margin (V) | ok |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.350 | 0.419 | 0.419 | 0.343 | 0.076 | 807.3 | 100% | +0.219 | yes |
| 2 | 1.350 / 1.250 | 0.438 / 0.266 | 0.266 | 0.196 | 0.070 | 754.9 | 99% | +0.066 | yes |
| 3 | 1.350 / 1.250 / 1.150 | 0.543 / 0.402 / 0.287 | 0.287 | 0.216 | 0.071 | 764.8 | 100% | +0.087 | yes |

## ebcml_xorlatch_10, transparent (clock at 1), slow, hand CDL

V(T) must be >= 0.20 V.

| data inputs | V(T) (V) | V(TS) (V) | I tail (uA) | Z diff (V) | ok |
|---|---|---|---|---|---|
| 0, 0 | 0.256 | 0.071 | 828.0 | -0.547 | yes |
| 0, 1 | 0.256 | 0.071 | 828.0 | +0.547 | yes |
| 1, 1 | 0.256 | 0.071 | 828.0 | -0.547 | yes |
| 1, 0 | 0.256 | 0.071 | 828.0 | +0.547 | yes |
