"""Generator of the clock source follower: two NMOS followers (drain on VDD,
gate on an input pin, source on an output), each on its own two-device
tail at VBN. It shifts a differential clock down by one V_GS; the shift is
measured, not set (see the datasheet).

The two followers share one finger row, interdigitated A B B A like a
gate's pair (cml.pair_block), so they share a centroid: their common net,
VDD, takes the place of a pair's source (a Metal1 bus under the row, tied
to the VDD rail by a strap at the row's left end), their sources (the
outputs) rise like a pair's drains. The two tails stand right of the row,
their top columns rising on Metal2 to the outputs' tracks; routing in the
gates' Metal3 channel.
"""
from .. import cells, tech
from ..tech import nm
from . import template as tp
from .cml import Y_SOURCE_BUS, finish, pair_block, pin_pair, tail_row


def follower(cv, name):
    c = cells.cell(name)
    (a_p, a_n), = c["inputs"]
    (z_p, z_n), = c["outputs"]
    wf = nm(tech.W_FINGER)
    n_f = nm(tech.FOLLOWER_W) // (2 * wf)
    w_tail = nm(tech.TAIL_W_PER_UNIT * c["units"] // 2)      # each side
    x = 900
    # The pair block's "source" is VDD here (no riser: "T" keeps it local).
    row, points = pair_block(cv, x, wf, n_f, (a_p, a_n), "T", z_p, z_n)
    cv.rect("Metal1", x - 560, Y_SOURCE_BUS, x + 150, Y_SOURCE_BUS + 280)
    cv.rect("Metal1", x - 560, Y_SOURCE_BUS, x - 400, tp.H)
    x = row.x1 + 600
    for z in (z_p, z_n):
        tail = tail_row(cv, x, w_tail, "T", x_vbn=x, rise=True)
        points += [(z, rx, ry) for rx, ry in tail.risers]
        x = tail.x1 + 600
    for pair in (c["inputs"][0], c["outputs"][0]):
        x = pin_pair(points, pair, x)
    return finish(cv, points, x)
