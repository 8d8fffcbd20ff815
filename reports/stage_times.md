# Stage times (8 cores usable)

| stage (test file) | seconds |
|---|---|
| tests/test_block.py | 50.5 |
| tests/test_centroid.py | 25.0 |
| tests/test_compare_kit.py | 9.4 |
| tests/test_compositions.py | 0.2 |
| tests/test_extract.py | 2.7 |
| tests/test_invariants.py | 0.1 |
| tests/test_kit_copy.py | 4.6 |
| tests/test_latch.py | 42.0 |
| tests/test_layout.py | 186.3 |
| tests/test_liberty.py | 7.5 |
| tests/test_mc.py | 38.7 |
| tests/test_postlayout.py | 40.0 |
| tests/test_prbs_icarus.py | 0.4 |
| tests/test_prbs_layout.py | 49.5 |
| tests/test_prbs_spice.py | 609.9 |
| tests/test_rules.py | 0.0 |
| tests/test_sequential_models.py | 0.5 |
| tests/test_sim.py | 75.9 |
| tests/test_support_dc.py | 2.0 |
| tests/test_views.py | 1.2 |
| total | 1146.4 |
