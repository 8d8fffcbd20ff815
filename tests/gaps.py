"""GAPS.md, the one list of figures not yet met: its rows, the only way a
test may xfail (xfail(row)), and the committed figures each row quotes
(figures(), read from the reports the repo's commands write)."""
import json
import re

import pytest

from ebcml import cells, tech

GAPS = tech.REPO / "GAPS.md"
COLUMNS = ("row", "figure", "target", "measured", "corner", "test")
REASON_PREFIX = "GAPS.md row "


def rows(text=None):
    """{row id: {column: text}} of GAPS.md's table."""
    text = GAPS.read_text() if text is None else text
    out = {}
    for line in text.splitlines():
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if not line.startswith("|") or len(cols) != len(COLUMNS) or cols[0] in ("row", "---"):
            continue
        if cols[0] in out:
            raise ValueError(f"GAPS.md: row {cols[0]!r} twice")
        out[cols[0]] = dict(zip(COLUMNS, cols))
    return out


def xfail(row):
    """The one xfail a test may carry: strict, naming its GAPS.md row (a
    row that does not exist is an error when the test file is collected)."""
    r = rows().get(row)
    if r is None:
        raise ValueError(f"no row {row!r} in GAPS.md")
    return pytest.mark.xfail(strict=True, reason=f"{REASON_PREFIX}{row}: {r['figure']}: "
                             f"target {r['target']}, measured {r['measured']}")


def _json(name):
    return json.loads((tech.REPO / "reports" / name).read_text())


def prbs7_gbps():
    """{corner: Gb/s} of the extracted demonstrator: two bits a clock."""
    return {c: 2 * f / 1e9 for c, f in _json("prbs7_spice.json")["max_clock_hz"].items()}


def cmos_prbs7_gbps():
    """{corner: Gb/s} of the kit's full-rate CMOS PRBS7 (one bit a clock)."""
    return {c: v["fmax_ghz"] for c, v in _json("comparison.json")["prbs7_cmos"]["corners"].items()}


def speed_ratios(corner):
    """{our cell: kit FO1 delay / ours} at matched load, against the first
    kit cell of each mapping, and the D latch's CK->Z against the kit's
    GATE->Q."""
    c = _json("comparison.json")
    out = {}
    for cell, kits in c["conditions"]["mapping"].items():
        ours = c["ours"][cell][corner]["fo1_ps"]
        out[cell] = c["kit"][corner][kits[0]]["fo"]["1"]["delay_ps"] / ours
    for lt in c["latches"]:
        for row in lt["corners"]:
            if row["corner"] == corner:
                out[lt["cell"]] = row["kit"]["fo"]["1"]["delay_ps"] / row["ck_q_ps"]
    return out


def fo1_ps(corner, cell, kit_cell):
    c = _json("comparison.json")
    return c["ours"][cell][corner]["fo1_ps"], c["kit"][corner][kit_cell]["fo"]["1"]["delay_ps"]


def div2_ghz():
    """{latch: {corner: highest DIV2 clock GHz}} of the datasheet (a latch's
    toggle_ghz is its DIV2 bench's highest clock)."""
    d = _json("datasheet.json")
    return {n: {c: d[n][c]["toggle_ghz"] for c in ("typ", "slow")}
            for n in cells.latch_cells()}


def fast_swings(cell="ebcml_buf_10"):
    """{corner: DC swing (V)} of the fast buffer in the datasheet."""
    d = _json("datasheet.json")
    return {c: d[cell][c]["swing_v"] for c in tech.CORNERS}


def fast_wiring_faults():
    """[(cell, node, fF)] over the fast cells' wiring budget
    (tech.FAST_WIRING_BUDGET_FF, C-only extraction)."""
    from ebcml.views import wiring
    return [(n, node.split(" (")[0], round(ff, 1)) for n, node, ff in wiring.over(wiring.measure())]


def delay_arcs(corner_tables):
    """{arc: tables} of one cell at one corner of the Liberty tables: its
    data arcs and, for a latch, its clock arc (as "CK->Z")."""
    out = dict(corner_tables["arcs"])
    if "clock" in corner_tables:
        out["CK->Z"] = corner_tables["clock"]["ck_arc"]
    return out


def nonpositive_entries(data, name):
    """[(corner, arc, table, lowest entry)] of a cell's delay and
    transition tables that hold an entry <= 0."""
    import numpy as np
    return [(c, a, key, float(np.min(t[key])))
            for c, cc in data["cells"][name]["corners"].items()
            for a, t in delay_arcs(cc).items()
            for key in ("cell_rise_ps", "cell_fall_ps", "rise_transition_ps",
                        "fall_transition_ps")
            if np.min(t[key]) <= 0]


def lowest_delays(data=None):
    """{cell: lowest delay entry (ps)} of the cells with one <= 0."""
    data = data or _json("liberty_tables.json")
    out = {}
    for n in data["cells"]:
        low = [v for _c, _a, key, v in nonpositive_entries(data, n)
               if key.startswith("cell_")]
        if low:
            out[n] = min(low)
    return out


def transitions_outside_index(data=None):
    """[(cell, corner, arc, edge, fanout, ps)]: output transitions at FO1
    and FO4 (mid input transition) outside the Liberty transition index."""
    import numpy as np
    data = data or _json("liberty_tables.json")
    tr = data["transitions_ps"]
    out = []
    for n, cell in data["cells"].items():
        ld = data["loads_ff"][cells.drive(n)]
        for c, cc in cell["corners"].items():
            cin = max(a["input_cap_ff"] for a in cc["arcs"].values())
            for arc, a in cc["arcs"].items():
                for key in ("rise_transition_ps", "fall_transition_ps"):
                    for f in (1, 4):
                        s = float(np.interp(f * cin, ld, a[key][2]))
                        if not tr[0] <= s <= tr[-1]:
                            out.append((n, c, arc, key, f, s))
    return out


# --------------------------------------------------------------------------
# Hooks (conftest.py imports them; a planted run loads this file with -p).

def marker_faults(item):
    """A skip mark, or an xfail that is not xfail(row) of this test's row."""
    faults = []
    test = item.nodeid.split("[")[0]
    for m in item.iter_markers():
        if m.name in ("skip", "skipif"):
            faults.append(f"{item.nodeid}: @{m.name}: no test is skipped (GAPS.md)")
        elif m.name == "xfail":
            reason = m.kwargs.get("reason", "")
            row = reason[len(REASON_PREFIX):].split(":")[0]
            if not (reason.startswith(REASON_PREFIX) and m.kwargs.get("strict")):
                faults.append(f"{item.nodeid}: xfail without a GAPS.md row (use gaps.xfail)")
            elif not test.endswith(rows().get(row, {}).get("test", "?")):
                faults.append(f"{item.nodeid}: GAPS.md row {row} names another test")
    return faults


def pytest_collection_modifyitems(session, config, items):
    faults = [f for item in items for f in marker_faults(item)]
    if faults:
        raise pytest.UsageError("\n".join(faults))


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    """A test that skips itself at run time (pytest.skip in a test or a
    fixture), or xfails without a row (pytest.xfail), fails."""
    rep = (yield).get_result()
    wasxfail = getattr(rep, "wasxfail", None)
    if rep.skipped and wasxfail is None:
        rep.outcome = "failed"
        rep.longrepr = f"skipped, and no test is skipped (GAPS.md): {rep.longrepr}"
    elif wasxfail is not None and REASON_PREFIX not in wasxfail:
        rep.outcome = "failed"
        rep.longrepr = f"xfailed without a GAPS.md row: {wasxfail}"
        del rep.wasxfail          # else pytest does not count the failure
