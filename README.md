# ebcmlgates

An open MOS current-mode logic (CML) standard-cell library for IHP SG13G2,
written in Python. Every cell is fully differential: rppd loads, a tail of
two stacked `sg13_lv_nmos` on the shared bias rail VBN, both outputs. Its
proof of life (coming) is a half-rate interleaved PRBS7 generator built only
from these cells.

## Set-up (fresh machine of the `chip` kind)

    make          # venv with pinned packages, reference docs, every cell and view
    make test     # all checks (kit DRC and LVS, extraction, ngspice, views)

`make` creates `.venv` (Python 3.11, versions pinned in `requirements.txt`:
PDKMaster, c4m-pdk-ihpsg13g2, c4m-flexcell, pdkmaster-io-klayout, klayout,
numpy, matplotlib, pytest), copies `../shared/refs` verbatim into
`docs/refs/`, draws every cell into `build/gds/` and writes `lib/ebcml.lef`
and `lib/ebcml.v`. `make datasheet` re-simulates the extracted cells and
rewrites `reports/datasheet.json` and `docs/datasheet.md`. The tools used are
those on the machine's PATH (KLayout with the kit's DRC/LVS decks, Magic,
ngspice, Icarus Verilog); the kit is read from `$PDK_ROOT/ihp-sg13g2`.

## Operating point (src/ebcml/tech.py)

VDD 1.5 V; corners as the kit's own 1.5 V Liberty set: typ = mos_tt/res_typ
1.50 V 25 C, slow = mos_ss/res_wcs 1.35 V 125 C, fast = mos_ff/res_bcs
1.65 V -40 C. Single-ended swing target 0.30 V (0.60 Vpp differential). Tail
unit 100 uA. At most three switching levels above the tail; levels 2 and 3
take inputs shifted down by 0.40 V. `make test` writes the headroom table at
slow to `build/reports/headroom.md` (copy in `reports/headroom.md`).

## Template

Cell height 7.56 um, site 0.48 um. VDD and VSS on Metal1 rails (0.44 um,
centred on the top and bottom edges); VBN on a Metal3 rail (0.42 um) at the
row centre, identical in every cell; every differential pin pair on two
adjacent Metal2 tracks (pitch 0.48 um, offset 0.24 um); a substrate tap
strip under the VSS rail in every cell but the fill. `checks/template_check.py`
verifies each generated cell.

## Cells

| cell | function |
|---|---|
| `ebcml_buf_1` | buffer, 200 uA tail |
| `ebcml_buf_2` | buffer, 400 uA tail |
| `ebcml_bias` | bias reference: makes VBN (100 uA per tail unit) |
| `ebcml_term` | load termination, rppd from A_P and A_N to VDD |
| `ebcml_tap` | substrate tap |
| `ebcml_fill` | fill, carries the three rails |

Per cell: a PDKMaster circuit (`src/ebcml/circuits.py`), a hand-written CDL
(`cdl/`), a generated layout (`src/ebcml/layout/`), a LEF macro and a Verilog
model with `specify` (`lib/`), and a datasheet row (`docs/datasheet.md`).

![ebcml_buf_1 layout](docs/img/ebcml_buf_1.png)

(`python -m ebcml picture ebcml_buf_1` renders it from the built GDS.)

<!-- datasheet-table -->
Measured on the Magic RC-extracted cells (`make datasheet`; details in `docs/datasheet.md`). Swing is single-ended; toggle rate is the highest input square-wave frequency with >= 50 % of the DC swing.

| cell | area (um2) | swing typ/slow/fast (V) | tail typ (uA) | FO1 typ/slow (ps) | FO4 typ/slow (ps) | toggle typ/slow (GHz) |
|---|---|---|---|---|---|---|
| `ebcml_buf_1` | 79.8 | 0.332 / 0.269 / 0.398 | 222 | 42.5 / 48.6 | 103.0 / 112.5 | 6.04 / 5.23 |
| `ebcml_buf_2` | 130.6 | 0.336 / 0.272 / 0.402 | 444 | 41.6 / 47.5 | 100.2 / 109.3 | 6.49 / 5.62 |
| `ebcml_bias` | 50.8 | - | - | - | - | - |
| `ebcml_term` | 50.8 | - | - | - | - | - |
| `ebcml_tap` | 7.3 | - | - | - | - | - |
| `ebcml_fill` | 3.6 | - | - | - | - | - |
<!-- /datasheet-table -->

## Layout of the repository

- `src/ebcml/tech.py`: every constant (kit paths, corners, sizing, template, rules).
- `src/ebcml/cells.py`: the cell list; `cdl/`: hand CDL (the LVS reference).
- `src/ebcml/layout/`: drawing primitives, template, one generator per family.
- `src/ebcml/views/`: LEF, Verilog and picture writers.
- `src/ebcml/checks/`: kit DRC/LVS runner, template, LEF, invariants, Magic extraction.
- `src/ebcml/sim.py`, `characterize.py`, `datasheet.py`: ngspice benches.
- `tests/`: pytest; `tests/cases/` our inputs, `tests/fixtures/` files from elsewhere.
