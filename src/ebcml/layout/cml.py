"""Generator of the CML gate family: every series-gated gate of cells.py.

A gate is a list of blocks (cells.py): a block is one switching pair, gates
on an input pin pair, its source on T or an internal node, its two drains on
the outputs or on the source of another block.

Floor plan, left to right: the two rppd loads (net heads on top, VDD heads
at the bottom tied to a Metal1 strap at the cell's left edge), the output
pin pair, then the blocks in one row; the two-device tail row lies under
them. After the last block that uses an input pair come that pair's two
pin tracks. Base family: bottom level first, the tail under the first
block, each next block after the tail's end. Packed families (the fast
cells, whose tails are 5-10x as long as a pair: tech.FAMILIES
"pack_blocks"): the blocks from the outputs down (output_first), each
right after the last, over a tail that ends under the block on T or later.

Routing is two-layer, horizontal/vertical, in a channel above the row:
every connection point (a drain, a gate contact, the source riser of a
block on an internal node, a pin) rises on Metal2 to its net's Metal3 track;
tracks are packed left edge first. Sources drop on Metal1 to a bus segment
under their own block (the first block's segment is the tail node T).

In a block the fingers are interdigitated A B B A (A: the P-gate device, B:
the N-gate device; groups of an even number of fingers), so both halves share
a centroid. Gate contacts sit over source columns (the row's two ends for A,
the middle for B), drains rise from drain columns, so no two risers share an x.
"""
from .. import cells, tech
from ..tech import nm
from . import template as tp
from .draw import VIA, MosRow, R, poly_contact, row_plan, rppd, via1, via2

L = nm(tech.L_MIN)
TAIL_FINGER = nm(tech.TAIL_FINGER_W)
BUS_H = 280                     # Metal1/Metal2 bus height (< 0.3: plain space rule)
STRAP_H = 300                   # poly strap: one contact (0.16 + 2 x 0.07)
RES_X0 = 480                    # first resistor body x (clear of the VDD strap)
RES_GAP = 340                   # poly gap; pSD, SalBlock, EXTBlock merge
# Gap after a common-mode rppd, which is longer than the loads: its SalBlock
# must keep 0.2 um from the loads' heads, so the implants cannot merge and
# each keeps its own space (SalBlock 0.42, pSD 0.31).
CM_GAP = 840
RES_Y0 = 1100                   # resistor body bottom (EXTBlock 0.31 from the tap pSD)
# Metal1 VDD strap at the left cell edge: as close to the edge as the
# abutment rule lets it (tech.EDGE_KEEP; a neighbour flipped in x may have
# its own strap there), its right side 0.18 um (M1.b) from the widest
# loads' head contacts (0.50 um).
VDD_STRAP_X = (nm(tech.EDGE_KEEP["Metal1"]), 300)
TAIL_STRAP_TOP = tp.NMOS_Y0 + TAIL_FINGER + R["Gat.ext"] + STRAP_H
Y_SOURCE_BUS = TAIL_STRAP_TOP + 190             # T and internal source buses
Y_ROW = Y_SOURCE_BUS + BUS_H + 160              # switching row Activ bottom
# Metal3 tracks of the channel: pitch 0.48 (a Via2 pad beside a track keeps
# 0.235 um), first track high enough that every Metal2 riser is longer than
# its minimum area needs, last track clear of the cell's top edge.
TRACK_PITCH = 480
TRACK_W = 200
TRACK_Y0 = Y_ROW + nm(tech.W_FINGER) + R["Gat.ext"] + STRAP_H + 800
TRACK_TOP = tp.H - 350
# Packed cells (tech.FAMILIES "pack_blocks") rise from the top of their
# drain columns to a channel 0.5 um lower: the shortest riser, a gate's
# (its via 0.33 um above the row, pads 0.145 each way), keeps the Metal2
# minimum area (0.74 x 0.20 > 0.144 um2). Measured on ebcml_dlatch_10
# (C-only): outputs 11.1 / 8.8 fF -> 10.3 / 8.2 fF from the channel alone.
TRACK_Y0_PACKED = TRACK_Y0 - 500
PIN_GAP = 400                   # block edge to pin stripe centre
# Strapped cells (tech.FAMILIES "strap_units"): the supply bar from the VSS
# rail's wide-metal spacing up (M1.e: both are over 0.30 um wide); Via1
# cuts along it at their minimum pitch; the P bar's height; the risers of
# each output, every second track from N's head (k x 2 pitches); the Via1
# cuts of each of the tail's links up to the pair's source bus. Measured
# on ebcml_ck2buf_40 (extracted, slow tail ratio / typ offset / C-only
# wiring of Z_P): one riser 0.904 / -0.27 mV / 12.1 fF, two 0.909 / +0.15
# mV / 12.8 fF, three 0.910 / -0.27 mV / 14.0 fF (0.897 / -2.48 mV / 10.7
# fF unstrapped); a 0.6 um P bar gave the same as 0.3 um.
STRAP_BAR_Y0 = tp.RAIL_HALF + R["Metal1.space_wide"]
VIA_PITCH = VIA + R["Via1.space"]
STRAP_P_BAR_H = 300
STRAP_RISERS = (0, 1)
LINK_VIAS = 3
LINK_HALF = (LINK_VIAS * VIA_PITCH - R["Via1.space"]) // 2 + R["Via1.enc"]


class RoutingError(RuntimeError):
    pass


def load_pair(cv, w, l, net_p, net_n, cm=None, strap=False):
    """The two loads, each as two parallel rppd of half width, in the
    common-centroid order P N N P, net heads on top, supply heads at the
    bottom joined by one Metal1 bar (to the VDD strap at the cell's left
    edge, or to a common-mode rppd).

    The N halves join at their heads on Metal1; the P halves join on a
    Metal1 bar above the heads. Returns (points, x_right): router points
    [(net, x, y)] where each output rises on Metal2, and the right edge.

    cm = (w, l) of a common-mode rppd: it stands left of the loads, its top
    head on the VDD rail, its bottom head on the supply bar (node VL).

    strap (tech.FAMILIES "strap_units"): the supply bar, which carries the
    whole tail current from one end past the P N N P halves, reaches down
    to the VSS rail's spacing and is doubled on Metal2; the P bar and the N
    join are taller; each output rises on STRAP_RISERS risers, P's from
    its bar."""
    x = RES_X0
    if cm:
        cm_w, cm_l = cm
        bot_c, top_c = rppd(cv, x, RES_Y0, cm_w, cm_l)
        cv.rect("Metal1", x, top_c.bottom, x + cm_w, tp.H)      # to VDD rail
        x += cm_w + CM_GAP
    half = w // 2
    heads = []
    for net in (net_p, net_n, net_n, net_p):
        bot, top = rppd(cv, x, RES_Y0, half, l)
        heads.append((net, bot, top))
        x += half + RES_GAP
    bots = [b for _, b, _ in heads]
    left = bot_c.left if cm else VDD_STRAP_X[0]
    cv.rect("Metal1", left, bots[0].bottom, bots[-1].right, bots[0].top)
    if strap:
        # clear of the edge keep (EDGE_KEEP_WIDE: the bar is wide metal);
        # on the VDD strap's side it meets the strap at the strap's right
        x_m1 = left if cm else VDD_STRAP_X[1]
        x_m2 = left if cm else bots[0].left
        cv.rect("Metal1", x_m1, STRAP_BAR_Y0, bots[-1].right, bots[0].top)
        cv.rect("Metal2", x_m2, STRAP_BAR_Y0, bots[-1].right, bots[0].top)
        d = VIA // 2 + R["Via1.enc"]
        via1_cuts(cv, x_m2 + d, (STRAP_BAR_Y0 + bots[0].top) // 2,
                  (bots[-1].right - x_m2 - 2 * d) // VIA_PITCH + 1)
    if not cm:
        cv.rect("Metal1", VDD_STRAP_X[0], bots[0].bottom, VDD_STRAP_X[1], tp.H)
    (_, _, p1), (_, _, n1), (_, _, n2), (_, _, p2) = heads
    y = p1.center().y
    # P halves: up from each head, across above the N heads' via pads.
    y_bar = p1.top + 290
    bar_h = STRAP_P_BAR_H if strap else 160
    n_top = y_bar - R["Metal1.space_wide"] if strap else n1.top
    cv.rect("Metal1", n1.left, n1.bottom, n2.right, n_top)
    for h in (p1, p2):
        xc = h.center().x
        cv.rect("Metal1", xc - 80, h.bottom, xc + 80, y_bar + bar_h)
    cv.rect("Metal1", p1.center().x - 80, y_bar, p2.center().x + 80, y_bar + bar_h)
    points = []
    # The riser to a low track can be short: a tall pad keeps the Metal2
    # area (0.144 um2).
    if strap:
        # P's risers on the P bar one track right of N's on their join:
        # the same pattern shifted by the pins' own offset, so both outputs
        # see the same wiring from their risers to their pins (rising from
        # n2 and p2, N's ran a head pitch further: on ebcml_ckbuf_40,
        # -1.2 mV of offset).
        xn = n2.center().x
        for k in STRAP_RISERS:
            xr = xn + 2 * k * TRACK_PITCH
            via1(cv, xr, y, m2_h=750)
            points.append((net_n, xr, y))
            via1(cv, xr + TRACK_PITCH, y_bar + bar_h // 2, m2_h=750)
            points.append((net_p, xr + TRACK_PITCH, y_bar + bar_h // 2))
    else:
        for net, h in ((net_n, n2), (net_p, p2)):
            via1(cv, h.center().x, y, m2_h=750)
            points.append((net, h.center().x, y))
    return points, x - RES_GAP + R["SalBlock.poly_space"]


def tail_pattern(w_tail, top_net):
    """The tail row's MosRow pattern: VSS g TS g TOP g TS g VSS ..."""
    n_series = w_tail // TAIL_FINGER
    assert n_series % 2 == 0, "tail rows end on VSS columns"
    pat = ["c:VSS"]
    for i in range(n_series):
        top = f"c:{top_net}" if i % 2 == 0 else "c:VSS"
        pat += ["g:VBN", "c:TS", "g:VBN", top]
    return pat


def tail_row(cv, x0, w_tail, top_net, x_vbn=None, rise=False):
    """The two-device tail: one finger row VSS g TS g TOP g TS g VSS ...,
    the lower device (VSS-TS) and upper device (TS-TOP) alternating, all
    gates on one poly strap. The TS columns are contacted and joined on
    Metal2, so the two devices are two devices (uncontacted series gates
    would give parallel stacks whose mid nodes LVS matches only ambiguously).

    top_net "T": the strap runs on right to x_vbn, clear of the row above,
    and a poly contact there is stacked up to the Metal3 VBN rail. top_net
    "VBN" (the bias cell's diode-connected copy): the strap contact sits on
    the top column and the stack goes up from there. rise: the top
    columns get a Via1 to rise on Metal2 (row.risers: [(x, y)]) instead of
    Metal1 stubs to the T bus.
    Returns the MosRow.
    """
    row = MosRow(cv, x0, tp.NMOS_Y0, TAIL_FINGER, nm(tech.TAIL_L),
                 tail_pattern(w_tail, top_net))
    for (x, n), m1 in zip(row.contacts, row.m1):
        if n == "VSS":          # down to the rail
            cv.rect("Metal1", m1.left, 0, m1.right, m1.bottom)
    ts = row.contacts_of("TS")
    # The TS bus lies high in the row, or low when the top columns rise
    # on Metal2 through it.
    y_ts = row.y0 + 400 if rise else row.y1 - 400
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
        via1(cv, x_v, tp.VBN_Y, m2_h=750)   # alone: Metal2 area 0.15 um2
    else:
        x_v = x_vbn
        poly_contact(cv, x_v, y_strap)
        via1(cv, x_v, y_strap, m1_h=340)
        cv.rect("Metal2", x_v - 100, y_strap, x_v + 100, tp.VBN_Y)
    via2(cv, x_v, tp.VBN_Y)
    row.risers = []
    if top_net == "T":
        for (x, n), m1 in zip(row.contacts, row.m1):
            if n == "T" and rise:
                via1(cv, x, m1.center().y)
                row.risers.append((x, m1.center().y))
            elif n == "T":      # up to the T bus
                cv.rect("Metal1", m1.left, m1.top, m1.right, Y_SOURCE_BUS + 1)
    return row


def tail_row_under(cv, x0, w_tail, row, others_over):
    """The tail row from x0, under the block `row` that sits on T, its top
    columns joined to that block's source bus (node T).

    Alone under the block: the tail joins on a Metal1 bus at Y_SOURCE_BUS
    over all its top columns. With other blocks over it (packed, the fast
    cells: 80-320 um of tail under 8-24 um pairs), their source buses lie
    at that height, so its top columns rise
    on Via1 to a Metal2 bus in the middle of the tail row, and those under
    the T block also rise on Metal1 to the T bus, which spans that block
    only."""
    s_cols = [x for x, n in row.contacts if n == "S"]
    if not others_over:
        tail = tail_row(cv, x0, w_tail, "T", x_vbn=row.x1 + 250)
        t_cols = tail.contacts_of("T") + s_cols
        cv.rect("Metal1", min(t_cols) - 80, Y_SOURCE_BUS, max(t_cols) + 80,
                Y_SOURCE_BUS + BUS_H)
        return tail
    tail = tail_row(cv, x0, w_tail, "T", x_vbn=row.x1 + 250, rise=True)
    (x_a, y_bus), (x_b, _) = tail.risers[0], tail.risers[-1]
    cv.rect("Metal2", x_a, y_bus - BUS_H // 2, x_b, y_bus + BUS_H // 2)
    under = [(x, m1) for (x, n), m1 in zip(tail.contacts, tail.m1)
             if n == "T" and row.x0 <= x <= row.x1]
    assert under, "the T block stands over the tail"
    for _, m1 in under:
        cv.rect("Metal1", m1.left, m1.top, m1.right, Y_SOURCE_BUS + 1)
    t_cols = [x for x, _ in under] + s_cols
    cv.rect("Metal1", min(t_cols) - 80, Y_SOURCE_BUS, max(t_cols) + 80,
            Y_SOURCE_BUS + BUS_H)
    return tail


def tail_row_fed(cv, x0, w_tail, row, feeds):
    """The tail row from x0 under a strapped cell's one block `row` (on T).
    Every top column rises on Via1 to a Metal2 bus in the middle of the
    tail row; those clear of the block's source bus also rise on Metal1 to
    a T bus beside it. The block's source bus takes the tail current only
    through a Metal2 link at each x of `feeds` (group_bounds), so each half
    of its A B B A is fed at the line between its A and B groups: the
    tail's bulk lies to one side, and fed from there the source bus
    favoured the near group (tech.FAMILIES "strap_units")."""
    tail = tail_row(cv, x0, w_tail, "T", x_vbn=row.x1 + 250, rise=True)
    (x_a, y_bus), (x_b, _) = tail.risers[0], tail.risers[-1]
    h, e = VIA // 2, R["Via1.enc"]
    # as tall as the risers' pads: none sticks out beside a link
    cv.rect("Metal2", x_a, y_bus - h - e, x_b, y_bus + h + e)
    s_cols = [x for x, n in row.contacts if n == "S"]
    keep = 80 + R["Metal1.space"] + 80      # column edge to the block's bus
    t_cols = [(x, m1) for (x, n), m1 in zip(tail.contacts, tail.m1) if n == "T"]
    for side in ([c for c in t_cols if c[0] <= s_cols[0] - keep],
                 [c for c in t_cols if c[0] >= s_cols[-1] + keep]):
        for _, m1 in side:
            cv.rect("Metal1", m1.left, m1.top, m1.right, Y_SOURCE_BUS + 1)
        if side:
            cv.rect("Metal1", side[0][0] - 80, Y_SOURCE_BUS, side[-1][0] + 80,
                    Y_SOURCE_BUS + BUS_H)
    # the Via1 pads flush with the bus top (the drain columns above keep
    # M1.b), 10 nm below its bottom
    y_v = Y_SOURCE_BUS + BUS_H - h - e
    for xf in feeds:
        cv.rect("Metal2", xf - LINK_HALF, y_bus, xf + LINK_HALF, y_v + h + e)
        cv.rect("Metal1", xf - LINK_HALF, y_v - h - e, xf + LINK_HALF, y_v + h + e)
        via1_cuts(cv, xf - LINK_HALF + e + h, y_v, LINK_VIAS)
    return tail


def group_bounds(row, n_f):
    """x of a block's source columns between its first A and B groups and
    between its last B and A groups (A B B A, n_f fingers a group)."""
    g = row.gates
    s = [x for x, n in row.contacts if n == "S"]
    return (next(x for x in s if g[n_f - 1][1] < x < g[n_f][0]),
            next(x for x in s if g[3 * n_f - 1][1] < x < g[3 * n_f][0]))


def tail_length(w_tail):
    """Length of a tail row (nm), as tail_row draws it."""
    return row_plan(0, nm(tech.TAIL_L), tail_pattern(w_tail, "T"))[2]


def output_first(blocks):
    """Block indices in the packed floor plan's order: by series level
    from the outputs (level 1: drains on Z_P/Z_N; a block on T last), so
    that the output nets span the fewest blocks; a latch's hold pair last
    in its level, next to the clock pair that its source net n0 comes from
    (first, ebcml_xorlatch_10 needed 7 Metal3 tracks: its n0 ran over both
    A pairs beside their m1/m2 and the outputs)."""
    level = {}

    def lv(i):
        if i not in level:
            _, _, d_p, d_n = blocks[i]
            ups = [j for j, b in enumerate(blocks) if b[1] in (d_p, d_n)]
            level[i] = 1 if not ups else 1 + max(lv(j) for j in ups)
        return level[i]
    return sorted(range(len(blocks)), key=lambda i: (lv(i), blocks[i][0] == "Z", i))


def pair_block(cv, x0, wf, n_f, pin, source, drain_p, drain_n, top=False,
               double=()):
    """One switching pair at x0: groups A B B A of n_f fingers each.
    top: drains rise from the top of their columns, not the middle (a
    shorter riser). double: nets whose risers start on two Via1 cuts.

    Returns (row, points) with points = [(net, x, y)] where a Metal2 riser
    must start: drains (a Via1 on the drain column), gates (a Via1 on the
    poly contact), and for an internal source net a riser from a source
    column between an A and a B group."""
    p, n = pin
    net = {"A": (p, drain_p), "B": (n, drain_n)}
    pat = ["c:S"]
    for g in "ABBA":
        gate, drain = net[g]
        for j in range(n_f):
            pat += [f"g:{g}", f"c:{drain}" if j % 2 == 0 else "c:S"]
    row = MosRow(cv, x0, Y_ROW, wf, L, pat)
    points = []
    # Sources: Metal1 down to this block's source bus segment.
    s_cols = [(x, m1) for (x, nn), m1 in zip(row.contacts, row.m1) if nn == "S"]
    for x, m1 in s_cols:
        cv.rect("Metal1", m1.left, Y_SOURCE_BUS + BUS_H - 1, m1.right, m1.bottom)
    cv.rect("Metal1", s_cols[0][0] - 80, Y_SOURCE_BUS, s_cols[-1][0] + 80,
            Y_SOURCE_BUS + BUS_H)
    # Drains rise from their columns.
    for (x, nn), m1 in zip(row.contacts, row.m1):
        if nn in (drain_p, drain_n) and nn != "S":
            yc = m1.top - VIA // 2 - R["Via1.enc"] if top else m1.center().y
            if nn in double:            # the second cut lower on the column
                yc -= VIA_PITCH
                via1_second(cv, x, yc)
            else:
                via1(cv, x, yc)
            points.append((nn, x, yc))
    # Gate straps: A at each end (over the end source column), B over the
    # middle (the source column between the two B groups).
    ext = R["Gat.ext"]
    ys0 = row.y1 + ext
    y_gate = ys0 + STRAP_H // 2
    gates = row.gates
    k = 2 * n_f                       # gates of one side
    a1, b, a2 = gates[:n_f], gates[n_f:n_f + k], gates[n_f + k:]
    x_first_s, x_mid_s, x_last_s = s_cols[0][0], s_cols[len(s_cols) // 2][0], s_cols[-1][0]
    for run, x_c, gate_net in ((a1, x_first_s, p), (b, x_mid_s, n), (a2, x_last_s, p)):
        lo = min(run[0][0], x_c - 150)
        hi = max(run[-1][1], x_c + 150)
        cv.rect("GatPoly", lo, ys0, hi, ys0 + STRAP_H)
        poly_contact(cv, x_c, y_gate)
        via1(cv, x_c, y_gate, m1_h=320)
        points.append((gate_net, x_c, y_gate))
    # An internal source net rises from the source column between the first
    # A and B groups (no strap above it); in a packed cell also from the one
    # between the last B and A groups.
    if source != "T":
        bounds = group_bounds(row, n_f)
        for x_r in (bounds if top else bounds[:1]):
            y_r = dict(s_cols)[x_r].center().y
            if source in double:        # the second cut higher, on the riser
                via1_second(cv, x_r, y_r)
            else:
                via1(cv, x_r, y_r)
            points.append((source, x_r, y_r))
    return row, points


def via1_cuts(cv, x, y, n):
    """n bare Via1 cuts centred on y, the first centred on x, at the
    minimum pitch (their Metal1 and Metal2 are drawn by the caller)."""
    h = VIA // 2
    for k in range(n):
        xv = x + k * VIA_PITCH
        cv.rect("Via1", xv - h, y - h, xv + h, y + h)


def via1_second(cv, x, y):
    """A Via1 at (x, y) and one VIA_PITCH above it, under one Metal1 pad
    (two pads wider than the column would leave a notch under M1.b)."""
    via1(cv, x, y)
    via1(cv, x, y + VIA_PITCH)
    d = VIA // 2 + R["Via1.enc"]
    cv.rect("Metal1", x - d, y - d, x + d, y + VIA_PITCH + d)


def spread_tracks(tracks, spans, points, capacity, outputs=("Z_P", "Z_N")):
    """The packed channel: the left-edge tracks reordered and spaced over
    `capacity` tracks so that the two nets of a pair (X_P / X_N) lie on
    adjacent tracks over as little length as can be, then the outputs
    beside any net, then that nets with many risers lie low. Measured on
    ebcml_dlatch_10 (C-only): Z_P/Z_N on adjacent tracks coupled 3.8 fF,
    one empty track apart 2.2 fF (the pair's coupling counts twice against
    a differential edge)."""
    from itertools import combinations, permutations
    rows = sorted(set(tracks.values()))
    members = {r: [n for n, t in tracks.items() if t == r] for r in rows}
    risers = {n: sum(1 for m, _, y in points if m == n and y is not None) for n in tracks}

    def overlap(a, b):
        (a0, a1), (b0, b1) = spans[a], spans[b]
        return max(0, min(a1, b1) - max(a0, b0))
    best = None
    for slots in combinations(range(capacity), len(rows)):
        for perm in permutations(rows):
            pos = {n: slot for r, slot in zip(perm, slots) for n in members[r]}
            adjacent = [(a, b) for a, b in combinations(pos, 2) if abs(pos[a] - pos[b]) == 1]
            near = sum(overlap(a, b) for a, b in adjacent if a[:-2] == b[:-2]
                       and {a[-2:], b[-2:]} == {"_P", "_N"})
            beside_z = sum(overlap(a, b) for a, b in adjacent if {a, b} & set(outputs))
            cost = (near, beside_z, sum(pos[n] * risers[n] for n in pos))
            if best is None or cost < best[0]:
                best = (cost, pos)
    return best[1]


def assign_tracks(spans):
    """Left-edge packing: spans {net: (x0, x1)} -> {net: track index}."""
    ends = []                         # right end of each track's last span
    out = {}
    for net, (x0, x1) in sorted(spans.items(), key=lambda kv: kv[1]):
        for i, end in enumerate(ends):
            if x0 > end + 600:        # Metal3 space with pads to spare
                ends[i] = x1
                out[net] = i
                break
        else:
            out[net] = len(ends)
            ends.append(x1)
    return out


def route(cv, points, packed=False):
    """Metal2 risers from every point (net, x, y) to its net's Metal3 track;
    a point with y None is a pin stripe, which meets its track directly.
    packed: the lower channel and spread_tracks. Returns {net: track y}."""
    y0 = TRACK_Y0_PACKED if packed else TRACK_Y0
    capacity = (TRACK_TOP - y0) // TRACK_PITCH + 1
    spans = {}
    for net, x, _ in points:
        lo, hi = spans.get(net, (x, x))
        spans[net] = (min(lo, x), max(hi, x))
    tracks = assign_tracks(spans)
    needed = max(tracks.values()) + 1
    if needed > capacity:
        raise RoutingError(f"{cv.cell.name}: {needed} Metal3 tracks needed, the "
                           f"channel holds {capacity}")
    if packed:
        tracks = spread_tracks(tracks, spans, points, capacity)
    ys = {net: y0 + i * TRACK_PITCH for net, i in tracks.items()}
    for net, (x0, x1) in spans.items():
        y = ys[net]
        if x1 - x0 < 800:             # Metal3 minimum area, with the pads
            x0, x1 = (x0 + x1) // 2 - 400, (x0 + x1) // 2 + 400
        cv.rect("Metal3", x0 - 145, y - TRACK_W // 2, x1 + 145, y + TRACK_W // 2)
    for net, x, yp in points:
        y = ys[net]
        if yp is not None:
            cv.rect("Metal2", x - 100, min(yp, y), x + 100, max(yp, y))
        via2(cv, x, y)
    return ys


def pin_stripe(cv, net, x, y0, y1):
    """A Metal2 pin stripe on track x over [y0, y1], at least 0.8 um long,
    kept 0.105 um inside the cell's top edge (a flipped row above mirrors
    it there: 0.21 um apart, the Metal2 space)."""
    if y1 - y0 < 800:
        y0, y1 = (y0 + y1) // 2 - 400, (y0 + y1) // 2 + 400
    top = tp.H - nm(tech.RULE["Metal2.space"]) // 2
    if y1 > top:
        y0, y1 = y0 - (y1 - top), top
    cv.pin(net, "Metal2", x - 100, y0, x + 100, y1)


def pin_pair(points, pair, x):
    """Pin points of a differential pair on the first two Metal2 tracks at
    or after x; returns the x after them."""
    t = tp.first_track_at_or_after(x)
    for k, p in enumerate(pair):
        points.append((p, tp.track_x(t + k), None))
    return tp.track_x(t + 1) + PIN_GAP


def finish(cv, points, x, packed=False):
    """Route every point, draw the pin stripes on their tracks; returns the
    cell width (x: the position after the last pin pair)."""
    track = route(cv, points, packed)
    for net, px, py in points:
        if py is None:
            pin_stripe(cv, net, px, track[net] - 145, track[net] + 145)
    return tp.width_for(x - PIN_GAP + 100 + 300)


def strapped(name):
    """Whether a CML cell is drawn strapped (tech.FAMILIES "strap_units")."""
    units = tech.FAMILIES[cells.drive(name)]["strap_units"]
    return units is not None and cells.cell(name)["units"] >= units


def gate(cv, name):
    c = cells.cell(name)
    units = c["units"]
    w_tail = nm(tech.TAIL_W_PER_UNIT * units)
    r_w, r_l = (nm(x) for x in c["load"])
    (zp, zn), = c["outputs"]
    cm = tuple(nm(x) for x in c["cm_rppd"]) if c["cm_rppd"] else None
    fam = tech.FAMILIES[cells.drive(name)]
    strap = strapped(name)
    points, x_right = load_pair(cv, r_w, r_l, zp, zn, cm, strap)
    x = pin_pair(points, (zn, zp), x_right + 100) - PIN_GAP + 480
    blocks = c["blocks"]
    pairs = cells.block_gates(name)   # "Z": a latch's hold pair, on the outputs
    packed = fam["pack_blocks"]
    # Not packed: the blocks bottom level first, the tail under the first
    # (on T) and every next block or pin pair after the tail's end. Packed
    # (tech.FAMILIES): the blocks from the outputs down (output_first), each
    # right after the last, the tail under them ending under the T block or
    # later (tail_row_under), so that the outputs, the clock and the inner
    # source nets stay short.
    order = output_first(blocks) if packed else range(len(blocks))
    # Packed cells: the inner nets (a lower pair's drains, an upper pair's
    # source) carry a whole pair's current up and down through single
    # Via1/Via2 cuts (~9 ohm each in Magic's extraction); their R lowers
    # the lower pair's V_DS, and so raises the offset a pair has by
    # topology: the layout added -3.82 mV to ebcml_or2_10's A pair with one
    # source riser, -2.10 mV with two (pair_block), -1.68 mV with their
    # Via1 cuts doubled too (montecarlo.nominal_offsets on the extraction).
    inner = {b[1] for b in blocks} | {d for b in blocks for d in b[2:]}
    inner -= {"T", "Z_P", "Z_N", zp, zn}
    last_use = {blocks[i][0]: k for k, i in enumerate(order)}
    x_first, tail, t_row = x, None, None
    for k, i in enumerate(order):
        pin, source, d_p, d_n = blocks[i]
        nets = {"Z_P": zp, "Z_N": zn}
        wf = nm(c["block_wf"][i])
        n_f = nm(c["block_w"][i]) // (2 * wf)
        assert n_f % 2 == 0 and 2 * n_f * wf == nm(c["block_w"][i]), \
            "pair: even fingers a group"
        row, pts = pair_block(cv, x, wf, n_f, pairs[pin], source,
                              nets.get(d_p, d_p), nets.get(d_n, d_n), top=packed,
                              double=inner if packed else ())
        points += pts
        if source == "T":
            t_row = row
        if k == 0 and not packed:
            assert source == "T", "the first block sits on the tail"
            tail = tail_row_under(cv, x, w_tail, row, False)
        x = (row.x1 if packed else max(row.x1, tail.x1 + 400)) + PIN_GAP
        if last_use[pin] == k and pin != "Z":   # pins follow the pair's last block
            x = pin_pair(points, pairs[pin], x)
    if packed:
        x0 = max(x_first, t_row.x1 - tail_length(w_tail))
        if strap:
            assert len(blocks) == 1, "a strapped cell is one block on T"
            tail = tail_row_fed(cv, x0, w_tail, t_row, group_bounds(t_row, n_f))
        else:
            tail = tail_row_under(cv, x0, w_tail, t_row, len(blocks) > 1)
    return finish(cv, points, max(x, tail.x1 + 400 + PIN_GAP), packed)
