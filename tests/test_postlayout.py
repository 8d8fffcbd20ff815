"""Post-layout checks: the cells' Magic RC-extracted netlists through the
same ngspice checks as the hand CDL (tests/test_sim.py), planted faults in
the extracted text each check must catch, and the committed datasheet
(reports/datasheet.json) against a fresh simulation.

Planted netlists are edited copies of the extracted text written to
tmp_path; build/extract/ is never edited. The simulations of one kind run
in parallel in module fixtures (the suite also runs on a 2-core CI)."""
import json
import re

import pytest

from ebcml import cells, tech
from ebcml.characterize import bench, dc as dc_benches, figures, sim
from ebcml.views import datasheet, files
from ebcml.checks import extract as ex

import gaps

LOGIC = cells.logic_cells()
LOADED = cells.load_cells()       # swing = I x R applies to these
BIAS = cells.family_cells("bias")
TERM = cells.family_cells("term")
CHECK_CORNERS = ("typ", "slow")


@pytest.fixture(scope="module")
def netlists():
    """RC-extracted netlist text of every cell with devices (GDS built
    first if missing: ebcml.layout.build.build_all())."""
    bench.ensure_gds()
    texts = bench.extracted_netlists()
    for name, text in texts.items():
        counts = ex.parasitic_counts(text)
        assert counts["R"] > 0 and counts["C"] > 0, (name, counts)
    return texts


@pytest.fixture(scope="module")
def dc(netlists):
    calls = {}
    for n in LOGIC:
        for c in CHECK_CORNERS:
            calls["dc", n, c] = lambda n=n, c=c: dc_benches.dc_logic(n, c, netlists[n])
        if n in LOADED:
            calls["ir", n, "typ"] = lambda n=n: dc_benches.swing_vs_IR(n, "typ",
                                                               netlists[n])
    for c in CHECK_CORNERS:
        for n in BIAS:
            calls["bias", n, c] = lambda n=n, c=c: dc_benches.bias_dc(c, netlists[n], n)
        for n in TERM:
            calls["term", n, c] = lambda n=n, c=c: dc_benches.term_dc(c, netlists[n])
    return sim.parallel(calls)


# --------------------------------------------------------------------------
# The checks on the extracted netlists

# (cell, corner) whose DC check fails only where a GAPS.md row says so
# (none now: ebcml_ck2buf_40's slow tail, row ck2buf-tail-slow, passes
# since its strapped layout).
DC_GAPS = {}


@pytest.mark.parametrize("name,corner", [
    pytest.param(n, c, marks=gaps.xfail(DC_GAPS[n, c])) if (n, c) in DC_GAPS else (n, c)
    for n in LOGIC for c in CHECK_CORNERS])
def test_dc_logic_extracted(dc, name, corner):
    r = dc["dc", name, corner]
    assert not r["errors"], r["errors"]
    assert len(r["rows"]) == 2 ** len(cells.cell(name)["inputs"])


@pytest.mark.parametrize("name", LOADED)
def test_swing_vs_IR_extracted_typ(dc, name):
    r = dc["ir", name, "typ"]
    assert not r["errors"], r["errors"]


@pytest.mark.parametrize("corner", CHECK_CORNERS)
@pytest.mark.parametrize("name", BIAS)
def test_bias_dc_extracted(dc, name, corner):
    r = dc["bias", name, corner]
    assert not r["errors"], r["errors"]


@pytest.mark.parametrize("corner", CHECK_CORNERS)
@pytest.mark.parametrize("name", TERM)
def test_term_dc_extracted(dc, name, corner):
    r = dc["term", name, corner]
    assert not r["errors"], r["errors"]


# --------------------------------------------------------------------------
# Planted faults in the extracted text

def _net(node):
    """Magic's RC sub-node 'Z_N.t2' / 'Z_N.n0' belongs to net 'Z_N'."""
    return re.sub(r"\.[tn]\d+$", "", node)


def _cut(text, pick, nodes_of):
    """Rename, on the device lines `pick` selects, the node tokens at the
    positions nodes_of(tokens) gives to a new node: that terminal is cut
    from the rest of its net."""
    lines, cut = text.splitlines(), 0
    for i, line in enumerate(lines):
        tok = line.split()
        if not tok or tok[0][0] not in "Xx" or not pick(tok):
            continue
        for k in nodes_of(tok):
            tok[k] = f"CUT_{tok[k]}"
            cut += 1
        lines[i] = " ".join(tok)
    assert cut, "planted fault changed nothing"
    return "\n".join(lines) + "\n"


def _plant(tmp_path, name, text):
    path = tmp_path / f"{name}_planted.spice"
    path.write_text(text)
    return path.read_text()


def _is(model):
    return lambda tok: model in tok


def _bottom_pair_cut(name, text):
    """The bottom pair (the block on the tail node T, its pin at the
    highest level) cut from T: every a_* terminal (Magic's name of an
    inner net) of its devices renamed. No path is left for the tail in
    any input combination."""
    pin = cells.cell(name)["blocks"][0][0]
    return _cut(text,
                lambda t: "sg13_lv_nmos" in t
                and _net(t[2]) in (f"{pin}_P", f"{pin}_N"),
                lambda t: [k for k in (1, 3) if _net(t[k]).startswith("a_")])


def _output_short(text):
    return re.sub(r"^\.ends", "Rplanted Z_P Z_N 1\n.ends", text, count=1,
                  flags=re.M | re.I)


@pytest.fixture(scope="module")
def planted_dc(netlists, tmp_path_factory):
    tmp = tmp_path_factory.mktemp("planted")
    calls = {}
    for n in LOGIC:
        kinds = [("short", _output_short(netlists[n]))]
        if n in LOADED:             # a follower has no bottom pair
            kinds.append(("cut", _bottom_pair_cut(n, netlists[n])))
        for kind, text in kinds:
            path = tmp / f"{n}_{kind}.spice"
            path.write_text(text)
            calls[kind, n] = lambda n=n, t=path.read_text(): \
                dc_benches.dc_logic(n, "typ", t)
    return sim.parallel(calls)


@pytest.mark.parametrize("name", LOADED)
def test_planted_tail_cut_fails_dc_logic(planted_dc, name):
    r = planted_dc["cut", name]
    assert len(r["errors"]) >= 2 ** len(cells.cell(name)["inputs"])
    assert sum("differential" in e for e in r["errors"]) == \
        2 ** len(cells.cell(name)["inputs"]), r["errors"]


@pytest.mark.parametrize("name", LOGIC)
def test_planted_output_short_fails_dc_logic(planted_dc, name):
    # Every combination's output flagged (other errors of the real cell,
    # e.g. its tail mirror, may come on top).
    r = planted_dc["short", name]
    flagged = {e.split(": output")[0] for e in r["errors"]
               if "differential" in e}
    assert len(flagged) == 2 ** len(cells.cell(name)["inputs"]), r["errors"]


def test_planted_long_load_fails_swing_vs_IR(netlists, tmp_path):
    """Z_P's load rppd(s) 20 % longer: the DC logic still passes, only the
    swing = I x R check (symmetry of loads and states) sees it."""
    name = "ebcml_buf_1"
    lines = netlists[name].splitlines()
    hits = [i for i, l in enumerate(lines) if "rppd" in l.split()
            and any(_net(t) == "Z_P" for t in l.split()[1:3])]
    assert hits     # one rppd or parallel halves: all 20 % longer
    for i in hits:
        lines[i] = re.sub(r"\bl=5\.6u", "l=6.72u", lines[i])
        assert "l=6.72u" in lines[i]
    text = _plant(tmp_path, name, "\n".join(lines) + "\n")
    assert not dc_benches.dc_logic(name, "typ", text)["errors"]
    errors = dc_benches.swing_vs_IR(name, "typ", text)["errors"]
    assert any("loads Z_P" in e for e in errors), errors


def test_planted_load_cut_fails_swing_vs_IR(netlists, tmp_path):
    name = "ebcml_buf_1"
    text = _cut(netlists[name],
                lambda t: "rppd" in t and any(_net(x) == "Z_N"
                                              for x in t[1:3]),
                lambda t: [k for k in (1, 2) if _net(t[k]) == "Z_N"])
    errors = dc_benches.swing_vs_IR(name, "typ", _plant(tmp_path, name, text))[
        "errors"]
    assert any("loads" in e for e in errors), errors


@pytest.mark.parametrize("name", BIAS)
def test_planted_bias_string_cut(netlists, tmp_path, name):
    """The rppd string's top segment cut from VDD."""
    text = _cut(netlists[name],
                lambda t: "rppd" in t and _net(t[1]) == "VDD",
                lambda t: [2])
    errors = dc_benches.bias_dc("typ", _plant(tmp_path, name, text), name)["errors"]
    assert any("current" in e for e in errors), errors


@pytest.mark.parametrize("name", TERM)
def test_planted_term_side_cut(netlists, tmp_path, name):
    text = _cut(netlists[name],
                lambda t: "rppd" in t and any(_net(x) == "A_P"
                                              for x in t[1:3]),
                lambda t: [k for k in (1, 2) if _net(t[k]) == "A_P"])
    errors = dc_benches.term_dc("typ", _plant(tmp_path, name, text))["errors"]
    assert errors and all("A_P" in e for e in errors), errors


# --------------------------------------------------------------------------
# The committed datasheet

@pytest.fixture(scope="module")
def fresh_arcs(netlists):
    """{cell: {arc: typ FO1 ps}} of every arc, simulated now."""
    return figures.fresh_arc_fo1_ps(netlists)


@pytest.fixture(scope="module")
def fresh_fo1(netlists, fresh_arcs):
    return figures.fresh_fo1_ps(netlists, arc_table=fresh_arcs)


def test_datasheet_shape():
    data = figures.load()
    assert set(data) == set(cells.CELLS)
    for n in LOGIC:
        follower = cells.cell(n)["family"] == "follower"
        assert set(data[n]) == {"area_um2", *tech.CORNERS, "arcs",
                                "toggle_arc", "checks"} | ({"shift_v"} if follower else set())
        for c in tech.CORNERS:
            assert set(data[n][c]) == set(figures.LOGIC_KEYS)
        assert set(data[n]["arcs"]) == set(bench.arcs(n))
        for a, fig in data[n]["arcs"].items():
            assert set(fig) == set(tech.CORNERS)
            for c in tech.CORNERS:
                assert set(fig[c]) == {"fo1_ps", "fo4_ps"}
        for c in tech.CORNERS:
            # The cell's figures are its worst arc's.
            for k in ("fo1_ps", "fo4_ps"):
                assert data[n][c][k] == max(f[c][k] for f in
                                            data[n]["arcs"].values())
            assert data[n]["toggle_arc"][c] in bench.arcs(n)
    for n in cells.latch_cells():
        assert set(data[n]) == {"area_um2", *tech.CORNERS, "checks"}
        for c in tech.CORNERS:
            assert set(data[n][c]) == set(figures.LATCH_KEYS)
    for n in cells.CELLS:
        assert data[n]["area_um2"] == pytest.approx(bench.area_um2(n),
                                                    abs=1e-3)


# A cell whose recorded check fails only where a GAPS.md row says so.
CHECK_GAPS = {"ebcml_xorlatch_10": "fast-tail-slow"}


@pytest.mark.parametrize("name", [
    pytest.param(n, marks=gaps.xfail(CHECK_GAPS[n])) if n in CHECK_GAPS else n
    for n in cells.CELLS])
def test_datasheet_checks_clean(name):
    """The committed datasheet records no failed DC check of the cell (a
    run with failures still writes its figures, marked as not signed
    off)."""
    assert [f for f in figures.check_failures(figures.load()) if f[0] == name] == []


def test_datasheet_matches_fresh_fo1(fresh_fo1):
    assert set(fresh_fo1) == set(LOGIC)
    assert figures.compare_fo1(figures.load(), fresh_fo1) == []


def test_planted_halved_fo1_fails(fresh_fo1, tmp_path):
    data = figures.load()
    for n in LOGIC:
        data[n]["typ"]["fo1_ps"] /= 2
    path = tmp_path / "datasheet.json"
    path.write_text(json.dumps(data))
    errors = figures.compare_fo1(figures.load(path), fresh_fo1)
    assert len(errors) == len(LOGIC), errors


def test_planted_best_arc_fo1_fails(fresh_arcs, fresh_fo1, tmp_path):
    """Planted: each cell's typ FO1 replaced by its fastest arc's (fresh)
    figure: every cell whose arcs are more than the tolerance apart must
    be caught."""
    tol = tech.DATASHEET_RECHECK_TOL
    data = figures.load()
    spread = []
    for n in LOGIC:
        best = min(fresh_arcs[n].values())
        data[n]["typ"]["fo1_ps"] = best
        if best < fresh_fo1[n] * (1 - tol):
            spread.append(n)
    # The multi-level cells' arcs do differ (a precondition of the test).
    assert "ebcml_mux2_1" in spread and "ebcml_and3_1" in spread, fresh_arcs
    path = tmp_path / "datasheet.json"
    path.write_text(json.dumps(data))
    errors = figures.compare_fo1(figures.load(path), fresh_fo1)
    assert sorted(e.split(":")[0] for e in errors) == sorted(spread), errors


def test_datasheet_md_reference_has_no_marks():
    md = datasheet.MD_PATH.read_text()
    ref = md.split("## Reference")[1]
    assert "REFERENCE ONLY" in ref
    assert not re.search(r"\b(pass|fail|ok)\b|[✓✗✔✘]", ref.replace(
        "pass or fail mark", ""), re.I)


def test_reference_figure_missing_is_an_error():
    text = datasheet.reference_path().read_text().replace("183 mA", "x mA")
    with pytest.raises(ValueError, match="supply current"):
        datasheet.reference_figures(text)


def test_write_all_leaves_nothing_on_failure(tmp_path):
    good, bad = tmp_path / "a.json", tmp_path / "b.md"
    good.write_text("old")
    with pytest.raises(TypeError):
        files.write_all({good: b"new", bad: None})
    assert good.read_text() == "old" and not bad.exists()
    assert sorted(p.name for p in tmp_path.iterdir()) == ["a.json"]


def test_plot_size_limit(monkeypatch):
    data = figures.load()
    assert len(datasheet.tail_png(data)) <= tech.DATASHEET_PNG_MAX_BYTES
    monkeypatch.setattr(tech, "DATASHEET_PNG_MAX_BYTES", 1000)
    with pytest.raises(RuntimeError, match="more than 1000"):
        datasheet.tail_png(data)


FOLLOWERS = [n for n in LOGIC if cells.cell(n)["family"] == "follower"]


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("name", FOLLOWERS)
def test_follower_shift_extracted(netlists, name, corner):
    r = dc_benches.follower_shift(name, corner, netlists[name])
    assert not r["errors"], r["errors"]


def test_planted_follower_without_shift_fails(netlists, tmp_path):
    """The follower's output shorted to its input: no shift."""
    name = FOLLOWERS[0]
    text = netlists[name].replace(".ends", "Rshort A_P Z_P 1\n.ends", 1)
    assert dc_benches.follower_shift(name, "typ", _plant(tmp_path, name, text))["errors"]


def div2_shortfalls(got):
    """[(latch, corner, GHz)] whose highest DIV2 clock is below its target
    (tech.DIV2_TARGET_GHZ); a latch or corner missing from `got` raises
    KeyError (no figure is no pass)."""
    return [(n, c, got[n][c]) for n, tc in tech.DIV2_TARGET_GHZ.items()
            for c, t in tc.items() if not got[n][c] >= t]


def test_div2_rate_meets_target():
    assert div2_shortfalls(gaps.div2_ghz()) == []


def test_div2_target_just_past_fails():
    """Each latch and corner alone 0.1 % below its target fails, the rest
    at the target; 0.1 % above passes; a missing figure or a NaN fails."""
    def at_target(n=None, c=None, value=None):
        """Every figure at its target, (n, c)'s replaced (None: removed)."""
        got = {m: dict(tc) for m, tc in tech.DIV2_TARGET_GHZ.items()}
        if n is not None:
            del got[n][c]
            if value is not None:
                got[n][c] = value
        return got
    assert div2_shortfalls(at_target()) == []
    for n, tc in tech.DIV2_TARGET_GHZ.items():
        for c, t in tc.items():
            below = div2_shortfalls(at_target(n, c, t * 0.999))
            assert [(f[0], f[1]) for f in below] == [(n, c)]
            assert div2_shortfalls(at_target(n, c, t * 1.001)) == []
            assert div2_shortfalls(at_target(n, c, float("nan"))) != []
            with pytest.raises(KeyError):
                div2_shortfalls(at_target(n, c))


def swing_held_faults(swing):
    """Corners whose swing (V, datasheet, extracted) fails the replica
    bias's own gate (dc.rbias_swing_faults: within tech.RBIAS_SWING_TOL of
    the fast family's swing)."""
    return {c: v for c, v in swing.items() if dc_benches.rbias_swing_faults(v, c)}


def test_fast_swing_held_over_corners():
    assert swing_held_faults(gaps.fast_swings()) == {}


def test_swing_just_past_the_tolerance_fails():
    """0.1 % of the swing past the tolerance on either side, at each
    corner alone, fails; 0.1 % inside passes."""
    target, tol = tech.FAMILIES["fast"]["swing"], tech.RBIAS_SWING_TOL
    for c in tech.CORNERS:
        for sign in (1, -1):
            past = {k: target for k in tech.CORNERS} | {c: target * (1 + sign * (tol + 0.001))}
            inside = {k: target for k in tech.CORNERS} | {c: target * (1 + sign * (tol - 0.001))}
            assert swing_held_faults(past) == {c: past[c]}
            assert swing_held_faults(inside) == {}
