"""Checks a LEF text against the layout: every pin rectangle of every macro
must lie on that pin's shape (same net, same layer) in the GDS, every
layout pin must appear in the LEF, and SIZE must equal the boundary."""
import klayout.db as kdb

from .. import tech
from ..views.lef import boundary, parse_pins, pin_shapes


def faults(lef_text, layout, names):
    out = []
    lef_pins = parse_pins(lef_text)
    for name in names:
        cell = layout.cell(name)
        shapes = pin_shapes(layout, cell)
        for net, boxes in shapes.items():
            rects = lef_pins.get((name, net))
            if not rects:
                out.append(f"{name}: pin {net} missing from the LEF")
                continue
            for layer, r in rects:
                box = kdb.Box(*(tech.nm(v) for v in r))
                on = kdb.Region([b for m, b in boxes if m == layer])
                if not (kdb.Region(box) - on).is_empty():
                    out.append(f"{name}: LEF pin {net} {layer} {r} is off its "
                               f"layout pin shape")
            lef_area = sum(kdb.Box(*(tech.nm(v) for v in r)).area() for _, r in rects)
            if lef_area < sum(b.area() for _, b in boxes):
                out.append(f"{name}: LEF pin {net} does not cover its layout shape")
        extra = {p for (m, p) in lef_pins if m == name} - set(shapes)
        if extra:
            out.append(f"{name}: LEF pins {sorted(extra)} have no layout shape")
        bb = boundary(layout, cell)
        size = f"SIZE {bb.width() * tech.DBU:g} BY {bb.height() * tech.DBU:g} ;"
        block = lef_text.split(f"MACRO {name}\n", 1)
        if len(block) < 2 or size not in block[1].split("END " + name)[0]:
            out.append(f"{name}: LEF SIZE differs from the boundary ({size})")
    return out
