"""Sign-off of a merged block with the kit's own decks (checks/kit.py):
DRC with the extra rules and no density, deep LVS against the block CDL
(OpenROAD's write_cdl) followed by the hand CDL of every cell."""
from pathlib import Path

from ..checks import kit


def lvs_netlist(block_cdl, cells_cdl, out):
    """One CDL file: the block's subcircuit, then the cells'."""
    Path(out).write_text(Path(block_cdl).read_text() + "\n" + Path(cells_cdl).read_text())
    return out


def drc(gds, top, run_dir):
    return kit.drc(gds, top, run_dir)


def lvs(gds, cdl, top, run_dir):
    return kit.lvs(gds, cdl, top, run_dir, deep=True)
