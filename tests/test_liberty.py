"""Liberty (src/ebcml/liberty.py): committed .lib files equal the writer's
output from the committed tables, OpenSTA reads them, the index covers the
cells' own FO1..FO4 loads, and one arc per cell re-simulated from scratch
on the extracted cell lies within tech.LIB_RESIM_TOL of its table entry."""
import copy
import json
import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np
import pytest

from ebcml import cells, characterize as ch, datasheet, liberty, sim, tech

CORNERS = list(tech.CORNERS)
LOGIC = cells.logic_cells()


@pytest.fixture(scope="module")
def data():
    return json.loads(liberty.JSON_PATH.read_text())


# --------------------------------------------------------------------------
# Committed files = writer output

def test_tables_cover_every_arc(data):
    assert sorted(data["cells"]) == sorted(LOGIC)
    assert data["transitions_ps"] == list(tech.LIB_TRANSITIONS_PS)
    assert data["loads_ff"] == list(tech.LIB_LOADS_FF)
    for n in LOGIC:
        for c in CORNERS:
            arcs = data["cells"][n]["corners"][c]["arcs"]
            assert list(arcs) == ch.arcs(n), (n, c)
            for a in arcs.values():
                for key in ("cell_rise_ps", "cell_fall_ps",
                            "rise_transition_ps", "fall_transition_ps"):
                    t = np.array(a[key])
                    assert t.shape == (5, 5) and (t > 0).all(), (n, c, key)
                    # more load: slower (delays)
                    if key.startswith("cell_"):
                        assert (np.diff(t, axis=1) > 0).all(), (n, c, key)


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_lib_equals_writer(data, corner):
    assert liberty.lib_path(corner).read_text() == \
        liberty.liberty_text(data, corner)


def test_planted_edited_lib_differs(data):
    text = liberty.liberty_text(data, "typ")
    a = data["cells"]["ebcml_buf_1"]["corners"]["typ"]["arcs"]["A"]
    planted = copy.deepcopy(data)
    pa = planted["cells"]["ebcml_buf_1"]["corners"]["typ"]["arcs"]["A"]
    pa["cell_rise_ps"][2][2] = a["cell_rise_ps"][2][2] / 2
    assert liberty.liberty_text(planted, "typ") != text


def test_timing_sense_from_logic():
    assert liberty.timing_sense("ebcml_buf_1", "A") == "positive_unate"
    assert liberty.timing_sense("ebcml_xor2_1", "A") == "non_unate"
    assert liberty.timing_sense("ebcml_and2_1", "B") == "positive_unate"


def test_measured_sense_agrees_with_logic(data):
    """A unate arc's bench output follows its stated sense."""
    for n in LOGIC:
        for c in CORNERS:
            for stem, a in data["cells"][n]["corners"][c]["arcs"].items():
                s = liberty.timing_sense(n, stem)
                if s != "non_unate":
                    assert a["positive"] == (s == "positive_unate"), (n, stem)


# --------------------------------------------------------------------------
# OpenSTA

def sta_errors(path, names, lib):
    """Errors of OpenSTA reading a .lib and finding every cell."""
    tcl = [f"read_liberty {path}"]
    for n in names:
        tcl.append(f"if {{[llength [get_lib_cells {lib}/{n}]] != 1}} "
                   f"{{puts \"MISSING {n}\"}}")
        tcl.append(f"report_lib_cell {lib}/{n}")
    tcl.append("exit")
    with tempfile.TemporaryDirectory() as d:
        script = Path(d) / "read.tcl"
        script.write_text("\n".join(tcl) + "\n")
        p = subprocess.run(["sta", "-no_splash", "-no_init", "-exit",
                            str(script)], capture_output=True, text=True,
                           timeout=120)
    out = p.stdout + p.stderr
    errs = [ln for ln in out.splitlines()
            if re.search(r"error|warning|MISSING", ln, re.I)]
    if p.returncode != 0:
        errs.append(f"sta exit {p.returncode}")
    for n in names:
        if not re.search(rf"Cell {n}\b", out):
            errs.append(f"no report of {n}")
    return errs, out


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_reads_lib(corner):
    errs, out = sta_errors(liberty.lib_path(corner), LOGIC,
                           f"{tech.LIB_NAME}_{corner}")
    assert not errs, (errs, out[-2000:])


def test_sta_planted_malformed_lib(tmp_path):
    text = liberty.lib_path("typ").read_text()
    bad = tmp_path / "bad.lib"
    # drop the "values (" of one table: a syntax error
    bad.write_text(text.replace("values (", "values ", 1))
    errs, _ = sta_errors(bad, LOGIC, f"{tech.LIB_NAME}_typ")
    assert errs


# --------------------------------------------------------------------------
# Index covers the cells' own use

def test_index_covers_fo1_to_fo4(data):
    """FO1..FO4 loads (n x the cell's own largest input pin capacitance) lie
    inside the load index (transitions: the next test)."""
    ld = data["loads_ff"]
    for n in LOGIC:
        for c in CORNERS:
            arcs = data["cells"][n]["corners"][c]["arcs"]
            cin = max(a["input_cap_ff"] for a in arcs.values())
            assert ld[0] <= cin and 4 * cin <= ld[-1], (n, c, cin)


@pytest.mark.xfail(strict=True, reason="known gap: ebcml_and3_1 at slow, "
                   "FO4 fall transition 527 ps > the 500 ps index top; a wider "
                   "index needs the bench to accept negative delays (see "
                   "tech.LIB_TRANSITIONS_PS)")
def test_index_covers_fo1_to_fo4_transitions(data):
    """The output transitions at FO1..FO4 (mid input transition) lie inside
    the transition index."""
    tr, ld = data["transitions_ps"], data["loads_ff"]
    for n in LOGIC:
        for c in CORNERS:
            arcs = data["cells"][n]["corners"][c]["arcs"]
            cin = max(a["input_cap_ff"] for a in arcs.values())
            for a in arcs.values():
                for key in ("rise_transition_ps", "fall_transition_ps"):
                    for f in (1, 4):
                        row = a[key][2]   # mid input transition
                        s = np.interp(f * cin, ld, row)
                        assert tr[0] <= s <= tr[-1], (n, c, key, f, s)


# --------------------------------------------------------------------------
# Re-simulation of one arc per cell

def _resim_arc(n):
    return ch.arcs(n)[-1]    # the lowest (slowest) pair


@pytest.fixture(scope="module")
def fresh():
    datasheet.ensure_gds()
    nl = datasheet.extracted_netlists(LOGIC)
    return sim.parallel({n: (lambda n=n: liberty.resim(nl, n, _resim_arc(n)))
                         for n in LOGIC})


@pytest.mark.parametrize("name", LOGIC)
def test_resim_within_tolerance(data, fresh, name):
    errs = liberty.compare_entry(data, name, _resim_arc(name), "typ",
                                 fresh[name])
    assert not errs, errs


def test_planted_halved_entry_fails(data, fresh):
    i, j = tech.LIB_RESIM_POINT
    for name in LOGIC:
        planted = copy.deepcopy(data)
        a = planted["cells"][name]["corners"]["typ"]["arcs"][_resim_arc(name)]
        a["cell_rise_ps"][i][j] /= 2
        assert liberty.compare_entry(planted, name, _resim_arc(name), "typ",
                                     fresh[name]), name
