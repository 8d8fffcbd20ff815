"""The one checker of "every view" (src/ebcml/checks/views_present.py):
it passes for cells the library has in every view, and each planted twin
with one view taken away (texts handed to the checker, no committed file
touched) fails on that view and on no other."""
import json
import re

import pytest

from ebcml import cells, tech
from ebcml.checks import views_present as vp

# Cells with every view today (the support cells ebcml_bias/term/tap/fill
# get their Liberty cells elsewhere: not relied on here either way).
COMPLETE = ["ebcml_buf_1", "ebcml_dlatch_1", "ebcml_xorlatch_1", "ebcml_csf_1"]


def committed_texts():
    """Every source of the checker as text (a copy to plant faults in)."""
    src = vp.committed_sources()
    return {
        "lef": src["lef"].read_text(),
        "liberty": {c: p.read_text() for c, p in src["liberty"].items()},
        "verilog": src["verilog"].read_text(),
        "datasheet_md": src["datasheet_md"].read_text(),
        "datasheet_json": json.loads(src["datasheet_json"].read_text()),
    }


def cdl_text(name):
    return (tech.REPO / "cdl" / f"{name}.cdl").read_text()


def drop_liberty_cell(text, name):
    """text without the cell (name) group (braces matched)."""
    m = re.search(rf"^\s*cell\s*\(\s*{re.escape(name)}\s*\)\s*\{{", text, re.M)
    assert m, name
    depth, i = 1, m.end()
    while depth:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
    return text[:m.start()] + text[i:]


def drop_specify(text, name):
    """text with the specify block of module `name` removed."""
    start = text.index(f"module {name} (")
    end = text.index("endmodule", start)
    body = re.sub(r"\n\s*specify\b.*?endspecify", "", text[start:end], flags=re.S)
    assert body != text[start:end], name
    return text[:start] + body + text[end:]


def rename(texts, old, new):
    """Every source with cell `old` copied under the name `new` (the whole
    word only: ebcml_buf_1 is not part of ebcml_buf_10)."""
    word = re.compile(rf"\b{re.escape(old)}\b")
    out = {k: word.sub(new, v) for k, v in texts.items() if isinstance(v, str)}
    out["liberty"] = {c: word.sub(new, t) for c, t in texts["liberty"].items()}
    out["datasheet_json"] = {new: texts["datasheet_json"][old]}
    return out


@pytest.fixture(scope="module")
def texts():
    return committed_texts()


@pytest.mark.parametrize("name", COMPLETE)
def test_complete_cell_has_every_view(name):
    assert vp.view_faults(name) == {}


@pytest.mark.parametrize("name", COMPLETE[:2])
def test_complete_cell_from_texts_has_every_view(texts, name):
    """The same cells from texts handed over (as the plants below are)."""
    assert vp.missing_views(name, sources=dict(texts, cdl=cdl_text(name))) == []


def test_unknown_cell_misses_every_view():
    assert vp.missing_views("ebcml_nosuch_1") == list(vp.VIEWS)
    assert vp.label(vp.missing_views("ebcml_nosuch_1")) == "no view"


def test_planted_lef_without_macro(texts):
    lef = re.sub(r"^MACRO ebcml_buf_1\n.*?^END ebcml_buf_1\n", "", texts["lef"],
                 flags=re.M | re.S)
    assert "MACRO ebcml_buf_10\n" in lef and "MACRO ebcml_buf_1\n" not in lef
    assert vp.missing_views("ebcml_buf_1", sources={"lef": lef}) == ["lef"]


def test_planted_lef_macro_without_size(texts):
    lef = re.sub(r"(MACRO ebcml_buf_1\n(?:.*\n)*?)  SIZE [^\n]*\n", r"\1", texts["lef"])
    assert vp.missing_views("ebcml_buf_1", sources={"lef": lef}) == ["lef"]


@pytest.mark.parametrize("corner", list(tech.CORNERS))
def test_planted_liberty_without_cell_in_one_corner(texts, corner):
    lib = dict(texts["liberty"])
    lib[corner] = drop_liberty_cell(lib[corner], "ebcml_dlatch_1")
    assert "cell (ebcml_xorlatch_1)" in lib[corner]        # the rest stays
    assert vp.missing_views("ebcml_dlatch_1", sources={"liberty": lib}) == [f"liberty_{corner}"]


def test_planted_verilog_module_without_specify(texts):
    v = drop_specify(texts["verilog"], "ebcml_dlatch_1")
    assert "module ebcml_dlatch_1 (" in v
    assert vp.missing_views("ebcml_dlatch_1", sources={"verilog": v}) == ["verilog"]


def test_planted_verilog_specify_without_path(texts):
    start = texts["verilog"].index("module ebcml_buf_1 (")
    end = texts["verilog"].index("endspecify", start)
    body = re.sub(r"\n[^\n]*\*>[^\n]*", "", texts["verilog"][start:end])
    v = texts["verilog"][:start] + body + texts["verilog"][end:]
    assert vp.missing_views("ebcml_buf_1", sources={"verilog": v}) == ["verilog"]


def test_planted_verilog_without_module(texts):
    v = re.sub(r"module ebcml_buf_1 \(.*?endmodule", "", texts["verilog"], flags=re.S)
    assert vp.missing_views("ebcml_buf_1", sources={"verilog": v}) == ["verilog"]


def test_planted_datasheet_without_row(texts):
    md = "\n".join(ln for ln in texts["datasheet_md"].splitlines()
                   if not ln.startswith("| ebcml_buf_1 |"))
    assert vp.missing_views("ebcml_buf_1", sources={"datasheet_md": md}) == ["datasheet"]
    js = {k: v for k, v in texts["datasheet_json"].items() if k != "ebcml_buf_1"}
    assert vp.missing_views("ebcml_buf_1", sources={"datasheet_json": js}) == ["datasheet"]


def test_planted_cdl_missing_or_of_another_cell():
    assert vp.missing_views("ebcml_buf_1", sources={"cdl": ""}) == ["cdl"]
    assert vp.missing_views("ebcml_buf_1", sources={"cdl": cdl_text("ebcml_buf_2")}) == ["cdl"]


def test_planted_layout_without_entry_or_generator():
    table = {n: c for n, c in cells.CELLS.items() if n != "ebcml_buf_1"}
    assert vp.missing_views("ebcml_buf_1", table=table) == ["layout"]
    table = dict(cells.CELLS, ebcml_buf_1=dict(cells.CELLS["ebcml_buf_1"], family="nosuch"))
    assert vp.missing_views("ebcml_buf_1", table=table) == ["layout"]


ECL_TWIN = f"{vp.ECL_PREFIX}buf_10"


def ecl_twin(texts, cdl):
    """ebcml_buf_1's every view copied under an ECL name, with `cdl`."""
    src = dict(rename(texts, "ebcml_buf_1", ECL_TWIN), cdl=cdl)
    table = dict(cells.CELLS, **{ECL_TWIN: cells.CELLS["ebcml_buf_1"]})
    return vp.missing_views(ECL_TWIN, sources=src, table=table)


def test_planted_ecl_cdl_without_npn13g2(texts):
    """The MOS buffer's CDL under an ECL name: every other view there, the
    CDL holds no npn13G2; a commented-out device does not count."""
    mos = re.sub(r"\bebcml_buf_1\b", ECL_TWIN, cdl_text("ebcml_buf_1"))
    assert ecl_twin(texts, mos) == ["cdl"]
    commented = mos.replace(".ENDS", "* Q1 Z_P A_P T VSS npn13G2 Nx=1\n.ENDS")
    assert ecl_twin(texts, commented) == ["cdl"]


def test_ecl_cdl_with_npn13g2_passes(texts):
    """The same twin with an npn13G2 device line (as the kit LVS reads it,
    ../shared/TOOLCHAIN.md): every view there."""
    mos = re.sub(r"\bebcml_buf_1\b", ECL_TWIN, cdl_text("ebcml_buf_1"))
    npn = mos.replace(".ENDS", "Q1 Z_P A_P T VSS npn13G2 le=900n we=70n Nx=1 m=1\n.ENDS")
    assert ecl_twin(texts, npn) == []


def test_ecl_passive_cells_need_no_npn():
    assert not any(vp.needs_npn(n) for n in vp.ECL_PASSIVE)
    assert vp.needs_npn(ECL_TWIN) and not vp.needs_npn("ebcml_buf_1")


def test_describe_groups_cells_by_state():
    lef = re.sub(r"^MACRO ebcml_buf_1\n.*?^END ebcml_buf_1\n", "",
                 vp.committed_sources()["lef"].read_text(), flags=re.M | re.S)
    got = vp.describe(["ebcml_buf_1", "ebcml_nosuch_1", "ebcml_buf_2", "ebcml_nosuch_2"],
                      sources={"lef": lef})
    assert got == ("ebcml_buf_1: missing lef; ebcml_nosuch_1, ebcml_nosuch_2: no view; "
                   "ebcml_buf_2: every view")
