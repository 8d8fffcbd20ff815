"""Post-layout checks: the cells' Magic RC-extracted netlists through the
same ngspice checks as the hand CDL (tests/test_sim.py), planted faults in
the extracted text each check must catch, and the committed datasheet
(reports/datasheet.json) against a fresh simulation.

Planted netlists are edited copies of the extracted text written to
tmp_path; build/extract/ is never edited. The simulations of one kind run
in parallel in module fixtures (the suite also runs on a 2-core CI)."""
import json
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from ebcml import cells, characterize as ch, datasheet, tech
from ebcml.checks import extract as ex

LOGIC = cells.logic_cells()
BIAS = datasheet.bias_cells()
TERM = datasheet.term_cells()
CHECK_CORNERS = ("typ", "slow")


@pytest.fixture(scope="module")
def netlists():
    """RC-extracted netlist text of every cell with devices (GDS built
    first if missing: ebcml.layout.build.build_all())."""
    datasheet.ensure_gds()
    texts = datasheet.extracted_netlists()
    for name, text in texts.items():
        counts = ex.parasitic_counts(text)
        assert counts["R"] > 0 and counts["C"] > 0, (name, counts)
    return texts


def _parallel(calls):
    """{key: fn()} for {key: fn}, run on a thread pool (each call is an
    ngspice run or a few)."""
    with ThreadPoolExecutor() as pool:
        futs = {k: pool.submit(f) for k, f in calls.items()}
        return {k: f.result() for k, f in futs.items()}


@pytest.fixture(scope="module")
def dc(netlists):
    calls = {}
    for n in LOGIC:
        for c in CHECK_CORNERS:
            calls["dc", n, c] = lambda n=n, c=c: ch.dc_logic(n, c, netlists[n])
        calls["ir", n, "typ"] = lambda n=n: ch.swing_vs_IR(n, "typ",
                                                           netlists[n])
    for c in CHECK_CORNERS:
        for n in BIAS:
            calls["bias", n, c] = lambda n=n, c=c: ch.bias_dc(c, netlists[n])
        for n in TERM:
            calls["term", n, c] = lambda n=n, c=c: ch.term_dc(c, netlists[n])
    return _parallel(calls)


# --------------------------------------------------------------------------
# The checks on the extracted netlists

@pytest.mark.parametrize("corner", CHECK_CORNERS)
@pytest.mark.parametrize("name", LOGIC)
def test_dc_logic_extracted(dc, name, corner):
    r = dc["dc", name, corner]
    assert not r["errors"], r["errors"]
    assert len(r["rows"]) == 2 ** len(cells.cell(name)["inputs"])


@pytest.mark.parametrize("name", LOGIC)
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


@pytest.mark.parametrize("name", LOGIC)
def test_planted_tail_cut_fails_dc_logic(netlists, tmp_path, name):
    """The pair's common source (Magic names it a_*) cut from the tail."""
    text = _cut(netlists[name],
                lambda t: "sg13_lv_nmos" in t and _net(t[2]) in ("A_P", "A_N"),
                lambda t: [k for k in (1, 3) if _net(t[k]).startswith("a_")])
    r = ch.dc_logic(name, "typ", _plant(tmp_path, name, text))
    assert len(r["errors"]) >= 2 ** len(cells.cell(name)["inputs"])


@pytest.mark.parametrize("name", LOGIC)
def test_planted_output_short_fails_dc_logic(netlists, tmp_path, name):
    text = re.sub(r"^\.ends", "Rplanted Z_P Z_N 1\n.ends", netlists[name],
                  count=1, flags=re.M | re.I)
    r = ch.dc_logic(name, "typ", _plant(tmp_path, name, text))
    assert len(r["errors"]) == 2 ** len(cells.cell(name)["inputs"])
    assert all("differential" in e for e in r["errors"])


def test_planted_long_load_fails_swing_vs_IR(netlists, tmp_path):
    """Z_P's load rppd 20 % longer: the DC logic still passes, only the
    swing = I x R check (symmetry of loads and states) sees it."""
    name = "ebcml_buf_1"
    lines = netlists[name].splitlines()
    hits = [i for i, l in enumerate(lines) if "rppd" in l.split()
            and any(_net(t) == "Z_P" for t in l.split()[1:3])]
    assert len(hits) == 1
    lines[hits[0]] = re.sub(r"\bl=5\.6u", "l=6.72u", lines[hits[0]])
    assert "l=6.72u" in lines[hits[0]]
    text = _plant(tmp_path, name, "\n".join(lines) + "\n")
    assert not ch.dc_logic(name, "typ", text)["errors"]
    errors = ch.swing_vs_IR(name, "typ", text)["errors"]
    assert any("loads Z_P" in e for e in errors), errors


def test_planted_load_cut_fails_swing_vs_IR(netlists, tmp_path):
    name = "ebcml_buf_1"
    text = _cut(netlists[name],
                lambda t: "rppd" in t and any(_net(x) == "Z_N"
                                              for x in t[1:3]),
                lambda t: [k for k in (1, 2) if _net(t[k]) == "Z_N"])
    errors = ch.swing_vs_IR(name, "typ", _plant(tmp_path, name, text))[
        "errors"]
    assert any("loads" in e for e in errors), errors


@pytest.mark.parametrize("name", BIAS)
def test_planted_bias_string_cut(netlists, tmp_path, name):
    """The rppd string's top segment cut from VDD."""
    text = _cut(netlists[name],
                lambda t: "rppd" in t and _net(t[1]) == "VDD",
                lambda t: [2])
    errors = ch.bias_dc("typ", _plant(tmp_path, name, text))["errors"]
    assert any("current" in e for e in errors), errors


@pytest.mark.parametrize("name", TERM)
def test_planted_term_side_cut(netlists, tmp_path, name):
    text = _cut(netlists[name],
                lambda t: "rppd" in t and any(_net(x) == "A_P"
                                              for x in t[1:3]),
                lambda t: [k for k in (1, 2) if _net(t[k]) == "A_P"])
    errors = ch.term_dc("typ", _plant(tmp_path, name, text))["errors"]
    assert errors and all("A_P" in e for e in errors), errors


# --------------------------------------------------------------------------
# The committed datasheet

@pytest.fixture(scope="module")
def fresh_fo1(netlists):
    return datasheet.fresh_fo1_ps(netlists)


def test_datasheet_shape():
    data = datasheet.load()
    assert set(data) == set(cells.CELLS)
    for n in LOGIC:
        assert set(data[n]) == {"area_um2", *tech.CORNERS}
        for c in tech.CORNERS:
            assert set(data[n][c]) == set(datasheet.LOGIC_KEYS)
    for n in cells.CELLS:
        assert data[n]["area_um2"] == pytest.approx(datasheet.area_um2(n),
                                                    abs=1e-3)


def test_datasheet_matches_fresh_fo1(fresh_fo1):
    assert datasheet.compare_fo1(datasheet.load(), fresh_fo1) == []


def test_planted_halved_fo1_fails(fresh_fo1, tmp_path):
    data = datasheet.load()
    for n in LOGIC:
        data[n]["typ"]["fo1_ps"] /= 2
    path = tmp_path / "datasheet.json"
    path.write_text(json.dumps(data))
    errors = datasheet.compare_fo1(datasheet.load(path), fresh_fo1)
    assert len(errors) == len(LOGIC), errors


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
        datasheet.write_all({good: b"new", bad: None})
    assert good.read_text() == "old" and not bad.exists()
    assert sorted(p.name for p in tmp_path.iterdir()) == ["a.json"]


def test_plot_size_limit(monkeypatch):
    data = datasheet.load()
    assert len(datasheet.tail_png(data)) <= tech.DATASHEET_PNG_MAX_BYTES
    monkeypatch.setattr(tech, "DATASHEET_PNG_MAX_BYTES", 1000)
    with pytest.raises(RuntimeError, match="more than 1000"):
        datasheet.tail_png(data)
