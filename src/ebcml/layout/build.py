"""Build the layout of every cell into build/gds/ (one GDS a cell and one
library GDS). A failed cell leaves no file behind."""
import klayout.db as kdb

from .. import cells, tech
from . import cml, follower, rbias, support, template
from .draw import Canvas

GDS_DIR = tech.BUILD / "gds"
GENERATORS = {
    "cml": lambda cv, c: cml.gate(cv, cv.cell.name),
    "follower": lambda cv, c: follower.follower(cv, cv.cell.name),
    "bias": lambda cv, c: rbias.rbias(cv) if c.get("replica") else support.bias(cv),
    "term": lambda cv, c: support.term(cv),
    "tap": lambda cv, c: support.tap(cv),
    "fill": lambda cv, c: support.fill(cv),
}


def draw_cell(layout, name):
    """Draw one cell into `layout`; returns its Canvas (cell + pin list)."""
    c = cells.cell(name)
    cv = Canvas(layout, name)
    cv.width = GENERATORS[c["family"]](cv, c)
    template.frame(cv, cv.width, taps=c["family"] != "fill")
    return cv


def new_layout():
    ly = kdb.Layout()
    ly.dbu = tech.DBU
    return ly


def write_atomic(layout, path, cell=None):
    tmp = path.with_suffix(".tmp.gds")
    opts = kdb.SaveLayoutOptions()
    if cell is not None:
        opts.add_cell(cell.cell_index())
    layout.write(str(tmp), opts)
    tmp.replace(path)


def build_all(names=None):
    GDS_DIR.mkdir(parents=True, exist_ok=True)
    names = names or list(cells.CELLS)
    lib = new_layout()
    canvases = {}
    for n in names:
        ly = new_layout()
        cv = draw_cell(ly, n)
        write_atomic(ly, GDS_DIR / f"{n}.gds")
        canvases[n] = draw_cell(lib, n)
    write_atomic(lib, GDS_DIR / f"{tech.LIB_NAME}.gds")
    return lib, canvases
