"""Generator of the clock source follower: two NMOS followers (drain on VDD,
gate on an input pin, source on the output), each on its own two-device
tail at VBN. It shifts a differential clock down by one V_GS; the shift is
measured, not set (see the datasheet).

Floor plan as the gates' (cml.py): per side a follower row with its tail
row under it, then the input and the output pin pairs; same Metal3 channel.
"""
from .. import cells, tech
from ..tech import nm
from . import template as tp
from .cml import PIN_GAP, STRAP_H, Y_ROW, Y_SOURCE_BUS, BUS_H, L, route, pin_stripe, tail_row
from .draw import MosRow, R, poly_contact, via1


def side(cv, x0, gate_net, out_net, n_f, wf, w_tail):
    """One follower at x0: fingers VDD g OUT g VDD ...; returns (row, points)."""
    pat = ["c:VDD"]
    for j in range(n_f):
        pat += ["g:G", "c:OUT" if j % 2 == 0 else "c:VDD"]
    row = MosRow(cv, x0, Y_ROW, wf, L, pat)
    outs = []
    for (x, n), m1 in zip(row.contacts, row.m1):
        if n == "VDD":              # drains straight up to the rail
            cv.rect("Metal1", m1.left, m1.top - 1, m1.right, tp.H)
        else:                       # sources down to the output bus
            cv.rect("Metal1", m1.left, Y_SOURCE_BUS + BUS_H - 1, m1.right, m1.bottom)
            outs.append((x, m1))
    tail = tail_row(cv, x0, w_tail, "T", x_vbn=row.x1 + 250)
    t_cols = tail.contacts_of("T") + [x for x, _ in outs]
    cv.rect("Metal1", min(t_cols) - 80, Y_SOURCE_BUS, max(t_cols) + 80, Y_SOURCE_BUS + BUS_H)
    ys0 = row.y1 + R["Gat.ext"]
    cv.rect("GatPoly", row.gates[0][0], ys0, row.gates[-1][1], ys0 + STRAP_H)
    y_gate = ys0 + STRAP_H // 2
    x_g = outs[0][0]                # gate contact over the first output column
    poly_contact(cv, x_g, y_gate)
    via1(cv, x_g, y_gate, m1_h=320)
    x_o, m1 = outs[-1]              # the output rises from the last one
    via1(cv, x_o, m1.center().y)
    points = [(gate_net, x_g, y_gate), (out_net, x_o, m1.center().y)]
    return max(row.x1, tail.x1), points


def follower(cv, name):
    c = cells.cell(name)
    (a_p, a_n), = c["inputs"]
    (z_p, z_n), = c["outputs"]
    wf = nm(tech.W_FINGER)
    n_f = nm(tech.FOLLOWER_W) // wf
    w_tail = nm(tech.TAIL_W_PER_UNIT * c["units"] // 2)      # each side
    x = 600
    points = []
    for g, o in ((a_p, z_p), (a_n, z_n)):
        x_end, pts = side(cv, x, g, o, n_f, wf, w_tail)
        points += pts
        x = x_end + 400 + PIN_GAP
    for pair in (c["inputs"][0], c["outputs"][0]):
        t = tp.first_track_at_or_after(x)
        for k, p in enumerate(pair):
            points.append((p, tp.track_x(t + k), None))
        x = tp.track_x(t + 1) + PIN_GAP
    track = route(cv, points)
    for net, px, py in points:
        if py is None:
            pin_stripe(cv, net, px, track[net] - 145, track[net] + 145)
    return tp.width_for(x - PIN_GAP + 100 + 300)
