"""The tiled layout of the PRBS7 demonstrator: our cells placed in abutted
rows and routed by the block flow (OpenROAD), merged GDS clean under the kit
DRC and matching, under the kit LVS, the structural netlist that
src/ebcml/prbs.py writes from its instance list (not from the layout)."""
from concurrent.futures import ThreadPoolExecutor

import pytest

from ebcml import prbs, tech
from ebcml.block import flow, signoff

TOP = prbs.NAME


def reference_cdl(path, text):
    """prbs.py's structural CDL followed by the cells' hand CDLs."""
    cell_cdl = "\n".join(p.read_text() for p in sorted((tech.REPO / "cdl").glob("*.cdl")))
    path.write_text(text + "\n" + cell_cdl)
    return path


def swapped_taps():
    """Planted: A1's inputs from tap 6 and tap 7 exchanged (A7 for A6)."""
    insts = []
    for inst, cell, conn in prbs.instances():
        if inst == "A1":
            conn = dict(conn, A=conn["A"].replace("a6", "a7"))
        insts.append((inst, cell, conn))
    return prbs.cdl_text(insts)


@pytest.fixture(scope="module")
def tiled(library):
    out = tech.BUILD / "prbs7"
    out.mkdir(parents=True, exist_ok=True)
    verilog = out / f"{TOP}.v"
    verilog.write_text(prbs.verilog_text())
    r = flow.run(verilog, TOP, stages=("pnr", "merge"))
    d = r["dir"]
    good = reference_cdl(d / "reference.cdl", prbs.cdl_text())
    bad = reference_cdl(d / "reference_planted.cdl", swapped_taps())
    jobs = {"drc": (signoff.drc, r["gds"], TOP, d / "drc"),
            "lvs": (signoff.lvs, r["gds"], good, TOP, d / "lvs_ref"),
            "lvs_planted": (signoff.lvs, r["gds"], bad, TOP, d / "lvs_planted")}
    with ThreadPoolExecutor(2) as pool:
        futs = {k: pool.submit(f, *a) for k, (f, *a) in jobs.items()}
        r.update({k: f.result() for k, f in futs.items()})
    return r


def test_prbs7_routed_without_violations(tiled):
    assert tiled["route_violations"] == 0


def test_prbs7_kit_drc_clean(tiled):
    assert tiled["drc"] == []


def test_prbs7_kit_lvs_matches_structural_netlist(tiled):
    assert tiled["lvs"] == []


def test_planted_swapped_taps_fail_lvs(tiled):
    assert tiled["lvs_planted"] != []
