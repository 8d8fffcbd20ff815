"""Checks a cell's GDS against the template in tech.py: height, width on
the site grid, VDD/VSS rails, the VBN rail, Metal2 pin tracks, adjacent
differential pin pairs, substrate taps. Returns a list of faults (empty =
pass); every fault names the cell and what is wrong."""
import klayout.db as kdb

from .. import cells, tech
from ..tech import nm
from ..views.lef import boundary, layer_region, pin_shapes


def check_layout(layout, cell):
    name = cell.name
    c = cells.cell(name)
    f = []
    bb = boundary(layout, cell)
    H, W = nm(tech.CELL_H), bb.width()
    if bb.left != 0 or bb.bottom != 0:
        f.append(f"{name}: boundary origin {bb.p1} is not (0,0)")
    if bb.height() != H:
        f.append(f"{name}: height {bb.height()} nm != {H} nm")
    if W % nm(tech.SITE_W):
        f.append(f"{name}: width {W} nm is not a multiple of the site {nm(tech.SITE_W)} nm")
    pins = pin_shapes(layout, cell)
    half = nm(tech.RAIL_W) // 2
    want = {
        "VSS": ("Metal1", kdb.Box(0, -half, W, half)),
        "VDD": ("Metal1", kdb.Box(0, H - half, W, H + half)),
        "VBN": ("Metal3", kdb.Box(0, nm(tech.VBN_Y) - nm(tech.VBN_W) // 2,
                                  W, nm(tech.VBN_Y) + nm(tech.VBN_W) // 2)),
    }
    for net, (metal, box) in want.items():
        got = pins.get(net, [])
        if (metal, box) not in got:
            f.append(f"{name}: {net} rail should be {metal} {box}, found {got}")
        extra = [g for g in got if g != (metal, box)]
        if extra:
            f.append(f"{name}: {net} has pin shapes off its rail: {extra}")
    # Signal pins: Metal2 stripes centred on the 0.48 um tracks.
    pitch, off, pw = nm(tech.M2_PITCH), nm(tech.M2_OFFSET), nm(tech.PIN_W)
    xs = {}
    for pair in c["inputs"] + c["outputs"]:
        for p in pair:
            shapes = pins.get(p, [])
            if not shapes:
                f.append(f"{name}: pin {p} missing")
                continue
            for metal, b in shapes:
                if metal != "Metal2" or b.width() != pw or (b.center().x - off) % pitch:
                    f.append(f"{name}: pin {p} {metal} {b} is not a Metal2 "
                             f"track stripe ({pw} nm wide on {pitch}/{off} nm)")
            xs[p] = shapes[0][1].center().x
        if all(p in xs for p in pair) and abs(xs[pair[0]] - xs[pair[1]]) != pitch:
            f.append(f"{name}: pair {pair} is not on adjacent tracks "
                     f"(x {xs[pair[0]]}, {xs[pair[1]]})")
    # Substrate taps: Activ inside pSD touching the VSS rail.
    if c["family"] != "fill":
        tap = (layer_region(layout, cell, "Activ") & layer_region(layout, cell, "pSD")
               & kdb.Region(want["VSS"][1]))
        if tap.is_empty():
            f.append(f"{name}: no substrate tap under the VSS rail")
        elif (layer_region(layout, cell, "Cont") & tap).is_empty():
            f.append(f"{name}: substrate tap under the VSS rail has no contact")
    return f


def check_gds(path, name):
    ly = kdb.Layout()
    ly.read(str(path))
    cell = ly.cell(name)
    if cell is None:
        return [f"{path}: no cell {name}"]
    return check_layout(ly, cell)
