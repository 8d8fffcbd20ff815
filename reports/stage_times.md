# Stage times (2 cores usable)

| stage (test file) | seconds |
|---|---|
| tests/test_extract.py | 2.0 |
| tests/test_invariants.py | 0.1 |
| tests/test_layout.py | 59.9 |
| tests/test_postlayout.py | 6.3 |
| tests/test_rules.py | 0.0 |
| tests/test_sim.py | 13.9 |
| tests/test_support_dc.py | 1.1 |
| tests/test_views.py | 0.2 |
| total | 83.5 |
