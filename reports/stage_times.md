# Stage times (2 cores usable)

| stage (test file) | seconds |
|---|---|
| tests/test_centroid.py | 24.6 |
| tests/test_compare_kit.py | 5.7 |
| tests/test_compositions.py | 0.1 |
| tests/test_extract.py | 3.1 |
| tests/test_invariants.py | 0.1 |
| tests/test_kit_copy.py | 1.7 |
| tests/test_layout.py | 140.0 |
| tests/test_liberty.py | 9.9 |
| tests/test_mc.py | 35.2 |
| tests/test_postlayout.py | 57.8 |
| tests/test_rules.py | 0.0 |
| tests/test_sim.py | 95.9 |
| tests/test_support_dc.py | 1.0 |
| tests/test_views.py | 0.4 |
| total | 375.5 |
