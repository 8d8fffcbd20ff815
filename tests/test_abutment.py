"""The abutment rule (tech.EDGE_KEEP) in the template check, just inside and
just past its limit on every layer and every cell edge; and the abutment
array's coverage read back from its GDS. (Its kit DRC, and the planted
strap 0.01 um past the rule: tests/test_layout.py.)"""
import klayout.db as kdb
import pytest

from ebcml import cells, tech
from ebcml.checks import template_check
from ebcml.layout import array, template
from ebcml.layout.draw import Canvas
from ebcml.tech import nm

W = 20 * nm(tech.SITE_W)
H = nm(tech.CELL_H)
STEP = 5                      # nm, the manufacturing grid
EDGES = ("left", "right", "bottom", "top")


def box_at(edge, d, w, h):
    """A w x h box whose side nearest `edge` is d nm inside it, a quarter
    of the way along that edge (clear of the rails and the VBN rail)."""
    x, y = W // 4, H // 4
    return {"left": kdb.Box(d, y, d + w, y + h),
            "right": kdb.Box(W - d - w, y, W - d, y + h),
            "bottom": kdb.Box(x, d, x + w, d + h),
            "top": kdb.Box(x, H - d - h, x + w, H - d)}[edge]


def synthetic(taps=False):
    """A bare template cell W wide: (layout, Canvas)."""
    ly = kdb.Layout()
    ly.dbu = tech.DBU
    cv = Canvas(ly, "synthetic")
    template.frame(cv, W, taps=taps)
    return ly, cv


def faults_with(layer, box):
    ly, cv = synthetic()
    cv.rect(layer, box.left, box.bottom, box.right, box.top)
    return template_check.edge_faults(ly, cv.cell, W, H, taps=False)


def covered_by_template(layer, edge, d):
    """The band within d of the edge where box_at() puts its shapes is all
    template shape (Metal1 under the rails): nothing there can come nearer
    the edge."""
    band = box_at(edge, 0, d, 500) if edge in ("left", "right") else box_at(edge, 0, 200, d)
    own = kdb.Region([b for lyr, b, _n in template.frame_shapes(W, False) if lyr == layer])
    return (kdb.Region(band) - own).is_empty()


@pytest.mark.parametrize("layer", sorted(tech.EDGE_KEEP))
def test_edge_keep_just_inside_passes_just_past_fails(layer):
    """A narrow shape (0.2 x 0.5 um) at EDGE_KEEP from each edge passes;
    one grid step nearer, it fails, naming the layer."""
    k = nm(tech.EDGE_KEEP[layer])
    checked = 0
    for edge in EDGES:
        if covered_by_template(layer, edge, k + STEP):
            continue
        assert faults_with(layer, box_at(edge, k, 200, 500)) == [], (layer, edge)
        past = faults_with(layer, box_at(edge, k - STEP, 200, 500))
        assert len(past) == 1 and f" {layer} shape within {k} nm" in past[0], (edge, past)
        checked += 1
    assert checked >= 2, f"{layer}: fewer than two edges checked"


@pytest.mark.parametrize("layer", sorted(tech.EDGE_KEEP_WIDE))
def test_wide_line_keep_just_inside_passes_just_past_fails(layer):
    """A line wider than the layer's wide-rule width keeps EDGE_KEEP_WIDE:
    at it passes, one step nearer fails as a wide shape; a line exactly at
    the width threshold is narrow (the kit: wider than)."""
    k = nm(tech.EDGE_KEEP_WIDE[layer])
    width = next(nm(w) for lyr, w, _s in tech.EDGE_WIDE_RULES.values() if lyr == layer)
    for edge in ("left", "right"):
        assert faults_with(layer, box_at(edge, k, width + 100, 2000)) == [], edge
        past = faults_with(layer, box_at(edge, k - STEP, width + 100, 2000))
        assert len(past) == 1 and f"{layer} wide shape within {k} nm" in past[0], past
        assert faults_with(layer, box_at(edge, k - STEP, width, 2000)) == [], edge


def test_missing_template_edge_shape_is_a_fault():
    ly, cv = synthetic()
    faults = template_check.edge_faults(ly, cv.cell, W, H, taps=True)
    assert any("lacks the template's edge shapes" in f for f in faults), faults


def test_layer_without_an_edge_rule_is_a_fault():
    """Planted: a shape on nSD (7/0), which EDGE_KEEP does not name (NWell,
    31/0, the planted layer before ebcml_rbias drew it, has its keep now)."""
    assert "NWell" in tech.EDGE_KEEP and (7, 0) not in tech.GDS_LAYERS.values()
    ly, cv = synthetic()
    cv.cell.shapes(ly.layer(7, 0)).insert(kdb.Box(1000, 3000, 2000, 4000))
    faults = template_check.edge_faults(ly, cv.cell, W, H, taps=False)
    assert faults == ["synthetic: layer 7/0 has no edge rule (tech.EDGE_KEEP)"], faults


def test_template_edge_shapes_are_mirror_symmetric():
    """The shapes allowed at the edges are the same in a cell flipped about
    either axis (about the row edge: VDD and VSS rails, VBN at mid-row)."""
    for taps in (True, False):
        for width in (nm(tech.SITE_W), W):
            shapes = template.frame_shapes(width, taps)
            for layer in {lyr for lyr, _b, _n in shapes}:
                r = kdb.Region([b for lyr, b, _n in shapes if lyr == layer])
                fn = r.transformed(kdb.Trans(kdb.Trans.M90, width, 0))
                assert (r ^ fn).is_empty(), (layer, taps, width)
    vbn = [b for lyr, b, n in template.frame_shapes(W) if n == "VBN"][0]
    assert vbn.center().y * 2 == H


ORIENT = {t.rot: o for t, o in ((kdb.Trans.R0, "N"), (kdb.Trans.M90, "FN"),
                                 (kdb.Trans.M0, "FS"), (kdb.Trans.R180, "S"))}


def array_neighbours(path):
    """Read the array GDS back: rows, and every (left, right) neighbour
    pair as ((cell, orientation), (cell, orientation)); faults if cells
    do not abut or a row mixes row kinds."""
    ly = kdb.Layout()
    ly.read(str(path))
    top = ly.cell(array.TOP)
    bnd = ly.find_layer(*tech.GDS_LAYERS["prBoundary"])
    rows, faults = {}, []
    for inst in top.each_inst():
        cell = ly.cell(inst.cell_index)
        box = cell.bbox_per_layer(bnd).transformed(inst.trans)
        rows.setdefault(box.bottom, []).append((box.left, box.right, cell.name,
                                                ORIENT[inst.trans.rot]))
    pairs = set()
    for y, row in sorted(rows.items()):
        row.sort()
        kinds = {o in ("N", "FN") for *_x, o in row}
        if kinds != {y // H % 2 == 0}:
            faults.append(f"row at {y}: orientations {kinds} not its row's")
        for (_l0, r0, a, oa), (l1, _r1, b, ob) in zip(row, row[1:]):
            if r0 != l1:
                faults.append(f"row at {y}: {a} ends at {r0}, {b} starts at {l1}")
            pairs.add(((a, oa), (b, ob)))
    return sorted(rows), pairs, faults


@pytest.fixture(scope="module")
def built_array(library):
    return array.build_array()


def test_array_has_every_pair_in_every_orientation_pair(built_array):
    path, walks = built_array
    ys, pairs, faults = array_neighbours(path)
    assert faults == []
    assert ys == [i * H for i in range(len(array.ROWS))]    # rows share rails
    names = list(cells.CELLS)
    want = {((a, o1), (b, o2)) for a in names for b in names
            for row in (("N", "FN"), ("FS", "S")) for o1 in row for o2 in row}
    assert pairs == want
    n = len(names)
    assert sum(len(w) for w in walks.values()) == 8 * n * n + 6


def test_array_coverage_check_sees_a_missing_pair(built_array, tmp_path):
    """Planted: the array with one instance taken out of the N|FN row."""
    path, _ = built_array
    ly = kdb.Layout()
    ly.read(str(path))
    top = ly.cell(array.TOP)
    row = array.ROWS.index("N|FN")
    victim = next(i for i in top.each_inst()
                  if i.trans.disp.y == row * H and i.trans.rot == kdb.Trans.R0.rot)
    victim.delete()
    out = tmp_path / "array.gds"
    ly.write(str(out))
    _ys, pairs, faults = array_neighbours(out)
    assert any("ends at" in f for f in faults), faults
