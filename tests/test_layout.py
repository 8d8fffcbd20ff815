"""Sign-off of the layouts with the kit's own decks, the template check, and
the planted faults each of them must catch."""
from concurrent.futures import ThreadPoolExecutor

import klayout.db as kdb
import pytest

from ebcml import cells, tech
from ebcml.checks import kit, template_check
from ebcml.checks.plant import relabel
from ebcml.layout import array, build, cml

GDS = build.GDS_DIR
WITH_DEVICES = [n for n in cells.CELLS if cells.cell(n)["family"] not in ("tap", "fill")]


def run_drc(gds, top):
    return kit.drc(gds, top, tech.BUILD / "drc" / top)


STRAP_CELL = "ebcml_buf_1"
PLANTED_DIR = tech.BUILD / "abut_planted"


def strap_moved(dx):
    """plant(): the left-edge Metal1 VDD strap of STRAP_CELL moved dx nm."""
    def plant(ly, cell):
        if cell.name != STRAP_CELL:
            return
        x0, x1 = cml.VDD_STRAP_X
        m1 = cell.shapes(ly.layer(*tech.GDS_LAYERS["Metal1"]))
        strap = [s for s in m1.each() if (s.box.left, s.box.right) == (x0, x1)]
        assert len(strap) == 1, strap
        strap[0].transform(kdb.Trans(dx, 0))
    return plant


NWELL_CELL = "ebcml_rbias"       # the one cell with an NWell (its PMOS)


def nwell_at(d):
    """plant(): NWELL_CELL's NWell widened to d nm from its right edge
    (flipped neighbours' wells, all on VDD, are then 2 d apart)."""
    def plant(ly, cell):
        if cell.name != NWELL_CELL:
            return
        right = cell.bbox_per_layer(ly.layer(*tech.GDS_LAYERS["prBoundary"])).right
        nw = list(cell.shapes(ly.layer(*tech.GDS_LAYERS["NWell"])).each())
        assert len(nw) == 1, nw
        b = nw[0].box
        nw[0].box = kdb.Box(b.left, b.bottom, right - d, b.top)
    return plant


@pytest.fixture(scope="module")
def drc_results(library):
    """Kit DRC of every lone cell, of the abutment array, and of two arrays
    of STRAP_CELL alone in every orientation pair: as drawn (its VDD strap
    at exactly EDGE_KEEP from the edge, so two straps meet at exactly the
    M1.b space) and planted with the strap 0.01 um nearer the edge; in
    parallel."""
    path, _ = array.build_array()
    jobs = {n: (GDS / f"{n}.gds", n) for n in cells.CELLS}
    jobs[array.TOP] = (path, array.TOP)
    for top, dx in (("strap_at_rule", 0), ("strap_past_rule", -10)):
        p, _ = array.build_array([STRAP_CELL], strap_moved(dx), top, PLANTED_DIR)
        jobs[top] = (p, top)
    keep = tech.nm(tech.EDGE_KEEP["NWell"])
    for top, d in (("nwell_at_rule", keep), ("nwell_past_rule", keep - 5)):
        p, _ = array.build_array([NWELL_CELL], nwell_at(d), top, PLANTED_DIR)
        jobs[top] = (p, top)
    with ThreadPoolExecutor() as pool:
        futures = {k: pool.submit(run_drc, *v) for k, v in jobs.items()}
        return {k: f.result() for k, f in futures.items()}


@pytest.mark.parametrize("name", list(cells.CELLS) + [array.TOP])
def test_kit_drc_clean(drc_results, name):
    assert drc_results[name] == [], f"{name}: {drc_results[name][:10]}"


def test_edge_shapes_at_the_rule_pass_drc(drc_results):
    """Two VDD straps at EDGE_KEEP from their edges, 0.18 um apart."""
    assert drc_results["strap_at_rule"] == []


def test_planted_edge_shape_past_the_rule_fails(drc_results):
    """The strap 0.01 um past the rule: M1.b where two straps meet, and
    nothing else; the template check names it too."""
    items = drc_results["strap_past_rule"]
    assert items and {r for r, _ in items} == {"M1.b"}, items
    ly = build.new_layout()
    cv = build.draw_cell(ly, STRAP_CELL)
    strap_moved(-10)(ly, cv.cell)
    faults = template_check.check_layout(ly, cv.cell)
    keep = tech.nm(tech.EDGE_KEEP["Metal1"])
    assert len(faults) == 1 and f"Metal1 shape within {keep} nm" in faults[0], faults


def test_nwell_at_the_rule_passes_drc(drc_results):
    """ebcml_rbias's NWell at exactly its EDGE_KEEP from the right edge:
    flipped neighbours' wells NW.b (0.62 um) apart, clean."""
    assert drc_results["nwell_at_rule"] == []


def test_planted_nwell_past_the_rule_fails(drc_results):
    """The NWell one grid step (5 nm) past its keep: NW.b where two wells
    meet, and nothing else; the template check names it too."""
    items = drc_results["nwell_past_rule"]
    assert items and {r for r, _ in items} == {"NW.b"}, items
    ly = build.new_layout()
    cv = build.draw_cell(ly, NWELL_CELL)
    keep = tech.nm(tech.EDGE_KEEP["NWell"])
    nwell_at(keep - 5)(ly, cv.cell)
    faults = template_check.check_layout(ly, cv.cell)
    assert len(faults) == 1 and f"NWell shape within {keep} nm" in faults[0], faults


def planted_copy(tmp_path, name, edit):
    ly = kdb.Layout()
    ly.read(str(GDS / f"{name}.gds"))
    edit(ly, ly.cell(name))
    out = tmp_path / f"{name}.gds"
    ly.write(str(out))
    return out


def test_planted_metal1_spacing_fails_drc(library, tmp_path):
    """A Metal1 block 0.17 um left of the VSS rail (rule M1.b: 0.18 um)."""
    def edit(ly, cell):
        cell.shapes(ly.layer(8, 0)).insert(kdb.Box(-500, -220, -170, 220))
    gds = planted_copy(tmp_path, "ebcml_buf_1", edit)
    items = kit.drc(gds, "ebcml_buf_1", tmp_path / "drc")
    assert [r for r, _ in items] == ["M1.b"], items


@pytest.fixture(scope="module")
def lvs_results(library):
    with ThreadPoolExecutor() as pool:
        futures = {n: pool.submit(kit.lvs, GDS / f"{n}.gds", tech.REPO / "cdl" / f"{n}.cdl",
                                  n, tech.BUILD / "lvs" / n) for n in WITH_DEVICES}
        return {n: f.result() for n, f in futures.items()}


@pytest.mark.parametrize("name", WITH_DEVICES)
def test_kit_lvs_matches_hand_cdl(lvs_results, name):
    assert lvs_results[name] == []


@pytest.mark.parametrize("name", ["ebcml_tap", "ebcml_fill"])
def test_lvs_of_deviceless_cell_is_not_a_pass(library, name):
    """The kit deck purges circuits without devices: such a cell cannot pass
    LVS by itself (its rails are checked in the abutment array's DRC and by
    the template check instead); our runner must say so, not report a pass."""
    faults = kit.lvs(GDS / f"{name}.gds", tech.REPO / "cdl" / f"{name}.cdl", name,
                     tech.BUILD / "lvs" / name)
    assert any("no circuit" in f for f in faults), faults


def test_planted_missing_tail_contact_fails_lvs(library, tmp_path):
    """The contacts of the leftmost tail source column (VSS side of the lower
    tail device) removed: that finger's source floats."""
    def edit(ly, cell):
        cont = ly.layer(6, 0)
        from ebcml.layout import cml, template
        tail_y = (template.NMOS_Y0, template.NMOS_Y0 + cml.TAIL_FINGER)   # the tail row
        activ = kdb.Region(cell.shapes(ly.layer(1, 0)))
        inside = [s for s in cell.shapes(cont).each()
                  if tail_y[0] < s.box.center().y < tail_y[1]
                  and activ.interacting(kdb.Region(s.box)).count()]
        x_first = min(s.box.center().x for s in inside)
        for s in inside:
            if s.box.center().x == x_first:
                cell.shapes(cont).erase(s)
    gds = planted_copy(tmp_path, "ebcml_buf_1", edit)
    faults = kit.lvs(gds, tech.REPO / "cdl" / "ebcml_buf_1.cdl", "ebcml_buf_1",
                     tmp_path / "lvs")
    assert any("Mismatch" in f or "NoMatch" in f for f in faults), faults


@pytest.mark.parametrize("name", list(cells.CELLS))
def test_template(library, name):
    assert template_check.check_gds(GDS / f"{name}.gds", name) == []


def test_planted_vbn_rail_off_pitch_fails_template(library, tmp_path):
    def edit(ly, cell):
        for layer in ((30, 0), (30, 2), (30, 25)):
            li = ly.find_layer(*layer)
            for s in list(cell.shapes(li).each()):
                s.transform(kdb.Trans(0, 420))
    gds = planted_copy(tmp_path, "ebcml_buf_2", edit)
    faults = template_check.check_gds(gds, "ebcml_buf_2")
    assert any("VBN rail" in f for f in faults), faults


def test_planted_pin_pair_apart_fails_template(library, tmp_path):
    """Z_N's pin stripe moved one track further from Z_P."""
    def edit(ly, cell):
        labels = cell.shapes(ly.find_layer(10, 25)).each()
        pin_x = next(t.text.trans.disp.x for t in labels if t.text.string == "Z_N")
        for li in (ly.find_layer(10, 0), ly.find_layer(10, 2), ly.find_layer(10, 25)):
            for s in list(cell.shapes(li).each()):
                if s.bbox().center().x == pin_x and (s.is_text() or s.bbox().width() == 200):
                    s.transform(kdb.Trans(-480, 0))
    gds = planted_copy(tmp_path, "ebcml_buf_1", edit)
    faults = template_check.check_gds(gds, "ebcml_buf_1")
    assert any("adjacent tracks" in f for f in faults), faults


# Label swaps that leave the devices and wiring as they are: only the names
# of the ports are wrong. The deck flags them as "Port mismatch" error
# entries of the .lvsdb and says the netlists do not match, while every
# pair of the xref() walk reads Match (../shared/TOOLCHAIN.md).
LABEL_SWAPS = [("ebcml_ao21_1", "A1_P", "A1_N"),   # an inverted input
               ("ebcml_ao21_1", "A2_P", "B_P"),    # inputs crossed
               ("ebcml_dlatch_1", "Z_P", "Z_N")]   # an inverted output


@pytest.mark.parametrize("name,a,b", LABEL_SWAPS)
def test_planted_label_swap_fails_lvs(library, tmp_path, name, a, b):
    gds = planted_copy(tmp_path, name, lambda ly, c: relabel(ly, c, {a: b, b: a}))
    faults = kit.lvs(gds, tech.REPO / "cdl" / f"{name}.cdl", name, tmp_path / "lvs")
    assert any(kit.DECK_MISMATCH in f for f in faults), faults


def test_planted_port_swap_is_an_lvsdb_error_entry(library, tmp_path):
    """The port swap alone, seen by each part of the verdict: an error entry
    naming both ports, the deck's mismatch line, and nothing in the xref()
    walk (which is why that walk alone cannot be the verdict)."""
    swap = {"A1_P": "A1_N", "A1_N": "A1_P"}
    gds = planted_copy(tmp_path, "ebcml_ao21_1", lambda ly, c: relabel(ly, c, swap))
    kit.lvs(gds, tech.REPO / "cdl" / "ebcml_ao21_1.cdl", "ebcml_ao21_1", tmp_path / "lvs")
    run = tmp_path / "lvs"
    lvsdb = next(run.glob("*.lvsdb"))
    errors = kit.lvsdb_error_entries(lvsdb.read_text(), "ebcml_ao21_1")
    assert any("Port mismatch 'A1_P' vs. 'A1_N'" in e for e in errors), errors
    assert kit.deck_outcome_faults((run / "run.log").read_text(), "ebcml_ao21_1")
    assert kit.xref_faults(lvsdb, "ebcml_ao21_1") == []


def test_deck_log_without_its_match_line_fails():
    """A log that ends before the deck's outcome (a deck that stopped early)
    is not a match, and neither is its mismatch line."""
    assert kit.deck_outcome_faults("Starting SG13G2 LVS Comparison\n", "x")
    assert kit.deck_outcome_faults(f"{kit.DECK_MATCH}\n{kit.DECK_MISMATCH}\n", "x")
    assert kit.deck_outcome_faults(f"INFO : {kit.DECK_MATCH}\n", "x") == []


def test_lvsdb_error_entries_short_and_long_format():
    short = "Z(\n X(a A 1\n  L(\n   M(E B('Port mismatch \\'A\\' vs. \\'B\\''))\n"
    long_ = "xref(\n message(error description('Net $3 is not matching'))\n"
    warn = "  M(W B('Net $1 is floating'))\n  T(E)\n"
    assert kit.lvsdb_error_entries(short, "x") == ["x: .lvsdb error entry: Port mismatch 'A' vs. 'B'"]
    assert kit.lvsdb_error_entries(long_, "x") == ["x: .lvsdb error entry: Net $3 is not matching"]
    assert kit.lvsdb_error_entries(warn, "x") == []


def test_planted_aoi21_a1_b_swapped_in_layout_fails_lvs(library, tmp_path):
    """A1 and B of ebcml_ao21_1 (AO21/AOI21) swapped in the layout: LVS
    must fail and name the devices (the A1 and B pairs)."""
    swap = {"A1_P": "B_P", "B_P": "A1_P", "A1_N": "B_N", "B_N": "A1_N"}
    gds = planted_copy(tmp_path, "ebcml_ao21_1", lambda ly, c: relabel(ly, c, swap))
    faults = kit.lvs(gds, tech.REPO / "cdl" / "ebcml_ao21_1.cdl", "ebcml_ao21_1",
                     tmp_path / "lvs")
    assert any("schematic=A1P" in f for f in faults) and any("schematic=BP" in f for f in faults), faults


def test_planted_inner_node_cut_fails_lvs(library, tmp_path):
    """ebcml_and2_1 with the Metal1 source bus of its level-1 pair (the
    inner node n1) removed."""
    from ebcml.layout import cml

    def edit(ly, cell):
        m1 = ly.find_layer(8, 0)
        buses = [s for s in cell.shapes(m1).each()
                 if s.is_box() and s.box.bottom == cml.Y_SOURCE_BUS]
        cell.shapes(m1).erase(max(buses, key=lambda s: s.box.left))
    gds = planted_copy(tmp_path, "ebcml_and2_1", edit)
    faults = kit.lvs(gds, tech.REPO / "cdl" / "ebcml_and2_1.cdl", "ebcml_and2_1",
                     tmp_path / "lvs")
    assert faults, "LVS passed with the inner node cut"


def test_planted_packed_tail_bus_cut_fails_lvs(library, tmp_path):
    """ebcml_dlatch_10 (packed: its tail runs on under the D and hold pairs)
    with the Metal2 bus that joins its tail's top columns to T removed."""
    def edit(ly, cell):
        m2 = ly.find_layer(10, 0)
        from ebcml.layout import cml
        low = [s for s in cell.shapes(m2).each()
               if s.is_box() and s.box.top < cml.Y_SOURCE_BUS and s.box.width() > 10000]
        assert len(low) == 2, "the tail row's two Metal2 buses (TS, T)"
        cell.shapes(m2).erase(max(low, key=lambda s: s.box.center().y))
    gds = planted_copy(tmp_path, "ebcml_dlatch_10", edit)
    faults = kit.lvs(gds, tech.REPO / "cdl" / "ebcml_dlatch_10.cdl", "ebcml_dlatch_10",
                     tmp_path / "lvs")
    assert faults, "LVS passed with the tail's T bus cut"


def test_planted_strap_links_cut_fails_lvs(library, tmp_path):
    """ebcml_ckbuf_40 (strapped: its tail reaches the pair's source bus
    only through the two Metal2 links at the A|B group boundaries) with
    both links removed: LVS must fail, so no other path joins the tail to
    the pair's sources (a Metal1 riser from the tail under the pair would
    feed the bus off the group boundaries again)."""
    def edit(ly, cell):
        m2 = ly.find_layer(10, 0)
        links = [s for s in cell.shapes(m2).each() if s.is_box()
                 and s.box.bottom < cml.Y_SOURCE_BUS < s.box.top
                 and s.box.width() == 2 * cml.LINK_HALF]
        assert len(links) == 2, "the two links of the strapped tail"
        for s in links:
            cell.shapes(m2).erase(s)
    gds = planted_copy(tmp_path, "ebcml_ckbuf_40", edit)
    faults = kit.lvs(gds, tech.REPO / "cdl" / "ebcml_ckbuf_40.cdl", "ebcml_ckbuf_40",
                     tmp_path / "lvs")
    assert faults, "LVS passed with the strapped tail's links cut"


def test_strapped_cells():
    """The cells drawn strapped (tech.FAMILIES "strap_units"): the fast
    family's 2 and 4 mA cells, one block each (tail_row_fed feeds one
    block); no base cell."""
    strapped = {n for n in cells.CELLS if cells.cell(n)["family"] == "cml" and cml.strapped(n)}
    assert strapped == {"ebcml_buf_20", "ebcml_ckbuf_40", "ebcml_ck2buf_40"}
    assert all(len(cells.cell(n)["blocks"]) == 1 for n in strapped)


def test_packed_order_from_the_outputs_down():
    """The packed floor plan's block order: level 1 (drains on the outputs)
    first, the hold pair last in it, the block on T last."""
    from ebcml import cells
    from ebcml.layout import cml
    order = {n: [cells.cell(n)["blocks"][i][0] for i in cml.output_first(cells.cell(n)["blocks"])]
             for n in ("ebcml_dlatch_10", "ebcml_xorlatch_10", "ebcml_mux2_10", "ebcml_buf_10")}
    assert order == {"ebcml_dlatch_10": ["D", "Z", "CK"],
                     "ebcml_xorlatch_10": ["A", "A", "Z", "B", "CK"],
                     "ebcml_mux2_10": ["A1", "A0", "S"],
                     "ebcml_buf_10": ["A"]}, order


def test_packed_channel_keeps_pairs_apart():
    """spread_tracks on four overlapping nets (two pairs): the pairs'
    nets never side by side (interleaved even with no spare track), every
    net on a track of its own, the output with most risers lowest."""
    from ebcml.layout import cml
    spans = {"Z_P": (0, 9000), "Z_N": (500, 9000), "A_P": (2000, 4000), "A_N": (2500, 4000)}
    points = [(n, x, 100) for n, (x, _) in spans.items()] + [("Z_P", 8000, 100)]
    tracks = cml.assign_tracks(spans)
    for capacity in (4, 5):
        got = cml.spread_tracks(tracks, spans, points, capacity)
        assert len(set(got.values())) == 4, got
        assert abs(got["Z_P"] - got["Z_N"]) > 1 and abs(got["A_P"] - got["A_N"]) > 1, got
    assert cml.spread_tracks(tracks, spans, points, 4)["Z_P"] == 0


def test_planted_inputs_swapped_in_cdl_fails_lvs(library, tmp_path):
    """ebcml_and3_1's CDL with inputs A and C swapped (levels 1 and 3)."""
    text = (tech.REPO / "cdl" / "ebcml_and3_1.cdl").read_text()
    swapped = (text.replace(" A_P ", " @P ").replace(" C_P ", " A_P ").replace(" @P ", " C_P ")
               .replace(" A_N ", " @N ").replace(" C_N ", " A_N ").replace(" @N ", " C_N "))
    body = swapped.split(".SUBCKT", 1)[1].split("\n", 1)[1]
    assert body != text.split(".SUBCKT", 1)[1].split("\n", 1)[1]
    cdl = tmp_path / "ebcml_and3_1.cdl"
    # The port line keeps its order; only the devices' gates move.
    cdl.write_text(text.split(".SUBCKT", 1)[0] + ".SUBCKT" +
                   text.split(".SUBCKT", 1)[1].split("\n", 1)[0] + "\n" + body)
    faults = kit.lvs(GDS / "ebcml_and3_1.gds", cdl, "ebcml_and3_1", tmp_path / "lvs")
    assert faults, "LVS passed with inputs swapped in the CDL"
