"""Generator of the CML gate family (for now the one-level buffer).

Floor plan, left to right: the two rppd loads hanging from the VDD rail,
the output pin pair (Metal2 tracks), the device column (two-device tail row
at the bottom, switching pair row above it), the input pin pair.

The switching pair is interdigitated A B B A (groups of an even number of
fingers) so both halves share one centroid; the tail is a row of series
gate pairs (bottom device to VSS, top device to the tail node T) with all
gates on one poly strap tied to VBN.
"""
from .. import tech
from ..tech import nm
from . import template as tp
from .draw import MosRow, R, poly_contact, rppd, via1, via2

L = nm(tech.L_MIN)
TAIL_FINGER = nm(2.0)           # tail finger width (um) -> fewer columns
BUS_H = 280                     # Metal1/Metal2 bus height (< 0.3: plain space rule)
RES_X0 = 480                    # first resistor body x (clear of the VDD strap)
RES_GAP = 340                   # poly gap; pSD, SalBlock, EXTBlock merge
# Resistor body bottom: low enough that the outer load's top (net) head
# and its via keep the Metal1 space to the VDD rail; the EXTBlock below then
# keeps 0.31 um to the tap strip's pSD.
RES_Y0 = 1100
VDD_STRAP_X = (60, 300)         # Metal1 VDD strap at the left cell edge


def load_pair(cv, w, l, net_inner, net_outer):
    """Two rppd loads and their Metal2 pin stripes on adjacent tracks right
    of them. Returns (x_outer_track, x_inner_track, y_inner_head,
    y_outer_head).

    The inner load has its VDD head on top (strapped into the rail) and its
    net head at the bottom; the outer load is turned round: its net head is
    on top and its VDD head at the bottom, tied to the rail by a Metal1
    strap at the cell's left edge. So one output is wired at the top of the
    cell and the other at the bottom, each by a short path (a long output
    wire cost 5 fF and made the two outputs unequal)."""
    xo = RES_X0
    xi = xo + w + RES_GAP
    bot_i, top_i = rppd(cv, xi, RES_Y0, w, l)
    cv.rect("Metal1", xi, top_i.bottom, xi + w, tp.H)            # to VDD rail
    bot_o, top_o = rppd(cv, xo, RES_Y0, w, l)
    cv.rect("Metal1", VDD_STRAP_X[0], bot_o.bottom, VDD_STRAP_X[1], tp.H)
    cv.rect("Metal1", VDD_STRAP_X[0], bot_o.bottom, bot_o.left, bot_o.top)
    x_right = xi + w + R["SalBlock.poly_space"]
    t = tp.first_track_at_or_after(x_right + 100)
    x_outer, x_inner = tp.track_x(t), tp.track_x(t + 1)
    # Inner load: net head bar straight right to the inner track.
    y_i = bot_i.center().y
    cv.rect("Metal1", bot_i.left, bot_i.bottom, x_inner, bot_i.top)
    via1(cv, x_inner, y_i)
    # Outer load: a Metal2 bar from its top head over the inner load's VDD
    # head to the outer track.
    y_o = top_o.center().y
    via1(cv, top_o.center().x, y_o)
    cv.rect("Metal2", top_o.center().x, y_o - 145, x_outer, y_o + 145)
    return x_outer, x_inner, y_i, y_o


STRAP_H = 300                   # poly strap: one contact (0.16 + 2 x 0.07)
TAIL_STRAP_TOP = tp.NMOS_Y0 + TAIL_FINGER + R["Gat.ext"] + STRAP_H


def tail_row(cv, x0, w_tail, top_net, x_vbn=None):
    """The two-device tail: one finger row VSS g TS g TOP g TS g VSS ...,
    the lower device (VSS-TS) and upper device (TS-TOP) alternating, fingers
    TAIL_FINGER wide, all gates on one poly strap. The TS columns are
    contacted and joined on Metal2, so the two devices are two devices
    (uncontacted series gates would give parallel stacks with mid nodes
    the LVS can only match ambiguously).

    top_net "T": the strap runs on right to x_vbn, clear of the rows above,
    and a poly contact there is stacked up to the Metal3 VBN rail. top_net
    "VBN" (the bias cell's diode-connected copy): the strap contact sits on
    the top column and the stack goes up from there.
    Returns (row, strap centre y, strap top).
    """
    n_series = w_tail // TAIL_FINGER
    assert n_series % 2 == 0, "tail rows end on VSS columns"
    pat = ["c:VSS"]
    for i in range(n_series):
        top = f"c:{top_net}" if i % 2 == 0 else "c:VSS"
        pat += ["g:VBN", "c:TS", "g:VBN", top]
    row = MosRow(cv, x0, tp.NMOS_Y0, TAIL_FINGER, nm(tech.TAIL_L), pat)
    for (x, n), m1 in zip(row.contacts, row.m1):
        if n == "VSS":          # down to the rail
            cv.rect("Metal1", m1.left, 0, m1.right, m1.bottom)
    ts = row.contacts_of("TS")
    y_ts = row.y1 - 400
    for x in ts:
        via1(cv, x, y_ts)
    cv.rect("Metal2", ts[0], y_ts - BUS_H // 2, ts[-1], y_ts + BUS_H // 2)
    ys0 = row.y1 + R["Gat.ext"]
    y_strap = ys0 + STRAP_H // 2
    if x_vbn is not None:
        x_vbn = max(x_vbn, row.gates[-1][1] + 300)
    x_end = row.gates[-1][1] if x_vbn is None else x_vbn
    cv.rect("GatPoly", row.gates[0][0], ys0, x_end, ys0 + STRAP_H)
    if top_net == "VBN":
        x_v = row.contacts_of("VBN")[0]
        m1 = row.m1[[x for x, _ in row.contacts].index(x_v)]
        poly_contact(cv, x_v, y_strap)
        cv.rect("Metal1", m1.left, m1.top - 1, m1.right, tp.VBN_Y)
        via1(cv, x_v, tp.VBN_Y, m2_h=500)
    else:
        x_v = x_vbn
        poly_contact(cv, x_v, y_strap)
        via1(cv, x_v, y_strap, m1_h=340)
        cv.rect("Metal2", x_v - 100, y_strap, x_v + 100, tp.VBN_Y)
    via2(cv, x_v, tp.VBN_Y)
    return row, y_strap, ys0 + STRAP_H


def buf(cv, units):
    p = tech
    w_side = nm(p.PAIR_W_PER_UNIT * units)
    w_tail = nm(p.TAIL_W_PER_UNIT * units)
    r_w = nm(p.RLOAD_W_PER_2UNITS * units / 2)
    r_l = nm(p.RLOAD_L)

    # Loads: Z_N on the outer (far) track, Z_P on the inner one.
    x_zn, x_zp, y_zp_head, y_zn_head = load_pair(cv, r_w, r_l, "Z_P", "Z_N")
    x_dev = x_zp + 480

    # Tail node bus (Metal1) between the tail row and the pair row.
    y_tbus = TAIL_STRAP_TOP + 190
    # Pair row: A B B A groups of n_f fingers; in a group the contacts
    # alternate drain, T, drain ... so each group starts and ends on T.
    wf = nm(p.W_FINGER)
    n_f = w_side // (2 * wf)
    assert n_f % 2 == 0 and 2 * n_f * wf == w_side, "pair: even fingers a group"
    groups = ["A", "B", "B", "A"]
    net = {"A": ("A_P", "Z_N"), "B": ("A_N", "Z_P")}
    pat = ["c:T"]
    for g in groups:
        gate, drain = net[g]
        for j in range(n_f):
            pat += [f"g:{gate}", f"c:{drain}" if j % 2 == 0 else "c:T"]
    y_pair = y_tbus + BUS_H + 190 - 30   # contact M1 starts ~30 above Activ
    pair = MosRow(cv, x_dev, y_pair, wf, L, pat)
    tail, _, ys_top = tail_row(cv, x_dev, w_tail, "T", x_vbn=pair.x1 + 250)
    assert ys_top == TAIL_STRAP_TOP

    t_xs = tail.contacts_of("T") + pair.contacts_of("T")
    cv.rect("Metal1", min(t_xs) - 80, y_tbus, max(t_xs) + 80, y_tbus + BUS_H)
    for (x, n), m1 in zip(tail.contacts, tail.m1):
        if n == "T":
            cv.rect("Metal1", m1.left, m1.top, m1.right, y_tbus + 1)
    for (x, n), m1 in zip(pair.contacts, pair.m1):
        if n == "T":
            cv.rect("Metal1", m1.left, y_tbus + BUS_H - 1, m1.right, m1.bottom)

    # Pair gate straps: one per run of same-net adjacent gates.
    ext = R["Gat.ext"]
    strap_h = STRAP_H
    yg0 = pair.y1 + ext
    y_gate = yg0 + strap_h // 2
    runs = []
    for g0, g1, gnet in pair.gates:
        if runs and runs[-1][2] == gnet and g0 - runs[-1][1] < 700:
            runs[-1][1] = g1
        else:
            runs.append([g0, g1, gnet])
    y_abus = y_gate + 150 + 210            # A_P gate bus (Metal1)
    a_xs = []
    for g0, g1, gnet in runs:
        cv.rect("GatPoly", g0, yg0, g1, yg0 + strap_h)
        xc = (g0 + g1) // 2
        xc -= xc % 5
        poly_contact(cv, xc, y_gate)
        if gnet == "A_P":
            cv.rect("Metal1", xc - 80, y_gate, xc + 80, y_abus + BUS_H)
            a_xs.append(xc)
        else:                   # A_N: up to Metal3, over the A_P bus
            via1(cv, xc, y_gate, m1_h=320, m2_h=500)
            via2(cv, xc, y_gate)
            xb = xc

    # Drains: Z_N (A groups) up to a Metal2 bus, Z_P (B groups) down to one.
    y_zn_bus = tp.H - 760
    y_zp_bus = y_tbus
    for (x, n), m1 in zip(pair.contacts, pair.m1):
        yc = m1.center().y
        if n in ("Z_N", "Z_P"):
            via1(cv, x, yc)
            if n == "Z_N":
                cv.rect("Metal2", x - 100, yc, x + 100, y_zn_bus + BUS_H)
            else:
                cv.rect("Metal2", x - 100, y_zp_bus, x + 100, yc)
    zn_x = pair.contacts_of("Z_N")
    zp_x = pair.contacts_of("Z_P")
    cv.rect("Metal2", x_zn - 100, y_zn_bus, max(zn_x) + 100, y_zn_bus + BUS_H)
    cv.rect("Metal2", x_zp - 100, y_zp_bus, max(zp_x) + 100, y_zp_bus + BUS_H)
    # Output pin stripes: from the load heads to the buses.
    cv.pin("Z_N", "Metal2", x_zn - 100, y_zn_bus - 400, x_zn + 100, y_zn_head + 145)
    cv.pin("Z_P", "Metal2", x_zp - 100, y_zp_head - 145, x_zp + 100, y_zp_bus + BUS_H)

    # Input pins right of the devices: A_P (Metal1 gate bus, Via1) and
    # A_N (Metal3 route, Via2), on adjacent tracks.
    x_end = max(pair.x1, tail.x1) + 400
    t = tp.first_track_at_or_after(x_end + 400)
    x_ap, x_an = tp.track_x(t), tp.track_x(t + 1)
    cv.rect("Metal1", min(a_xs) - 80, y_abus, x_ap + 145, y_abus + BUS_H)
    via1(cv, x_ap, y_abus + BUS_H // 2)
    cv.rect("Metal3", xb - 145, y_gate - 145, x_an + 145, y_gate + 145)
    via2(cv, x_an, y_gate)
    y_lo, y_hi = y_gate - 500, y_abus + BUS_H + 500
    cv.pin("A_P", "Metal2", x_ap - 100, y_lo, x_ap + 100, y_hi)
    cv.pin("A_N", "Metal2", x_an - 100, y_lo, x_an + 100, y_hi)
    return tp.width_for(x_an + 100 + 300)
