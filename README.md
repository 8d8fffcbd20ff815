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

Cell height 10.08 um (a row of pairs plus a six-track Metal3 channel; 7.56 um left no room to route a three-level gate), site 0.48 um. VDD and VSS on Metal1 rails (0.44 um,
centred on the top and bottom edges); VBN on a Metal3 rail (0.42 um) at the
row centre, identical in every cell; every differential pin pair on two
adjacent Metal2 tracks (pitch 0.48 um, offset 0.24 um); a substrate tap
strip under the VSS rail in every cell but the fill. `checks/template_check.py`
verifies each generated cell.

## Cells

Every logic cell has both outputs: Z_P is the named function, Z_N its
complement (AND2 and NAND2 are one cell). Inputs of level 2 and 3 (the
lower pairs of a stack) take levels 0.40 V below CML levels; `ebcml_lsbuf_1`
makes them.

| cell | function | series levels |
|---|---|---|
| `ebcml_buf_1` | buffer, 200 uA tail | 1 |
| `ebcml_buf_2` | buffer, 400 uA tail | 1 |
| `ebcml_lsbuf_1` | buffer with outputs shifted down 0.40 V (common-mode rppd) | 1 |
| `ebcml_and2_1` | AND2 / NAND2 | 2 |
| `ebcml_or2_1` | OR2 / NOR2 | 2 |
| `ebcml_and3_1` | AND3 / NAND3 | 3 |
| `ebcml_ao21_1` | AO21 / AOI21 | 3 |
| `ebcml_oa21_1` | OA21 / OAI21 | 3 |
| `ebcml_xor2_1` | XOR2 / XNOR2 | 2 |
| `ebcml_mux2_1` | MUX2 (S ? A1 : A0) | 2 |
| `ebcml_bias` | bias reference: makes VBN (100 uA per tail unit) | - |
| `ebcml_term` | load termination, rppd from A_P and A_N to VDD | - |
| `ebcml_tap` | substrate tap | - |
| `ebcml_fill` | fill, carries the three rails | - |

Documented compositions (structural Verilog in `lib/ebcml.v`, from
`src/ebcml/compositions.py`): `ebcml_and4_c` (AND4/NAND4), `ebcml_or4_c`
(OR4/NOR4, the PRBS start detector) and `ebcml_ao22_c` (AO22/AOI22), each a
two-level tree of the cells above with an `ebcml_lsbuf_1` in front of the
level-2 input. A four-input function cannot be one cell within three series
levels (AO22 needs four on some path).

Per cell: a PDKMaster circuit (`src/ebcml/circuits.py`), a hand-written CDL
(`cdl/`), a generated layout (`src/ebcml/layout/`), a LEF macro and a Verilog
model with `specify` (`lib/`), and a datasheet row (`docs/datasheet.md`).

![ebcml_xor2_1 layout](docs/img/ebcml_xor2_1.png)

`ebcml_xor2_1`: loads at the left, the select pair B on the tail, the two A
pairs to its right, the Metal3 routing channel on top. (`python -m ebcml
picture ebcml_xor2_1` renders it from the built GDS.)

<!-- datasheet-table -->
Measured on the Magic RC-extracted cells (`make datasheet`; details in `docs/datasheet.md`). Swing is single-ended; toggle rate is the highest input square-wave frequency with >= 50 % of the DC swing.

| cell | area (um2) | swing typ/slow/fast (V) | tail typ (uA) | FO1 typ/slow (ps) | FO4 typ/slow (ps) | toggle typ/slow (GHz) |
|---|---|---|---|---|---|---|
| `ebcml_buf_1` | 116.1 | 0.331 / 0.269 / 0.397 | 222 | 50.7 / 58.1 | 115.5 / 126.3 | 4.87 / 4.22 |
| `ebcml_buf_2` | 179.0 | 0.338 / 0.274 / 0.405 | 444 | 52.7 / 59.3 | 117.5 / 128.5 | 3.92 / 3.40 |
| `ebcml_lsbuf_1` | 135.5 | 0.327 / 0.266 / 0.379 | 221 | 50.0 / 57.4 | 113.7 / 124.5 | 4.87 / 4.22 |
| `ebcml_ls2buf_1` | 135.5 | 0.288 / 0.258 / 0.240 | 218 | 47.7 / 55.9 | 108.5 / 121.0 | 5.23 / 4.22 |
| `ebcml_and2_1` | 174.2 | 0.305 / 0.241 / 0.367 | 213 | 77.0 / 89.7 | 136.1 / 151.3 | 3.65 / 2.74 |
| `ebcml_or2_1` | 174.2 | 0.305 / 0.241 / 0.367 | 213 | 75.0 / 88.3 | 134.9 / 151.5 | 3.40 / 2.74 |
| `ebcml_and3_1` | 358.0 | 0.303 / 0.235 / 0.376 | 206 | 172.7 / 200.1 | 232.9 / 254.3 | 1.78 / 1.33 |
| `ebcml_ao21_1` | 358.0 | 0.307 / 0.240 / 0.379 | 206 | 136.8 / 158.5 | 220.4 / 242.7 | 2.05 / 1.65 |
| `ebcml_oa21_1` | 358.0 | 0.307 / 0.239 / 0.379 | 206 | 139.7 / 160.8 | 212.9 / 237.9 | 1.91 / 1.54 |
| `ebcml_xor2_1` | 222.6 | 0.310 / 0.246 / 0.375 | 212 | 100.9 / 117.8 | 159.9 / 179.5 | 3.16 / 2.55 |
| `ebcml_mux2_1` | 232.2 | 0.310 / 0.246 / 0.375 | 212 | 101.3 / 118.2 | 160.2 / 179.9 | 3.16 / 2.55 |
| `ebcml_csf_1` | 91.9 | 0.257 / 0.253 / 0.261 | 220 | 16.4 / 21.4 | 37.9 / 48.8 | 8.06 / 6.04 |
| `ebcml_bias` | 67.7 | - | - | - | - | - |
| `ebcml_term` | 72.6 | - | - | - | - | - |
| `ebcml_tap` | 9.7 | - | - | - | - | - |
| `ebcml_fill` | 4.8 | - | - | - | - | - |
<!-- /datasheet-table -->

## Layout of the repository

- `src/ebcml/tech.py`: every constant (kit paths, corners, sizing, template, rules).
- `src/ebcml/cells.py`: the cell list; `cdl/`: hand CDL (the LVS reference).
- `src/ebcml/layout/`: drawing primitives, template, one generator per family.
- `src/ebcml/views/`: LEF, Verilog and picture writers.
- `src/ebcml/checks/`: kit DRC/LVS runner, template, LEF, invariants, Magic extraction.
- `src/ebcml/sim.py`, `characterize.py`, `datasheet.py`: ngspice benches.
- `tests/`: pytest; `tests/cases/` our inputs, `tests/fixtures/` files from elsewhere.
