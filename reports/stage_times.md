# Stage times (2 cores usable)

| stage (test file) | seconds |
|---|---|
| tests/test_block.py | 87.6 |
| tests/test_centroid.py | 95.8 |
| tests/test_compare_kit.py | 19.6 |
| tests/test_compositions.py | 0.2 |
| tests/test_datasheet_demo.py | 0.0 |
| tests/test_extract.py | 7.3 |
| tests/test_invariants.py | 0.1 |
| tests/test_kit_copy.py | 4.2 |
| tests/test_latch.py | 98.1 |
| tests/test_layout.py | 536.4 |
| tests/test_liberty.py | 45.3 |
| tests/test_mc.py | 427.1 |
| tests/test_postlayout.py | 143.3 |
| tests/test_prbs_icarus.py | 0.4 |
| tests/test_prbs_layout.py | 61.1 |
| tests/test_prbs_spice.py | 762.8 |
| tests/test_rules.py | 0.0 |
| tests/test_sequential_models.py | 0.5 |
| tests/test_sim.py | 218.2 |
| tests/test_support_dc.py | 2.2 |
| tests/test_views.py | 1.0 |
| total | 2511.2 |
