"""The abutment array: every cell beside every other cell (both orders),
in four rows: normal, flipped in y (sharing the VDD rail), mirrored in x,
and rotated (both flips). The fill cell, which has no taps, thereby stands
between tapped cells everywhere. A fifth row, normal, on the rotated row's
VSS rail, has its sequence shifted by one cell, so that different cells
share that rail at every site offset (as in a placed block)."""
import klayout.db as kdb

from .. import cells, tech
from . import build

TOP = "ebcml_abut_array"


def pair_sequence(names):
    """A cyclic walk that passes every ordered pair (a, b), a == b too:
    an Euler circuit of the complete digraph with loops (Hierholzer)."""
    out_edges = {a: list(names) for a in names}
    stack, walk = [names[0]], []
    while stack:
        v = stack[-1]
        if out_edges[v]:
            stack.append(out_edges[v].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


def build_array(names=None):
    names = names or list(cells.CELLS)
    ly = build.new_layout()
    widths = {}
    for n in names:
        cv = build.draw_cell(ly, n)
        widths[n] = cv.width
    top = ly.create_cell(TOP)
    seq = pair_sequence(names)
    H = tech.nm(tech.CELL_H)
    rows = [  # (transformation code, y of the cell origin)
        (kdb.Trans.R0, 0), (kdb.Trans.M0, 2 * H),
        (kdb.Trans.M90, 2 * H), (kdb.Trans.R180, 4 * H)]
    rows = [(code, y, seq) for code, y in rows] + [(kdb.Trans.R0, 4 * H, seq[1:] + seq[:1])]
    for code, y, row_seq in rows:
        x = 0
        for n in row_seq:
            w = widths[n]
            # Mirrors about the y axis put the cell at [x - w, x]: shift by w.
            dx = x + w if code in (kdb.Trans.M90, kdb.Trans.R180) else x
            top.insert(kdb.CellInstArray(ly.cell(n).cell_index(), kdb.Trans(code, dx, y)))
            x += w
    path = build.GDS_DIR / f"{TOP}.gds"
    build.GDS_DIR.mkdir(parents=True, exist_ok=True)
    build.write_atomic(ly, path, top)
    return path, seq
