"""Common-centroid check (ebcml.checks.centroid) of every cell with matched
pairs, and a planted fault: one gate finger of one half of an input pair
moved off its place in a GDS copy (connectivity unchanged: the kit LVS still
matches, only the geometry is off)."""
from concurrent.futures import ThreadPoolExecutor

import klayout.db as kdb
import pytest

from ebcml import cells, tech
from ebcml.checks import centroid

WITH_PAIRS = [n for n in cells.CELLS
              if (tech.REPO / "cdl" / f"{n}.cdl").is_file()
              and centroid.matched_pairs(n)]
PLANT = "ebcml_buf_1"
SHIFT_NM = 60                   # < Cont.gate_space (110 nm): no short


@pytest.fixture(scope="module")
def results(library):
    with ThreadPoolExecutor() as pool:
        return dict(zip(WITH_PAIRS, pool.map(centroid.check, WITH_PAIRS)))


@pytest.mark.parametrize("name", cells.logic_cells())
def test_pairs_found_from_cdl(name):
    """Every input pin pair has at least one input pair, every output pair
    its load pair; no device is in two pairs; tails are not pairs."""
    c = cells.cell(name)
    pairs = centroid.matched_pairs(name)
    inputs = [p for p in pairs if p.kind == "input"]
    loads = [p for p in pairs if p.kind == "load"]
    assert len(inputs) >= len(c["inputs"]), pairs
    assert len(loads) == (len(c["outputs"]) if name in cells.load_cells() else 0), pairs
    devs = [d for p in pairs for d in (p.a, p.b)]
    assert len(devs) == len(set(devs))


@pytest.mark.parametrize("name", WITH_PAIRS)
def test_input_pairs_share_centroid(results, name):
    r = results[name]
    assert r["lvs"] == "Match", r["lvs"]
    inputs = [p for p in r["pairs"] if p.pair.kind == "input"]
    for p in inputs:
        assert p.area_a > 0 and p.area_a == pytest.approx(p.area_b)
    assert [f for p in inputs for f in p.faults] == []


@pytest.mark.parametrize("name", WITH_PAIRS)
def test_all_pairs_share_centroid(results, name):
    """The issue's requirement: every matched pair, loads included."""
    r = results[name]
    assert r["faults"] == [], r["faults"]


@pytest.mark.parametrize("PLANT,device", [(PLANT, ""), ("ebcml_dlatch_1", "MCKP")])
def test_planted_gate_finger_off_centroid(library, results, tmp_path, PLANT, device):
    """One finger of the P half of an input pair (the first, or the D
    latch's clock pair) moved SHIFT_NM to the right: that half's centroid
    moves by SHIFT_NM / fingers."""
    pair = next(p for p in results[PLANT]["pairs"] if p.pair.kind == "input"
                and device in p.pair.a.upper())
    lvsdb = next((centroid.RUN_DIR / PLANT).glob("*.lvsdb"))
    devs, _ = centroid.layout_devices(lvsdb, centroid.GDS_DIR / f"{PLANT}.gds",
                                      PLANT)
    gates = devs[("sg13_lv_nmos", pair.pair.a[1:].upper())]
    gate = gates[0].bbox()

    ly = kdb.Layout()
    ly.read(str(centroid.GDS_DIR / f"{PLANT}.gds"))
    cell = ly.cell(PLANT)
    poly = ly.find_layer(*tech.GDS_LAYERS["GatPoly"])
    fingers = [s for s in cell.shapes(poly).each()
               if s.bbox().contains(gate.p1) and s.bbox().contains(gate.p2)
               and s.bbox().width() == gate.width()]
    assert len(fingers) == 1, "the finger's GatPoly rectangle"
    fingers[0].transform(kdb.Trans(SHIFT_NM, 0))
    gds = tmp_path / f"{PLANT}.gds"
    ly.write(str(gds))

    r = centroid.check_gds(gds, PLANT, tmp_path / "lvs")
    assert r["lvs"] == "Match", r["lvs"]          # geometry only
    moved = next(p for p in r["pairs"] if p.pair.a == pair.pair.a)
    assert moved.offset_nm == pytest.approx(SHIFT_NM / len(gates), abs=0.5)
    assert any(f"{pair.pair.a}/{pair.pair.b}" in f for f in r["faults"]), \
        r["faults"]
