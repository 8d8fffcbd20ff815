# Gaps: figures not yet met

One row per figure the library does not meet yet: the figure, its target,
what we measured (from the committed reports; `tests/test_gaps.py` checks
each measured entry against them), the corner, and the test that holds it.
That test is marked `gaps.xfail("<row>")` (strict: the day it passes, the
run fails until the row is removed). No other test may be skipped or
xfailed. `.ci/run` prints this list at the end of every run. No release is
cut while it holds a row.

| row | figure | target | measured | corner | test |
|---|---|---|---|---|---|
| prbs7-rate | PRBS7 demonstrator bit rate, extracted cells in ngspice, 254 bits from START (`make prbs-sweep`; the committed sweep predates the RC-extraction fix) | >= 24 Gb/s typ, >= 16 Gb/s slow | 3.65 Gb/s typ, 0.95 Gb/s slow | typ, slow | tests/test_prbs_spice.py::test_rate_meets_target |
| prbs7-vs-cmos | PRBS7 demonstrator against the kit's full-rate CMOS PRBS7 (sg13g2_dfrbpq_1 + sg13g2_xor2_1, OpenSTA, docs/comparison.md) | faster than the CMOS PRBS7 | 3.65 vs 4.03 Gb/s typ, 0.95 vs 2.64 Gb/s slow | typ, slow | tests/test_compare_kit.py::test_prbs7_faster_than_cmos_prbs7 |
| prbs7-routed | PRBS7 bit rate on the whole routed block extracted as one netlist (wires included) | >= 16 Gb/s typ, >= 10 Gb/s slow (interim) | not measured: cells joined by ideal wires only | typ, slow | tests/test_prbs_spice.py::test_routed_block_rate_measured |
| cml-vs-cmos-delay | FO1 delay of every CML cell and the D latch (CK->Z) against its kit CMOS cell at matched load (docs/comparison.md) | every cell >= 2x faster at slow | kit/ours 0.49 (ebcml_and3_1) to 3.80 (ebcml_dlatch_10); ebcml_buf_1 52.8 vs 56.1 ps | slow | tests/test_compare_kit.py::test_every_cell_twice_as_fast_as_cmos_at_slow |
| fast-wiring | Wiring capacitance inside the fast cells (C-only extraction): each output net, each pair's common source node | <= 5 fF a output net, <= 3 fF a source node (tech.FAST_WIRING_BUDGET_FF) | 32 nodes over; worst output net 12.8 fF (ebcml_ckbuf_40 Z_P), worst source node 58.8 fF (ebcml_ckbuf_40 source of A) | - | tests/test_extract.py::test_fast_wiring_within_budget |
| lib-transition-index | FO4 output transition (mid input transition) inside the Liberty transition index | <= 500 ps (index top) | ebcml_and3_1 519 ps | slow | tests/test_liberty.py::test_index_covers_fo1_to_fo4_transitions |
| hard-cells | DIV2, AO22/AOI22, AND4/NAND4, OR4/NOR4 as placeable cells (today compositions: ebcml_div2_c, ebcml_ao22_c, ebcml_and4_c, ebcml_or4_c) | every view (src/ebcml/checks/views_present.py: generated layout, hand CDL, LEF, Liberty typ/slow/fast, Verilog module with specify paths where the cell has an output, datasheet row) of ebcml_div2_1, ebcml_ao22_1, ebcml_and4_1, ebcml_or4_1 | ebcml_div2_1, ebcml_ao22_1, ebcml_and4_1, ebcml_or4_1: no view | typ, slow, fast | tests/test_release.py::test_mission_functions_are_cells |
| ecl-buf-10 | ECL (npn13G2 family) buffer, 1 mA tail: ebcml_ecl_buf_10 (next release; the ECL gate set at the stated supply, row ecl-supply) | every view (src/ebcml/checks/views_present.py: generated layout, hand CDL, LEF, Liberty typ/slow/fast, Verilog module with specify paths where the cell has an output, datasheet row), the CDL holding npn13G2 | ebcml_ecl_buf_10: no view | typ, slow, fast | tests/test_release.py::test_ecl_cell_has_every_view |
| ecl-buf-20 | ECL (npn13G2 family) buffer, 2 mA tail: ebcml_ecl_buf_20 (next release; the ECL gate set at the stated supply, row ecl-supply) | every view (src/ebcml/checks/views_present.py: generated layout, hand CDL, LEF, Liberty typ/slow/fast, Verilog module with specify paths where the cell has an output, datasheet row), the CDL holding npn13G2 | ebcml_ecl_buf_20: no view | typ, slow, fast | tests/test_release.py::test_ecl_cell_has_every_view |
| ecl-and2 | ECL (npn13G2 family) AND2/NAND2: ebcml_ecl_and2_10 (next release; the ECL gate set at the stated supply, row ecl-supply) | every view (src/ebcml/checks/views_present.py: generated layout, hand CDL, LEF, Liberty typ/slow/fast, Verilog module with specify paths where the cell has an output, datasheet row), the CDL holding npn13G2 | ebcml_ecl_and2_10: no view | typ, slow, fast | tests/test_release.py::test_ecl_cell_has_every_view |
| ecl-or2 | ECL (npn13G2 family) OR2/NOR2: ebcml_ecl_or2_10 (next release; the ECL gate set at the stated supply, row ecl-supply) | every view (src/ebcml/checks/views_present.py: generated layout, hand CDL, LEF, Liberty typ/slow/fast, Verilog module with specify paths where the cell has an output, datasheet row), the CDL holding npn13G2 | ebcml_ecl_or2_10: no view | typ, slow, fast | tests/test_release.py::test_ecl_cell_has_every_view |
| ecl-and3 | ECL (npn13G2 family) AND3/NAND3: ebcml_ecl_and3_10 (next release; the ECL gate set at the stated supply, row ecl-supply) | every view (src/ebcml/checks/views_present.py: generated layout, hand CDL, LEF, Liberty typ/slow/fast, Verilog module with specify paths where the cell has an output, datasheet row), the CDL holding npn13G2 | ebcml_ecl_and3_10: no view | typ, slow, fast | tests/test_release.py::test_ecl_cell_has_every_view |
| ecl-ao21 | ECL (npn13G2 family) AO21/AOI21: ebcml_ecl_ao21_10 (next release; the ECL gate set at the stated supply, row ecl-supply) | every view (src/ebcml/checks/views_present.py: generated layout, hand CDL, LEF, Liberty typ/slow/fast, Verilog module with specify paths where the cell has an output, datasheet row), the CDL holding npn13G2 | ebcml_ecl_ao21_10: no view | typ, slow, fast | tests/test_release.py::test_ecl_cell_has_every_view |
| ecl-oa21 | ECL (npn13G2 family) OA21/OAI21: ebcml_ecl_oa21_10 (next release; the ECL gate set at the stated supply, row ecl-supply) | every view (src/ebcml/checks/views_present.py: generated layout, hand CDL, LEF, Liberty typ/slow/fast, Verilog module with specify paths where the cell has an output, datasheet row), the CDL holding npn13G2 | ebcml_ecl_oa21_10: no view | typ, slow, fast | tests/test_release.py::test_ecl_cell_has_every_view |
| ecl-ao22 | ECL (npn13G2 family) AO22/AOI22: ebcml_ecl_ao22_10 (next release; the ECL gate set at the stated supply, row ecl-supply) | every view (src/ebcml/checks/views_present.py: generated layout, hand CDL, LEF, Liberty typ/slow/fast, Verilog module with specify paths where the cell has an output, datasheet row), the CDL holding npn13G2 | ebcml_ecl_ao22_10: no view | typ, slow, fast | tests/test_release.py::test_ecl_cell_has_every_view |
| ecl-and4 | ECL (npn13G2 family) AND4/NAND4: ebcml_ecl_and4_10 (next release; the ECL gate set at the stated supply, row ecl-supply) | every view (src/ebcml/checks/views_present.py: generated layout, hand CDL, LEF, Liberty typ/slow/fast, Verilog module with specify paths where the cell has an output, datasheet row), the CDL holding npn13G2 | ebcml_ecl_and4_10: no view | typ, slow, fast | tests/test_release.py::test_ecl_cell_has_every_view |
| ecl-or4 | ECL (npn13G2 family) OR4/NOR4: ebcml_ecl_or4_10 (next release; the ECL gate set at the stated supply, row ecl-supply) | every view (src/ebcml/checks/views_present.py: generated layout, hand CDL, LEF, Liberty typ/slow/fast, Verilog module with specify paths where the cell has an output, datasheet row), the CDL holding npn13G2 | ebcml_ecl_or4_10: no view | typ, slow, fast | tests/test_release.py::test_ecl_cell_has_every_view |
| ecl-xor2 | ECL (npn13G2 family) XOR2/XNOR2: ebcml_ecl_xor2_10 (next release; the ECL gate set at the stated supply, row ecl-supply) | every view (src/ebcml/checks/views_present.py: generated layout, hand CDL, LEF, Liberty typ/slow/fast, Verilog module with specify paths where the cell has an output, datasheet row), the CDL holding npn13G2 | ebcml_ecl_xor2_10: no view | typ, slow, fast | tests/test_release.py::test_ecl_cell_has_every_view |
| ecl-xorlatch | ECL (npn13G2 family) XOR-latch: ebcml_ecl_xorlatch_10 (next release; the ECL gate set at the stated supply, row ecl-supply) | every view (src/ebcml/checks/views_present.py: generated layout, hand CDL, LEF, Liberty typ/slow/fast, Verilog module with specify paths where the cell has an output, datasheet row), the CDL holding npn13G2 | ebcml_ecl_xorlatch_10: no view | typ, slow, fast | tests/test_release.py::test_ecl_cell_has_every_view |
| ecl-dlatch | ECL (npn13G2 family) D latch: ebcml_ecl_dlatch_10 (next release; the ECL gate set at the stated supply, row ecl-supply) | every view (src/ebcml/checks/views_present.py: generated layout, hand CDL, LEF, Liberty typ/slow/fast, Verilog module with specify paths where the cell has an output, datasheet row), the CDL holding npn13G2 | ebcml_ecl_dlatch_10: no view | typ, slow, fast | tests/test_release.py::test_ecl_cell_has_every_view |
| ecl-mux2 | ECL (npn13G2 family) MUX2: ebcml_ecl_mux2_10 (next release; the ECL gate set at the stated supply, row ecl-supply) | every view (src/ebcml/checks/views_present.py: generated layout, hand CDL, LEF, Liberty typ/slow/fast, Verilog module with specify paths where the cell has an output, datasheet row), the CDL holding npn13G2 | ebcml_ecl_mux2_10: no view | typ, slow, fast | tests/test_release.py::test_ecl_cell_has_every_view |
| ecl-div2 | ECL (npn13G2 family) DIV2 (divide by 2): ebcml_ecl_div2_10 (next release; the ECL gate set at the stated supply, row ecl-supply) | every view (src/ebcml/checks/views_present.py: generated layout, hand CDL, LEF, Liberty typ/slow/fast, Verilog module with specify paths where the cell has an output, datasheet row), the CDL holding npn13G2 | ebcml_ecl_div2_10: no view | typ, slow, fast | tests/test_release.py::test_ecl_cell_has_every_view |
| ecl-ef | ECL (npn13G2 family) emitter follower (the counterpart of the clock source follower ebcml_csf_1): ebcml_ecl_ef_10 (next release; the ECL gate set at the stated supply, row ecl-supply) | every view (src/ebcml/checks/views_present.py: generated layout, hand CDL, LEF, Liberty typ/slow/fast, Verilog module with specify paths where the cell has an output, datasheet row), the CDL holding npn13G2 | ebcml_ecl_ef_10: no view | typ, slow, fast | tests/test_release.py::test_ecl_cell_has_every_view |
| ecl-bias | ECL (npn13G2 family) bias reference: ebcml_ecl_bias (next release; the ECL gate set at the stated supply, row ecl-supply) | every view (src/ebcml/checks/views_present.py: generated layout, hand CDL, LEF, Liberty typ/slow/fast, Verilog module with specify paths where the cell has an output, datasheet row), the CDL holding npn13G2 | ebcml_ecl_bias: no view | typ, slow, fast | tests/test_release.py::test_ecl_cell_has_every_view |
| ecl-term | ECL (npn13G2 family) termination: ebcml_ecl_term (next release; the ECL gate set at the stated supply, row ecl-supply) | every view (src/ebcml/checks/views_present.py: generated layout, hand CDL, LEF, Liberty typ/slow/fast, Verilog module with specify paths where the cell has an output, datasheet row) | ebcml_ecl_term: no view | typ, slow, fast | tests/test_release.py::test_ecl_cell_has_every_view |
| ecl-tap | ECL (npn13G2 family) substrate tap: ebcml_ecl_tap (next release; the ECL gate set at the stated supply, row ecl-supply) | every view (src/ebcml/checks/views_present.py: generated layout, hand CDL, LEF, Liberty typ/slow/fast, Verilog module with specify paths where the cell has an output, datasheet row) | ebcml_ecl_tap: no view | typ, slow, fast | tests/test_release.py::test_ecl_cell_has_every_view |
| ecl-fill | ECL (npn13G2 family) fill: ebcml_ecl_fill (next release; the ECL gate set at the stated supply, row ecl-supply) | every view (src/ebcml/checks/views_present.py: generated layout, hand CDL, LEF, Liberty typ/slow/fast, Verilog module with specify paths where the cell has an output, datasheet row) | ebcml_ecl_fill: no view | typ, slow, fast | tests/test_release.py::test_ecl_cell_has_every_view |
| ecl-supply | ECL operating point stated in tech.py (next release): supply (VCC; VEE = 0 V), single-ended swing, tail current per drive suffix, corners (kit HBT section, rppd section, VCC, T) | ECL_SUPPLY_V, ECL_SWING_V, ECL_TAIL_UA, ECL_CORNERS; corners and rppd sections and temperatures those of tech.CORNERS, HBT sections of the kit's cornerHBT.lib, tails as the cell names say | tech.py states no ECL_SUPPLY_V, ECL_SWING_V, ECL_TAIL_UA, ECL_CORNERS | typ, slow, fast | tests/test_release.py::test_tech_states_the_ecl_operating_point |
| ecl-prbs7 | PRBS7 demonstrator built of the ECL cells (src/ebcml/prbs_ecl.py with prbs.py's interface; next release) | every instance a cell of the ECL gate set with every view; netlist check clean; in Icarus the sequence and TRIG in pattern and eye mode (row eye-trigger) | none (ebcml.prbs_ecl does not exist) | - | tests/test_release.py::test_ecl_prbs7_demonstrator |
| eye-trigger | Eye/pattern trigger select of the demonstrator (the paper's Fig. 2; next release): an EYE input; TRIG from Z through the 32:1 divider (pattern), or from the half-rate clock through a further 2:1 divider and the 32:1 (eye), simulated in Icarus over lib/ebcml.v | TRIG period 127 bits with EYE low, 128 bits (64 clock periods) with EYE high, one pulse a period; Z the sequence in both modes | no EYE input (Icarus: EYE_P is not a port); TRIG period 127 bits (pattern only) | - | tests/test_release.py::test_prbs7_trigger_in_pattern_and_eye_mode |
| cml-cmos-converters | CML/CMOS converters for START and TRIG (next release) | every view (src/ebcml/checks/views_present.py: generated layout, hand CDL, LEF, Liberty typ/slow/fast, Verilog module with specify paths where the cell has an output, datasheet row) of ebcml_cmos2cml_1, ebcml_cml2cmos_1 | ebcml_cmos2cml_1, ebcml_cml2cmos_1: no view | typ, slow, fast | tests/test_release.py::test_cml_cmos_converters_exist |
| fast-tail-slow | Tail current of the fast cells at slow, extracted, on the replica bias: units x one bias unit (a diode-connected tail unit at VBN, tech.TAIL_MIRROR_TOLERANCE); the three-level XOR-latch leaves its tail the least V_DS (on its hand CDL the same check, `dc.dc_logic("ebcml_xorlatch_10", "slow")`, gives 0.891: the circuit, not only its wiring) | >= 0.90 | ebcml_xorlatch_10 0.874 (the lowest input combination) | slow | tests/test_postlayout.py::test_datasheet_checks_clean |
| lib-negative-delay | NLDM delay entries of ebcml_and2_1 (B fall), ebcml_or2_1 and ebcml_or2_10 (B rise) at the 500 ps input transition and the smallest load: the lower pair's systematic offset switches the output before the input crosses zero; the CK->Z entries of ebcml_dlatch_10 at the 500 ps clock transition and the three smallest loads (5-50 fF): its output crosses zero after the clock's ramp began but before the clock's own zero crossing (the data pair overcomes the hold pair while the clock pair still gives the hold side the larger current; with the hold pair at 0.75 x the data pair, tech.FAST_DLATCH_HOLD_FACTOR, this moved from -29.9 to -82.0 ps) (`make liberty`, src/ebcml/characterize/latch_timing.py ck_analyse) | every entry > 0 | ebcml_and2_1 -0.8 ps, ebcml_or2_1 -1.6 ps, ebcml_or2_10 -0.5 ps, ebcml_dlatch_10 -82.0 ps | typ, slow, fast | tests/test_liberty.py::test_table_entries_positive |
