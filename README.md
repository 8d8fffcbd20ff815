# ebcmlgates

An open MOS current-mode logic (CML) standard-cell library for IHP SG13G2,
written in Python. Every cell is fully differential: rppd loads, a tail of
two stacked `sg13_lv_nmos` on the shared bias rail VBN, both outputs. Its
proof of life (coming) is a half-rate interleaved PRBS7 generator built only
from these cells.

## Set-up (fresh machine of the `chip` kind)

    make          # venv with pinned packages, reference docs, every cell and view
    make test     # all checks (kit DRC and LVS, extraction, ngspice, views)

`.ci/run` checks the tools and the kit (`.ci/tools.sh`, below), runs
`make test` and then prints [`GAPS.md`](GAPS.md): the one
list of figures not yet met (figure, target, measured, corner, the test
that holds it). A test may xfail only by naming its row there
(`tests/gaps.py`); no test is skipped. Every command-line entry
(`python -m ebcml COMMAND`, `python -m ebcml.block`, ...) takes `--help`, and
answers bad input (an unknown cell, a missing file or kit) with one line.
Kit sign-off: DRC from the kit deck's report (single-threaded: the
multithreaded run crashed now and then), LVS only where the deck's log says
its netlists match, its .lvsdb holds no error entry (a swapped pin label is
only there) and every cross-reference pair is `Match`
(`src/ebcml/checks/kit.py`). A test that needs the kit and finds none
fails with `nokit`.

`make` creates `.venv` (Python 3.11, versions pinned in `requirements.txt`:
PDKMaster, c4m-pdk-ihpsg13g2, c4m-flexcell, pdkmaster-io-klayout, klayout,
numpy, matplotlib, pytest, and setuptools, which installs the project from
`pyproject.toml` into it, editable: the code stays in `src/`), copies `../shared/refs` verbatim into
`docs/refs/`, draws every cell into `build/gds/` and writes every view into
`build/views/` (the LEF, the Verilog, the three Liberty files from the
committed tables, `docs/datasheet.md` and `docs/comparison.md` from their
JSON, `reports/headroom.md`). `make test` compares each committed view with
such a regeneration byte by byte and never writes `lib/`, `docs/` or
`reports/` (a run that does fails); `make update-views` writes the
regenerated views over the committed ones, after a real change. `make liberty` re-measures
the NLDM tables (5 input transitions x 5 loads, every arc, typ/slow/fast;
one load index per drive family, each bracketing its own cells' FO1 to FO4:
2-200 fF base, 5-400 fF fast, `tech.LIB_LOADS_FF`) on
the extracted cells into `reports/liberty_tables.json` and writes
`lib/ebcml_typ.lib`, `lib/ebcml_slow.lib`, `lib/ebcml_fast.lib`: delays,
transitions, input capacitance, static power (VDD x tail current) and
internal energy per edge (5 x 5, fJ; small and of either sign: a CML cell
steers a constant current). The latches are Liberty `latch` groups enabled
by CK_P: D->Z (transparent) and CK->Z (`rising_edge`) NLDM tables,
`setup_falling`/`hold_falling` 3 x 3 tables (data x clock transition, found
by a bracketing search to 2.8 ps: `src/ebcml/characterize/latch_timing.py` states the
capture criterion) and `min_pulse_width_high`. A CK->Z edge counts from
the start of the clock's ramp: an output edge before it is data through a
closed latch (an error); one between the ramp's start and the clock's zero
crossing is a negative delay, written as measured (`ebcml_dlatch_10` at a
500 ps clock transition and 5-15 fF: down to -30 ps, GAPS.md
lib-negative-delay). A whole `make liberty` has not been timed since the
fast family came: the `python -m ebcml liberty --cells` runs of 2026-12-17
took 72 min for the eight fast logic cells and 176 min for the two fast
latches (144 setup, hold, pulse-width searches and CK->Z runs), the two
runs side by side on 8 cores; after the layout change of the seven fast
cells (below), 24 min for ebcml_buf_20 and the two clock buffers and 163
min for ebcml_buf_20, ebcml_or2_10, ebcml_mux2_10 and the two fast
latches, each on 6 cores beside other runs. `make test` checks the files
against the tables, reads them with OpenSTA, re-simulates one arc per cell
(and each latch's CK->Z point) within 10 %, and re-checks one setup and one
hold entry per latch from scratch (the value captures, three resolution
steps less does not; a planted 20 ps shorter entry fails). The support
cells are Liberty cells too, without arcs, so that OpenSTA and OpenROAD
link a block with no black box: `ebcml_bias` (VBN an output pg_pin; static
power VDD x its measured current), `ebcml_term` (A_P/A_N input capacitance
from an AC run of its C-only extraction, `python -m ebcml liberty --cells
ebcml_term` re-measures it in seconds), `ebcml_tap` and `ebcml_fill`. Every
Verilog model has its VBN, VDD and VSS ports under `USE_POWER_PINS`.
`make datasheet` re-simulates the extracted cells and
rewrites `reports/datasheet.json` and `docs/datasheet.md`. The tools used are
those on the machine's PATH (KLayout with the kit's DRC/LVS decks, Magic,
ngspice, Icarus Verilog, OpenROAD, OpenSTA); the kit is read from
`$PDK_ROOT/ihp-sg13g2`, the OpenROAD platform from `$FLOW_HOME`, and the
kit decks run with `$PYTHON_EXE`.

Console commands: `make` installs them into `.venv` with the project.
`ebcml COMMAND` is `python -m ebcml COMMAND`, `ebcml-block NETLIST.v TOP`
is `python -m ebcml.block`, and `ebcml-prbs-report`, `ebcml-prbs`,
`ebcml-centroid` are `python -m ebcml.block.prbs_report`,
`python -m ebcml.prbs`, `python -m ebcml.checks.centroid`. With the venv
activated (`. .venv/bin/activate`) every command shown here runs from any
folder, no `PYTHONPATH` (`tests/test_readme_commands.py` runs each one's
`--help` so).

Tools (`.ci/tools.sh`, which `.ci/run` runs before `make test`; `bash
.ci/tools.sh --list` shows all it checks): a missing tool that a Debian 13
package provides is installed from it (`apt-get update`, then `apt-get
install -y`): ngspice from `ngspice`, KLayout from `klayout`, `iverilog`
and `vvp` from `iverilog`, `taskset` from `util-linux`, `make` from `make`.
What only the `chip` machine brings stops it at once with one line naming
what is missing: Magic (no Debian 13 package), OpenROAD (none), OpenSTA
`sta` (Debian's `opensta` is a 2019 snapshot without `report_worst_slack
-max` or `all_inputs -no_clocks`, which the block flow runs), `python3.11`
(pyenv), `$PYTHON_EXE` with `klayout.db`, the kit and each kit file the
code reads, the flow's tech LEF, layer map and scripts, and
`../shared/refs`. Nothing is written to `HOME`: pip keeps no cache, and
matplotlib's and KLayout's configuration live under `build/home/`.

## Operating point (src/ebcml/tech.py)

VDD 1.5 V; corners as the kit's own 1.5 V Liberty set: typ = mos_tt/res_typ
1.50 V 25 C, slow = mos_ss/res_wcs 1.35 V 125 C, fast = mos_ff/res_bcs
1.65 V -40 C. Single-ended swing target 0.30 V (0.60 Vpp differential). Tail
unit 100 uA (two stacked 8 um x 0.30 um devices, copied from `ebcml_bias`).
At most three switching levels above the tail, inputs 0.20 V lower a level.
The headroom table at slow (node voltages, tail V_DS, margin) is
`reports/headroom.md` (written by `make datasheet`, checked in `make test`).

## Template

Cell height 11.76 um (28 tracks of 0.42 um: the tail row with 4 um fingers, a row of pairs, a six-track Metal3 channel; 7.56 um left no room to route a three-level gate), site 0.48 um. VDD and VSS on Metal1 rails (0.44 um,
centred on the top and bottom edges); VBN on a Metal3 rail (0.42 um) at the
row centre, identical in every cell; every differential pin pair on two
adjacent Metal2 tracks (pitch 0.48 um, offset 0.24 um); a substrate tap
strip under the VSS rail in every cell but the fill. `checks/template_check.py`
verifies each generated cell.

Every cell abuts every cell in the four orientations its LEF allows
(`SYMMETRY X Y`: N, FN, FS, S; rows share VDD and VSS). The rule
(`tech.EDGE_KEEP`): apart from the template's own edge shapes (rails, VBN
rail, tap strip, the same in every cell and symmetric), every shape keeps
half its layer's spacing from all four cell edges (raised where a rule to
another layer needs more; wide metal lines keep the wide-rule space less
the narrow keep). Two
neighbours' edge shapes then keep every kit spacing rule between the layers
we draw; `tests/test_rules.py` checks each rule value against the kit's rule
file and each sum, the template check applies the rule to every layer of
every cell. The abutment array (`layout/array.py`) holds every ordered pair
of cells in every orientation pair a placer can make: six rows (N.N,
FN.FN, N|FN alternating, and the same in FS rows), each an Euler circuit of
its pairs, 8 n^2 + 6 instances for n cells, kit-DRC clean
(`tests/test_layout.py`; planted: a VDD strap 0.01 um past the rule fails
M1.b, the same strap at the rule passes). The block flow flips cells with
OpenROAD's `optimize_mirroring`, as ORFS does.

## Cells

Every logic cell has both outputs: Z_P is the named function, Z_N its
complement (AND2 and NAND2 are one cell). A pair at series level k (1 = at
the loads) takes CML levels shifted down (k - 1) x 0.20 V; `ebcml_lsbuf_1`
and `ebcml_ls2buf_1` make those levels. Three-level cells have pairs twice
as wide (the 0.30 V swing then turns the off devices fully off).

| cell | function | series levels |
|---|---|---|
| `ebcml_buf_1` | buffer, 200 uA tail | 1 |
| `ebcml_buf_2` | buffer, 400 uA tail | 1 |
| `ebcml_lsbuf_1` | buffer, outputs one level step (0.20 V) down: drives level-2 inputs | 1 |
| `ebcml_ls2buf_1` | buffer, outputs two level steps (0.40 V) down: drives level-3 inputs | 1 |
| `ebcml_csf_1` | the paper's clock source follower (measured shift 0.64 V typ, 0.61 V slow) | - |
| `ebcml_and2_1` | AND2 / NAND2 | 2 |
| `ebcml_or2_1` | OR2 / NOR2 | 2 |
| `ebcml_and3_1` | AND3 / NAND3 | 3 |
| `ebcml_ao21_1` | AO21 / AOI21 | 3 |
| `ebcml_oa21_1` | OA21 / OAI21 | 3 |
| `ebcml_xor2_1` | XOR2 / XNOR2 | 2 |
| `ebcml_mux2_1` | MUX2 (S ? A1 : A0) | 2 |
| `ebcml_dlatch_1` | D latch: Z = D while CK = 1, holds while CK = 0 | 2 |
| `ebcml_xorlatch_1` | the paper's XOR-latch: Z = A ^ B while CK = 1, holds | 3 |
| `ebcml_buf_10`, `ebcml_buf_20` | fast buffer, 1 mA / 2 mA tail | 1 |
| `ebcml_lsbuf_10`, `ebcml_ls2buf_10` | fast buffer, outputs one / two fast level steps (0.10 V) down | 1 |
| `ebcml_ckbuf_40`, `ebcml_ck2buf_40` | fast clock buffer, 4 mA, one / two steps down: drives the clock pairs of four fast D latches / XOR-latches | 1 |
| `ebcml_or2_10` | fast OR2 / NOR2, 1 mA | 2 |
| `ebcml_mux2_10` | fast MUX2, 1 mA | 2 |
| `ebcml_dlatch_10` | fast D latch, 1 mA | 2 |
| `ebcml_xorlatch_10` | fast XOR-latch, 1 mA | 3 |
| `ebcml_bias` | bias reference: makes VBN (100 uA per tail unit) | - |
| `ebcml_rbias` | replica bias of the fast family: makes the VBN that holds its 0.6 V swing over the corners | - |
| `ebcml_term` | load termination, rppd from A_P and A_N to VDD | - |
| `ebcml_tap` | substrate tap | - |
| `ebcml_fill` | fill, carries the three rails | - |

Documented compositions (structural Verilog in `lib/ebcml.v`, from
`src/ebcml/compositions.py`): `ebcml_and4_c` (AND4/NAND4), `ebcml_or4_c`
(OR4/NOR4, the PRBS start detector) and `ebcml_ao22_c` (AO22/AOI22), each a
two-level tree of the cells above with an `ebcml_lsbuf_1` in front of the
level-2 input; `ebcml_div2_c` (DIV2: a feedback flip-flop of two
`ebcml_dlatch_1`, master on the swapped clock pair, Z toggles on each rising
CK). A four-input function cannot be one cell within three series
levels (AO22 needs four on some path). The block flow places them: it
flattens each into its cells (`tests/cases/div8.v`, a divide-by-8 of three
`ebcml_div2_c`, routes and passes the kit LVS); they are not yet cells of
their own (GAPS.md row hard-cells).

Per cell: a PDKMaster circuit (`src/ebcml/circuits.py`), a hand-written CDL
(`cdl/`), a generated layout (`src/ebcml/layout/`), a LEF macro, a Verilog
model with `specify` and Liberty timing in three corners (`lib/`), and a
datasheet row (`docs/datasheet.md`).

![ebcml_xor2_1 layout](docs/img/ebcml_xor2_1.png)

`ebcml_xor2_1`: the loads at the left (four half-width rppd, P N N P), the B
pair on the tail row, the two A pairs to its right (each A B B A
interdigitated), the Metal3 routing channel on top. (`python -m ebcml
picture ebcml_xor2_1` renders it from the built GDS.)

<!-- datasheet-table -->
Measured on the Magic RC-extracted cells (`make datasheet`; details in `docs/datasheet.md`). Swing is single-ended; toggle rate is the highest input square-wave frequency with >= 50 % of the DC swing.

| cell | area (um2) | swing typ/slow/fast (V) | tail typ (uA) | FO1 typ/slow (ps) | FO4 typ/slow (ps) | toggle typ/slow (GHz) |
|---|---|---|---|---|---|---|
| `ebcml_buf_1` | 152.4 | 0.332 / 0.273 / 0.395 | 223 | 46.2 / 52.8 | 106.6 / 117.1 | 5.62 / 4.87 |
| `ebcml_buf_2` | 237.1 | 0.339 / 0.279 / 0.403 | 445 | 48.7 / 54.8 | 110.2 / 121.2 | 4.22 / 3.65 |
| `ebcml_lsbuf_1` | 175.0 | 0.328 / 0.271 / 0.378 | 222 | 45.6 / 52.3 | 105.1 / 115.7 | 5.62 / 4.87 |
| `ebcml_ls2buf_1` | 175.0 | 0.287 / 0.261 / 0.243 | 219 | 43.3 / 50.8 | 100.4 / 112.1 | 6.04 / 4.87 |
| `ebcml_and2_1` | 220.1 | 0.307 / 0.247 / 0.366 | 214 | 73.3 / 85.0 | 130.1 / 145.1 | 3.92 / 2.94 |
| `ebcml_or2_1` | 220.1 | 0.307 / 0.247 / 0.366 | 214 | 70.8 / 83.2 | 128.6 / 144.8 | 3.92 / 2.94 |
| `ebcml_and3_1` | 417.7 | 0.307 / 0.243 / 0.374 | 208 | 164.7 / 190.5 | 224.9 / 246.6 | 2.05 / 1.54 |
| `ebcml_ao21_1` | 417.7 | 0.310 / 0.248 / 0.378 | 208 | 126.8 / 146.7 | 209.7 / 230.5 | 2.37 / 1.91 |
| `ebcml_oa21_1` | 417.7 | 0.310 / 0.248 / 0.377 | 208 | 129.4 / 148.7 | 205.7 / 229.4 | 2.21 / 1.78 |
| `ebcml_xor2_1` | 276.6 | 0.312 / 0.253 / 0.373 | 214 | 100.4 / 117.0 | 161.6 / 181.4 | 3.40 / 2.74 |
| `ebcml_mux2_1` | 287.9 | 0.312 / 0.253 / 0.373 | 214 | 100.5 / 117.1 | 161.7 / 181.5 | 3.40 / 2.74 |
| `ebcml_dlatch_1` | 304.8 | 0.323 / 0.264 / 0.387 | 216 | CK->Z 122.9 / 140.8 | D->Z 127.2 / 140.6 | DIV2 4.16 / 2.78 |
| `ebcml_xorlatch_1` | 429.0 | 0.303 / 0.243 / 0.365 | 207 | CK->Z 172.3 / 204.9 | D->Z 185.0 / 207.9 | DIV2 3.66 / 2.44 |
| `ebcml_buf_10` | 417.7 | 0.625 / 0.606 / 0.626 | 1000 | 19.2 / 21.3 | 42.4 / 46.8 | 14.33 / 13.34 |
| `ebcml_buf_20` | 784.6 | 0.627 / 0.607 / 0.627 | 1988 | 21.7 / 23.9 | 45.5 / 50.3 | 10.75 / 10.00 |
| `ebcml_lsbuf_10` | 468.5 | 0.621 / 0.600 / 0.622 | 994 | 18.8 / 21.0 | 41.7 / 46.1 | 14.33 / 13.34 |
| `ebcml_ls2buf_10` | 468.5 | 0.612 / 0.589 / 0.615 | 986 | 18.3 / 20.4 | 40.6 / 44.6 | 14.33 / 13.34 |
| `ebcml_ckbuf_40` | 1682.2 | 0.643 / 0.619 / 0.646 | 3890 | 25.3 / 27.3 | 53.4 / 58.2 | 7.50 / 6.49 |
| `ebcml_ck2buf_40` | 1682.2 | 0.631 / 0.604 / 0.635 | 3849 | 25.0 / 26.8 | 52.5 / 56.7 | 7.50 / 6.49 |
| `ebcml_or2_10` | 417.7 | 0.608 / 0.577 / 0.613 | 991 | 40.2 / 44.9 | 86.1 / 94.7 | 6.98 / 5.62 |
| `ebcml_mux2_10` | 417.7 | 0.609 / 0.579 / 0.613 | 975 | 52.8 / 58.8 | 103.8 / 113.2 | 6.49 / 6.04 |
| `ebcml_dlatch_10` | 417.7 | 0.610 / 0.583 / 0.613 | 975 | CK->Z 40.2 / 42.8 | D->Z 51.6 / 57.0 | DIV2 12.27 / 9.33 |
| `ebcml_xorlatch_10` | 547.5 | 0.596 / 0.556 / 0.602 | 956 | CK->Z 75.1 / 83.6 | D->Z 116.1 / 127.1 | DIV2 10.47 / 8.20 |
| `ebcml_csf_1` | 180.6 | 0.257 / 0.254 / 0.261 | 220 | 18.7 / 24.1 | 37.5 / 48.9 | 8.06 / 6.04 |
| `ebcml_bias` | 84.7 | - | - | - | - | - |
| `ebcml_rbias` | 671.7 | - | - | - | - | - |
| `ebcml_term` | 84.7 | - | - | - | - | - |
| `ebcml_tap` | 11.3 | - | - | - | - | - |
| `ebcml_fill` | 5.6 | - | - | - | - | - |
<!-- /datasheet-table -->

## The fast drive family

The cells ending in `_10`, `_20`, `_40` (tail current in 100 uA units:
1, 2, 4 mA) form a second drive family (`tech.FAMILIES["fast"]`): 0.6 V
single-ended swing, 0.10 V level steps, pairs at ~125 uA/um (the base
cells: 12.5 uA/um) with the lower series levels 2x and 3x wider, the same
tail unit devices and the same VBN. They are drawn by the same CML
generator and pass every check the base cells pass; the benches take each
cell's own swing and level step and drive and load it with its own
family's buffer and D latch. A fast input fed by a base output is a netlist
fault (the swings differ). The fast family's headroom at slow is in
`reports/headroom.md`.

Its VBN comes from `ebcml_rbias`, a replica bias (`tech.RBIAS_*`): a
5-transistor OTA holds a 1/20 replica of half an `ebcml_buf_10` (its load,
an on device, a tail) at VREF = VDD - 1.25 V_GS of one device (a ratio of
rppd segments times a V_GS, whose temperature drift cancels at its
current), and drives a PMOS source into a diode-connected tail copy, so the
swing holds within `tech.RBIAS_SWING_TOL` at typ, slow and fast (its own
DC test with a planted twin, tests/test_support_dc.py; the datasheet
measures every fast cell on it). The tail-mirror check counts bias units
as the current of a diode-connected tail unit at the deck's VBN
(`dc.unit_reference`), which is `ebcml_bias`'s own current. A block has one
VBN net: a fast block takes `ebcml_rbias`, a base block `ebcml_bias`
(`tests/cases/block_all.v`, which only checks that every cell places,
routes and signs off, holds both).

Layout: the fast tails are 5-10x as long as a pair, so the generator packs
the blocks over the tail (`tech.FAMILIES["fast"]["pack_blocks"]`, the
floor plan in `src/ebcml/layout/cml.py`): blocks from the outputs down,
each input pair's pins right after its last block, drains rising from the
top of their columns to a lower channel whose tracks keep a pair's two nets
and the outputs apart. `reports/wiring.md` (a view, regenerated by `make`
from the cells' C-only extraction) gives each output net's and each source
node's wiring against the budget. At 1-4 mA the wiring's ohms matter as
much as its capacitance: a single Via1/Via2 cut is ~9 ohm in Magic's
extraction. So the inner nets of the fast multi-pair cells (a lower pair's
drains, an upper pair's source) rise on two Via1 cuts, and an upper pair's
source is fed at both of its A|B group boundaries. The 2 and 4 mA cells
are strapped (`tech.FAMILIES["fast"]["strap_units"]`): their loads'
supply bar is doubled on Metal2; P's output risers stand one track from
N's, as their pins do; and the tail reaches the pair's source bus only at
the pair's two A|B group boundaries. The measured reasons are in
`tech.py`'s comment on `strap_units`; `tests/test_layout.py` cuts those
two links in a copy of `ebcml_ckbuf_40` and LVS must fail. What the family
does not meet yet is in GAPS.md with the measured figures.

## Latches

A latch is a MUX2 whose second data pair is the cross-coupled hold pair on
its own outputs: the clock pair on the tail (level 2 in the D latch, level 3
in the XOR-latch) steers the current to the data side (CK = 1) or to the hold
pair. The paper drives its clock pins through a source follower
(`ebcml_csf_1` here); we do not: its measured shift (0.61-0.64 V) is three
of our 0.20 V level steps, so the clock pins take `ebcml_lsbuf_1` (D latch)
and `ebcml_ls2buf_1` (XOR-latch) outputs. The XOR-latch keeps 8 um pairs
(not the doubled three-level width): with 16 um its extracted transparent
phase missed a 1 GHz clock at slow. Its headroom at slow (transparent, every
input combination, hand CDL): V(T) 0.33 V above VSS (limit
`MIN_TAIL_STACK_V` 0.20 V; `reports/headroom.md`, `tests/test_latch.py`).
The clock pairs are twice as wide as the data and hold pairs (data 1/2 of
the clock pair; the paper: 3/5): with equal widths a D-latch DIV2 clocked by
0.18 V at slow collapsed to a zero output, as the demonstrator's second DIV2
did; now it divides down to ~0.15 V.

## The PRBS7 demonstrator

`src/ebcml/prbs.py` holds the half-rate interleaved PRBS7 (x^7 + x^6 + 1)
as one instance list of our cells (56 instances): two chains of seven
latches on opposite clock phases (A1..A7, B1..B7; the XOR folded into the
first latch of each, A1 = A6 ^ B7, B1 = B6 ^ A7, taps 6 and 7 between
latches), the output `ebcml_mux2_1` selecting the holding chain's tap 7 on
each clock phase, a start input that leaves the all-zero state (an OR of
eight latch taps, `ebcml_or4_c`, gates START into B1's data), and a /32
trigger of five `ebcml_div2_c`. `tests/cases/prbs7_model.py` is our model:
period 127, 64 ones, 63 zeros, 32 rising edges a period (so /32 gives the
sequence's period), and the half-rate interleaving gives the same sequence.

- Icarus (`tests/test_prbs_icarus.py`): the structural Verilog over our
  models leaves the all-zero state on START and matches the model bit by
  bit over six periods; TRIG has a 127-bit period. Planted: taps 6 and 7
  swapped, START tied low (both fail).
- Tiled layout (`tests/test_prbs_layout.py`): placed in abutted rows and
  routed by the block flow below, the merged GDS is kit-DRC clean and
  matches, under the kit LVS, the structural CDL that prbs.py writes
  (not the router's netlist). Planted: taps swapped in the reference.

- ngspice on the Magic RC-extracted cells (`src/ebcml/characterize/demonstrator.py`,
  `tests/test_prbs_spice.py`, 8-14 min a run): from the all-zero state with
  START high, 254 consecutive bits against the model, every sample at least
  0.15 V, TRIG every 127 bits; the test runs typ and slow at a 0.3 GHz clock.
  **Highest clock at which the 254 bits match (`make prbs-sweep`,
  reports/prbs7_spice.md, about 37 min on 8 cores): typ 1.824 GHz
  (3.65 Gb/s), slow 0.473 GHz (0.95 Gb/s).** This sweep predates the fix of
  the RC extraction in this release (which takes the doubled coupling
  capacitance off every extracted cell); `make prbs-sweep` re-measures it.
  Far from the paper's 24 Gb/s
  (12 GHz clock): see the latches' CK->Z in docs/datasheet.md. At slow above
  0.47 GHz the first bit after START swings too little, and at 0.75 GHz the
  injected 1 shrinks latch by latch and the generator stays at zero: the
  latches do not restore a weak bit at slow.

![PRBS7 output and TRIG, typ](docs/img/prbs7_wave.png)
![PRBS7 eye, typ, 1.824 GHz clock](docs/img/prbs7_eye.png)

## Blocks (OpenROAD)

`python -m ebcml.block NETLIST.v TOP [PNG] [--clock P,N]` (`make block` for
`tests/cases/block_all.v`, a hand-written netlist with every cell and the
PRBS7 core, 76 instances): plain OpenROAD Tcl with our site and tracks, VBN
as a secondary net on Metal3 row stripes and a Metal4 strap, routing with
zero violations, VDD/VSS labels on the block's ring (its supply ports), the
merged GDS through the kit DRC (0 items) and LVS (deep, Match under the
strict verdict), and OpenSTA on the Liberty with the differential clock at the
demonstrator's clock rate.

![block_all: every cell and the PRBS7 core, routed](docs/img/block_all.png)

`make prbs-block` runs the PRBS7 demonstrator alone through the same flow and
OpenSTA (lib/ebcml_typ.lib, clock CK_P and its complement CK_N, 0.5482 ns =
the highest typ clock that matches in ngspice) in two modes
(`reports/prbs7_block.md`, with the worst paths). With START high the
start detector (eight taps -> OR tree -> INJ -> B1) is a timed path and
limits the clock; with START low (after start-up) INJ is a constant and only
the PRBS loops count, through transparent latches (time borrowing):

| mode | worst setup slack (ns) | worst hold slack (ns) | highest clock without violation (GHz) |
|---|---|---|---|
| start-up (START high) | -0.551 | 0.069 | 0.606 |
| running (START low) | 0.000 | 0.069 | 2.797 |

STA finds 2.80 GHz in the running mode where the extracted circuit in
ngspice (START held high) stops matching above 1.82 GHz: STA sees delays,
not the swing that a CML latch loses at high rates, and not the detector
path's actual activity (its output stays 1 while the sequence runs).
`tests/test_prbs_layout.py` re-derives these figures (a planted Liberty with
a faster D latch moves them).

![PRBS7 demonstrator, routed](docs/img/prbs7_block.png)

## Other reports

- `docs/datasheet.md`: every figure per corner and arc, plots of the buffer.
- `docs/comparison.md`: area, delay and power against the kit's CMOS cells
  at their 1.5 V Liberty corners, the crossover frequency per function, and
  a full-rate CMOS PRBS7 timed with OpenSTA (`make datasheet` writes it).
- `reports/mc.md`: 200-sample Monte Carlo offset of every input pair
  (`make mc`, about 4 minutes on 8 cores); `make test` runs 30 samples on
  buf_1, xor2, and3, the XOR-latch and the AO22/AOI22 composition
  `ebcml_ao22_c` (at its own input pins, every instance of its four cells
  drawing its own mismatch).
- `tests/test_kit_copy.py`: no cell equals a kit standard cell (XOR of
  Activ, GatPoly, Metal1, mirrored too); it prints the closest pair
  (ebcml_fill ~ sg13g2_fill_1, 1.09 um2 of XOR).
- `reports/stage_times.md`: the test stages timed on two cores
  (`make stage-report`; last run 1584 s = 26 min for the whole `make test`
  suite, within the 60-minute promise).

## Layout of the repository

- `src/ebcml/tech.py`: every constant (kit paths, corners, sizing, template, rules).
- `src/ebcml/cells.py`: the cell list; `cdl/`: hand CDL (the LVS reference).
- `src/ebcml/circuits.py`, `compositions.py`, `prbs.py`: PDKMaster circuits,
  AND4/OR4/AO22/DIV2 as trees of our cells, the PRBS7 demonstrator.
- `src/ebcml/layout/`: drawing primitives, template, one generator per family.
- `src/ebcml/characterize/`: the measurements, one module per kind, sharing
  one ngspice runner (`sim.py`) and one netlist helper (`bench.py`): DC
  logic, swing and headroom (`dc.py`), delay and transition arcs, datasheet
  and NLDM (`delay.py`), energy (`energy.py`), toggle and DIV2 rate
  (`toggle.py`), latch function (`latch.py`) and timing (`latch_timing.py`),
  Monte Carlo offset (`montecarlo.py`, `composed.py`), the datasheet's
  figures (`figures.py`), the Liberty tables (`liberty_tables.py`), the
  demonstrator (`demonstrator.py`), the kit's cells (`kit_liberty.py`,
  `kit_compare.py`). A new cell family lists its cells in `cells.py`; the
  benches take them as they come.
- `src/ebcml/views/`: the writers, which read measured data and do not
  measure: LEF, Verilog, Liberty, the datasheet, comparison, Monte Carlo,
  headroom and demonstrator reports, pictures.
- `src/ebcml/checks/`: kit DRC/LVS runner, template, LEF, invariants, Magic
  extraction, centroids, Icarus testbenches.
- `src/ebcml/block/`: the OpenROAD block flow, its sign-off and timing.
- `src/ebcml/__main__.py`: every flow (`python -m ebcml --help`);
  `src/ebcml/cli.py`: how every entry answers bad input.
- No module imports another in a circle (`tests/test_imports.py`).
- `tests/`: pytest; `tests/cases/` our inputs, `tests/fixtures/` files from elsewhere.
