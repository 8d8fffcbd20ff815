"""LEF writer: one MACRO a cell, pins from the layout's pin shapes (x/2
layers of the GDS), obstructions from all other Metal1-3 shapes."""
import klayout.db as kdb

from .. import cells, tech

SITE = "ebcml_site"
METALS = ("Metal1", "Metal2", "Metal3")
POWER = {"VDD": "POWER", "VSS": "GROUND", "VBN": "POWER"}


def _um(v):
    return f"{v * tech.DBU:.3f}".rstrip("0").rstrip(".")


def _rect(b):
    return f"RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;"


def _boxes(region):
    """A manhattan region as rectangles (horizontal slabs)."""
    out = []
    for poly in region.merged().each():
        for trap in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            out.append(trap.bbox())
    return sorted(out, key=lambda b: (b.bottom, b.left))


def layer_region(layout, cell, name):
    l, d = tech.GDS_LAYERS[name]
    idx = layout.find_layer(l, d)
    if idx is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(idx))


def pin_shapes(layout, cell):
    """{net: [(metal, Box)]} from the pin layers and their labels."""
    pins = {}
    for metal in METALS:
        region = layer_region(layout, cell, metal + ".pin")
        l, d = tech.GDS_LAYERS[metal + ".pin"]
        labels = []
        for it in cell.begin_shapes_rec(layout.find_layer(l, d)):
            if it.shape().is_text():
                t = it.shape().text.transformed(it.trans())
                labels.append((t.string, t.trans.disp))
        for poly in region.merged().each():
            names = {n for n, p in labels if poly.inside(kdb.Point(p))}
            if len(names) != 1:
                raise ValueError(f"{cell.name}: {metal} pin shape {poly} has "
                                 f"labels {sorted(names) or 'none'}")
            pins.setdefault(names.pop(), []).extend(
                (metal, b) for b in _boxes(kdb.Region(poly)))
    return pins


def boundary(layout, cell):
    return layer_region(layout, cell, "prBoundary").bbox()


def macro(layout, cell):
    name = cell.name
    bb = boundary(layout, cell)
    pins = pin_shapes(layout, cell)
    expected = set(cells.pins(name))
    if set(pins) != expected:
        raise ValueError(f"{name}: layout pins {sorted(pins)} != {sorted(expected)}")
    c = cells.cell(name)
    inputs = {p for pair in c["inputs"] for p in pair}
    if c["family"] == "term":
        inputs = set()          # the termination is a load on a net
    out = [f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;",
           f"  FOREIGN {name} 0 0 ;", f"  SIZE {_um(bb.width())} BY {_um(bb.height())} ;",
           "  SYMMETRY X Y ;", f"  SITE {SITE} ;"]
    for pin in cells.pins(name):
        if pin in POWER:
            direction, use = "INOUT", POWER[pin]
        elif pin in inputs or c["family"] == "term":
            direction, use = "INPUT", "SIGNAL"
        else:
            direction, use = "OUTPUT", "SIGNAL"
        out += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if pin in POWER:
            out.append("    SHAPE ABUTMENT ;")
        out.append("    PORT")
        for metal in METALS:
            boxes = [b for m, b in pins[pin] if m == metal]
            if boxes:
                out.append(f"      LAYER {metal} ;")
                out += [f"        {_rect(b)}" for b in boxes]
        out += ["    END", f"  END {pin}"]
    out.append("  OBS")
    for metal in METALS:
        pin_region = layer_region(layout, cell, metal + ".pin")
        obs = layer_region(layout, cell, metal) - pin_region
        boxes = _boxes(obs)
        if boxes:
            out.append(f"    LAYER {metal} ;")
            out += [f"      {_rect(b)}" for b in boxes]
    out += ["  END", f"END {name}", ""]
    return "\n".join(out)


def library(layout, names):
    head = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
            f"SITE {SITE}", "  CLASS CORE ;", "  SYMMETRY X Y ;",
            f"  SIZE {tech.SITE_W} BY {tech.CELL_H} ;", f"END {SITE}", ""]
    body = [macro(layout, layout.cell(n)) for n in names]
    return "\n".join(head) + "\n" + "\n".join(body) + "END LIBRARY\n"


def parse_pins(text):
    """{(macro, pin): [(layer, (x0, y0, x1, y1))]} from LEF text: for the
    check that a LEF pin stands on the layout's pin shape."""
    out, macro_name, pin, layer, in_port = {}, None, None, None, False
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0] == "MACRO":
            macro_name = w[1]
        elif w[0] == "PIN":
            pin = w[1]
        elif w[0] == "PORT":
            in_port = True
        elif w[0] == "END" and in_port and len(w) == 1:
            in_port = False
        elif w[0] == "LAYER" and in_port:
            layer = w[1]
        elif w[0] == "RECT" and in_port:
            out.setdefault((macro_name, pin), []).append(
                (layer, tuple(float(v) for v in w[1:5])))
    return out
