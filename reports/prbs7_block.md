# PRBS7 demonstrator: routed block and static timing

Written by `make prbs-block` (src/ebcml/block/prbs_report.py): the
block flow on the structural netlist of src/ebcml/prbs.py, then
OpenSTA with lib/ebcml_typ.lib and the differential clock (CK_P,
and CK_N half a period later) propagated through the clock buffers;
the latches are level-sensitive (time borrowing: a met path through
a transparent latch shows slack 0). The trigger dividers are
clocked by the data output Z, not by CK: the clock stops at the
output mux (prbs.STA_COMMON) and their paths are not timed.
Clock: 0.5482 ns (1.824 GHz), the highest typ clock at
which the extracted demonstrator matches the model in ngspice
(reports/prbs7_spice.json, START held high).

```
56 instances
detailed route: 0 violations
kit DRC: 0 items
kit LVS: Match
pnr: 13.6 s
merge: 3.5 s
drc: 36.4 s
lvs: 11.8 s
```

| mode | worst setup slack (ns) | worst hold slack (ns) | highest clock without violation (GHz) |
|---|---|---|---|
| start-up (START high) | -0.650 | 0.095 | 0.541 |
| running (START low) | 0.000 | 0.095 | 2.558 |

## Worst setup path, start-up (START high)

```
Startpoint: B7 (positive level-sensitive latch clocked by ck')
Endpoint: B1 (positive level-sensitive latch clocked by ck')
Path Group: ck
Path Type: max

   Delay     Time   Description
-----------------------------------------------------------
   0.274    0.274   clock ck' (rise edge)
   0.175    0.449   clock network delay (propagated)
   0.000    0.449 ^ B7/CK_P (ebcml_dlatch_1)
   0.153    0.602 ^ B7/Z_N (ebcml_dlatch_1)
   0.078    0.680 ^ FBB/Z_N (ebcml_lsbuf_1)
   0.110    0.790 ^ DET1_u2/Z_N (ebcml_or2_1)
   0.052    0.842 ^ DET1_u3/Z_N (ebcml_lsbuf_1)
   0.102    0.944 ^ DET1_u4/Z_N (ebcml_or2_1)
   0.051    0.995 ^ DETS/Z_N (ebcml_lsbuf_1)
   0.097    1.092 v DETOR/Z_P (ebcml_or2_1)
   0.065    1.157 v INJAND/Z_N (ebcml_and2_1)
   0.050    1.206 v INJS/Z_N (ebcml_lsbuf_1)
   0.068    1.275 v INJOR/Z_N (ebcml_or2_1)
   0.000    1.275 v B1/A_N (ebcml_xorlatch_1)
            1.275   data arrival time

   0.548    0.548   clock ck' (fall edge)
   0.090    0.638   clock network delay (propagated)
   0.000    0.638   clock reconvergence pessimism
            0.638 v B1/CK_P (ebcml_xorlatch_1)
  -0.014    0.624   library setup time
            0.624   data required time
-----------------------------------------------------------
            0.624   data required time
           -1.275   data arrival time
-----------------------------------------------------------
           -0.650   slack (VIOLATED)
```

## Worst setup path, running (START low)

```
Startpoint: B6 (positive level-sensitive latch clocked by ck)
Endpoint: B1 (positive level-sensitive latch clocked by ck')
Path Group: ck
Path Type: max

   Delay     Time   Description
-----------------------------------------------------------
   0.000    0.000   clock ck (rise edge)
   0.175    0.175   clock network delay (propagated)
   0.000    0.175 ^ B6/CK_P (ebcml_dlatch_1)
   0.151    0.326 ^ B6/Z_N (ebcml_dlatch_1)
   0.081    0.407 v INJOR/Z_P (ebcml_or2_1)
   0.000    0.407 v B1/A_P (ebcml_xorlatch_1)
            0.407   data arrival time

   0.274    0.274   clock ck' (rise edge)
   0.090    0.364   clock network delay (propagated)
   0.000    0.364   clock reconvergence pessimism
            0.364 ^ B1/CK_P (ebcml_xorlatch_1)
   0.043    0.407   time borrowed from endpoint
            0.407   data required time
-----------------------------------------------------------
            0.407   data required time
           -0.407   data arrival time
-----------------------------------------------------------
            0.000   slack (MET)
```
