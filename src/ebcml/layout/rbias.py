"""Generator of the replica bias ebcml_rbias (tech.RBIAS_*).

Floor plan, left to right:
- the rppd segments in two tiers (a column holds two segments one above
  the other); each string a meander, down one column and up the next, its
  segments joined on Metal1 (as the bias cell's): R1, then R_ref and R_s
  interleaved on one centroid (their ratio sets VREF; the joins that skip
  a column on Metal2), then the replica load (the buf_10's load halves);
- the NMOS row: the replica tail and the VBN copy in one finger row,
  mirrored about their shared VSS column (same size, side by side), M2,
  M1, the OTA tail MA5, the OTA input pair interdigitated A B B A (VREF,
  ZR, ZR, VREF), the replica's on device;
- the PMOS column in its NWell (tied to VDD at both ends of MCC): MPX and
  the OTA mirror at the bottom, MCC above them on the same gate strap.

Routing: every connection point of a net other than the rails rises on
Metal2 to that net's Metal3 track above the VBN rail (one track a net,
each riser at its own x); VBN rises onto its rail, VDD and VSS reach their
rails on Metal1.
"""
from .. import tech
from ..tech import nm
from . import template as tp
from .draw import R, MosRow, cont_column, poly_contact, rppd, via1, via2

STRAP_H = 300                   # gate strap (one poly contact)
RES_X0 = 480                    # first body: SalBlock keeps its edge distance
RES_GAP = 340                   # poly gap between columns: implants merge
Y_LOW = 1100                    # lower tier body (EXTBlock 0.31 from the tap pSD)
# upper tier body: its bottom head 0.18 (poly space) above the lower one's top
Y_UP = Y_LOW + nm(tech.RBIAS_SEG[1]) + 2 * R["Rppd.head"] + R["GatPoly.space"]
TOP_VIA_Y = tp.H - tp.RAIL_HALF - R["Metal1.space"] - 170    # highest Via1 (pad 0.34)
TRACK_Y0 = 6430                 # first Metal3 track: 0.24 (M3.e) above the wide VBN rail
TRACK_PITCH = 480
# one Metal3 track a net, bottom up
NETS = ("A", "B", "VREF", "ZR", "CS", "TR", "X", "G")
ROW_GAP = 400                   # Activ to Activ between the NMOS devices
TIE_W = 300                     # NWell tie Activ width
TIE_GAP = 300                   # PMOS Activ to tie (pSD 0.18 past it, 0.03 to the tie)
NW_ENC = R["NWell.enc_pactiv"]  # NWell over P+ Activ (NW.c) and the ties
PSD_GATE = R["pSD.gate_enc"]    # pSD over a PFET gate (pSD.i)
PMOS_Y0 = 800                   # PMOS Activ bottom: pSD 0.31 above the tap's


def _track(net):
    return TRACK_Y0 + NETS.index(net) * TRACK_PITCH


class _Router:
    """Risers (Metal2) from connection points to their net's Metal3 track."""

    def __init__(self, cv):
        self.cv = cv
        self.xs = {}            # net -> [x of its risers]
        self.used = []          # (x, net): no two risers at one x

    def rise(self, net, x, y, m2_h=0):
        """A Via1 on the Metal1 at (x, y) and Metal2 up (or down) to the
        net's track."""
        for x2, n2 in self.used:
            assert abs(x2 - x) >= 410, f"risers {n2} and {net} at {x2}, {x}"
        self.used.append((x, net))
        yt = _track(net)
        via1(self.cv, x, y, m1_h=340, m2_h=m2_h)     # M1 area (M1.d)
        self.cv.rect("Metal2", x - 100, min(y, yt), x + 100, max(y, yt))
        via2(self.cv, x, yt)
        self.xs.setdefault(net, []).append(x)

    def tracks(self):
        h = nm(tech.PIN_W) // 2
        for net, xs in self.xs.items():
            yt = _track(net)
            self.cv.rect("Metal3", min(xs) - 145, yt - h, max(xs) + 145, yt + h)


def _column_x():
    """Left x of each resistor column and its width: R1, R_ref, R_s (two
    segments a column; R1's odd last one alone), then the replica load."""
    w, lw = nm(tech.RBIAS_SEG[0]), nm(tech.RBIAS_LOAD_SEG[0])
    n_small = (-(-tech.RBIAS_R1_SEGMENTS // 2) + tech.RBIAS_RREF_SEGMENTS // 2
               + tech.RBIAS_RS_SEGMENTS // 2)
    cols, x = [], RES_X0
    for i in range(n_small + tech.RBIAS_LOAD_SEGMENTS // 2):
        cw = w if i < n_small else lw
        cols.append((x, cw))
        x += cw + RES_GAP
    return cols


def _meander(cv, cols, col_list, n, start_top, skip_dy=0):
    """n segments in the columns col_list (in chain order): down a column
    from the top (or up from the bottom), across, up the next. Joins on
    Metal1; a join that skips columns (the other string's, interleaved)
    on Metal2, skip_dy from the heads towards the bodies (two strings'
    overlapping skips at two heights). Returns (the start head, the end
    head) as M1 boxes."""
    l = nm(tech.RBIAS_SEG[1] if cols[col_list[0]][1] == nm(tech.RBIAS_SEG[0])
           else tech.RBIAS_LOAD_SEG[1])
    ends = []                   # (entry head, exit head) in chain order
    down = start_top
    for k in range(n):
        x, w = cols[col_list[k // 2]]
        tiers = (Y_UP, Y_LOW) if down else (Y_LOW, Y_UP)
        bot, top = rppd(cv, x, tiers[k % 2], w, l)
        ends.append((top, bot) if down else (bot, top))
        if k % 2 == 1:
            down = not down
    for k, ((_, out), (nxt, _)) in enumerate(zip(ends, ends[1:])):
        ca, cb = col_list[k // 2], col_list[(k + 1) // 2]
        if abs(ca - cb) <= 1:
            cv.rect("Metal1", min(out.left, nxt.left), min(out.bottom, nxt.bottom),
                    max(out.right, nxt.right), max(out.top, nxt.top))
            continue
        y = out.center().y
        # below the VDD rail's M1 space with the Via1 pad (m1_h 340)
        y = y + skip_dy if y < tp.VBN_Y else min(y - skip_dy, TOP_VIA_Y)
        for h in (out, nxt):
            xc = h.center().x
            cv.rect("Metal1", xc - 80, min(y, h.bottom), xc + 80, max(y, h.top))
            via1(cv, xc, y, m1_h=340)
        cv.rect("Metal2", out.center().x, y - 100, nxt.center().x, y + 100)
    return ends[0][0], ends[-1][1]


def _strap(cv, x0, x1, y0):
    """A horizontal gate strap [x0, x1] from y0 up (STRAP_H)."""
    cv.rect("GatPoly", x0, y0, x1, y0 + STRAP_H)
    return y0 + STRAP_H // 2


def _to_rail(cv, m1, rail):
    """Metal1 from a contact column (its M1 box) to VDD or VSS."""
    if rail == "VSS":
        cv.rect("Metal1", m1.left, 0, m1.right, m1.bottom)
    else:
        cv.rect("Metal1", m1.left, m1.top, m1.right, tp.H)


def rbias(cv):
    rt = _Router(cv)
    cols = _column_x()
    # --- resistors: R1 (VDD -> A), R_ref (VDD -> VREF), R_s (B -> VSS),
    # the replica load (VDD -> ZR)
    # R_ref and R_s interleaved on one centroid: S F F S F S F F S (R_ref
    # columns at 1, 2, 4, 6, 7, R_s at 0, 3, 5, 8: both means 4), their
    # skipping joins on Metal2 (R_s at the heads, R_ref 0.6 um inside)
    n1 = -(-tech.RBIAS_R1_SEGMENTS // 2)
    nf, ns = tech.RBIAS_RREF_SEGMENTS // 2, tech.RBIAS_RS_SEGMENTS // 2
    order = "SFFSFSFFS"
    assert (order.count("F"), order.count("S")) == (nf, ns)
    mid = [n1 + i for i in range(nf + ns)]
    f_cols = [c for c, k in zip(mid, order) if k == "F"]
    s_cols = [c for c, k in zip(mid, order) if k == "S"]
    assert sum(f_cols) * ns == sum(s_cols) * nf          # one centroid
    r1_vdd, a_end = _meander(cv, cols, list(range(n1)), tech.RBIAS_R1_SEGMENTS, True)
    rf_vdd, vref_end = _meander(cv, cols, f_cols, tech.RBIAS_RREF_SEGMENTS, True, 600)
    b_end, rs_vss = _meander(cv, cols, s_cols, tech.RBIAS_RS_SEGMENTS, False)
    c0 = n1 + nf + ns
    rp_vdd, zr_end = _meander(cv, cols, list(range(c0, len(cols))),
                              tech.RBIAS_LOAD_SEGMENTS, True)
    for h in (r1_vdd, rf_vdd, rp_vdd):
        cv.rect("Metal1", h.left, h.bottom, h.right, tp.H)
    cv.rect("Metal1", rs_vss.left, 0, rs_vss.right, rs_vss.top)
    rt.rise("A", a_end.center().x, a_end.center().y, m2_h=750)
    for net, h in (("VREF", vref_end), ("B", b_end), ("ZR", zr_end)):
        rt.rise(net, h.center().x, h.center().y)
    x_res = cols[-1][0] + cols[-1][1] + R["SalBlock.poly_space"]

    # --- NMOS row, bottom-aligned at the template's NMOS_Y0
    y0 = tp.NMOS_Y0
    ext = R["Gat.ext"]
    x = x_res + 300
    # replica tail (MRT1, MRT2) and VBN copy (MRT2's mirror MC2, MC1)
    tw, tl, _ = tech.RBIAS_TAIL
    t = MosRow(cv, x, y0, nm(tw), nm(tl), ["c:TR", "g:VBN", "c:TRS", "g:VBN", "c:VSS",
                                            "g:VBN", "c:CPS", "g:VBN", "c:VBN"])
    ys = _strap(cv, t.gates[0][0], t.x1 - R["Cont.enc"] - 10, t.y1 + ext)
    x_v = t.contacts_of("VBN")[0]
    poly_contact(cv, x_v, ys)
    m1 = t.m1[-1]
    cv.rect("Metal1", m1.left, m1.top - 1, m1.right, tp.VBN_Y)
    via1(cv, x_v, tp.VBN_Y, m2_h=750)
    via2(cv, x_v, tp.VBN_Y)
    _to_rail(cv, t.m1[2], "VSS")
    rt.rise("TR", t.contacts_of("TR")[0], t.y1 - 300)
    # M2: VREF A B A VREF, its strap contact past the row's end
    w2, l2, _ = tech.RBIAS_M2
    x = t.x1 + ROW_GAP
    m2 = MosRow(cv, x, y0, nm(w2 / 2), nm(l2), ["c:VREF", "g:A", "c:B", "g:A", "c:VREF"])
    xa = m2.x1 + 300
    ys = _strap(cv, m2.gates[0][0], xa + 150, m2.y1 + ext)
    poly_contact(cv, xa, ys)
    rt.rise("A", xa, ys)
    rt.rise("B", m2.contacts_of("B")[0], m2.y1 - 300)
    for xv in m2.contacts_of("VREF"):
        rt.rise("VREF", xv, m2.y1 - 300)
    # M1 (A B VSS) and the OTA tail MA5 (CS B VSS): B strap contacts over
    # their VSS columns
    x = xa + 150 + 400
    for (w, l, _), pat in ((tech.RBIAS_M1, ["c:A", "g:B", "c:VSS"]),
                           (tech.RBIAS_OTA_TAIL, ["c:CS", "g:B", "c:VSS"])):
        row = MosRow(cv, x, y0, nm(w), nm(l), pat)
        xs = row.contacts[-1][0]
        ys = _strap(cv, row.gates[0][0], xs + 150, row.y1 + ext)
        poly_contact(cv, xs, ys)
        rt.rise("B", xs, ys)
        _to_rail(cv, row.m1[-1], "VSS")
        net = pat[0][2:]
        rt.rise(net, row.contacts[0][0], (row.y0 + row.y1) // 2)
        x = max(row.x1, xs + 150) + ROW_GAP
    # OTA input pair, A B B A: MA1 (VREF, drain X) outside, MA2 (ZR, drain
    # G) inside; ZR strap on the inner gates, VREF strap above it
    wi, li, ngi = tech.RBIAS_OTA_IN
    pa = MosRow(cv, x, y0, nm(wi / ngi), nm(li),
                ["c:X", "g:VREF", "c:CS", "g:ZR", "c:G", "g:ZR", "c:CS", "g:VREF", "c:X"])
    g1, g2, g3, g4 = pa.gates
    y_zr = _strap(cv, g2[0], g3[1], pa.y1 + ext)
    y_vr = _strap(cv, g1[0], g4[1], pa.y1 + ext + STRAP_H + R["GatPoly.space"])
    for g in (g1, g4):
        cv.rect("GatPoly", g[0], pa.y1 + ext, g[1], y_vr)
    for net, g, y in (("ZR", g2, y_zr), ("VREF", g4, y_vr)):
        xg = (g[0] + g[1]) // 2
        poly_contact(cv, xg, y)
        rt.rise(net, xg, y)
    y_c = pa.y1 - 400
    for xc, net in pa.contacts:
        rt.rise(net, xc, y_c)
    # the replica's on device, gate at VDD
    wo, lo, _ = tech.RBIAS_ON
    on = MosRow(cv, pa.x1 + ROW_GAP, y0, nm(wo), nm(lo), ["c:ZR", "g:VDD", "c:TR"])
    xg = (on.gates[0][0] + on.gates[0][1]) // 2
    ys = _strap(cv, xg - 150, xg + 150, on.y1 + ext)
    poly_contact(cv, xg, ys)
    cv.rect("Metal1", xg - 80, ys, xg + 80, tp.H)
    for xc, net in on.contacts:
        rt.rise(net, xc, (on.y0 + on.y1) // 2)
    x_nmos = on.x1

    # --- PMOS column: NWell, MPX and the mirror (bottom), MCC above
    wc, lc, ngc = tech.RBIAS_MCC
    x0 = x_nmos + 300 + NW_ENC + TIE_W + TIE_GAP + 200
    wp, lp, ngp = tech.RBIAS_MPX
    pat = ["c:VDD"]
    for k in range(ngp):
        pat += ["g:G", "c:VBN" if k % 2 == 0 else "c:VDD"]
    mpx = MosRow(cv, x0, PMOS_Y0, nm(wp / ngp), nm(lp), pat)
    wm, lm, _ = tech.RBIAS_OTA_LOAD
    mir = MosRow(cv, mpx.x1 + 300, PMOS_Y0, nm(wm), nm(lm), ["c:X", "g:X", "c:VDD", "g:X", "c:G"])
    # MCC above on one gate strap with MPX (node G)
    y_cc = mpx.y1 + ext + STRAP_H + 2 * 220
    pat = ["c:VDD"]
    for _ in range(ngc):
        pat += ["g:G", "c:VDD"]
    mcc = MosRow(cv, x0, y_cc, nm(wc / ngc), nm(lc), pat)
    y_g = _strap(cv, mpx.gates[0][0], mcc.gates[-1][1], mpx.y1 + ext)
    for g in mcc.gates:
        cv.rect("GatPoly", g[0], y_g, g[1], mcc.y0)
    # the mirror's X strap (diode: on its X column)
    xx = mir.contacts_of("X")[0]
    y_x = _strap(cv, xx - 150, mir.gates[-1][1], mir.y1 + ext)
    poly_contact(cv, xx, y_x)
    m1x = mir.m1[0]
    cv.rect("Metal1", m1x.left, m1x.top - 1, m1x.right, y_x)
    rt.rise("X", xx, (mir.y0 + mir.y1) // 2)
    # the mirror's G column to the G strap
    xgc = mir.contacts_of("G")[0]
    poly_contact(cv, xgc, y_g)
    m1g = mir.m1[-1]
    cv.rect("Metal1", m1g.left, m1g.top - 1, m1g.right, y_g)
    rt.rise("G", xgc, y_g)
    # VDD columns up to the rail, VBN columns onto the VBN rail
    for row in (mpx, mir, mcc):
        for (xc, net), m1 in zip(row.contacts, row.m1):
            if net == "VDD":
                _to_rail(cv, m1, "VDD")
    for xc in mpx.contacts_of("VBN"):
        via1(cv, xc, mpx.y1 - 300)
        cv.rect("Metal2", xc - 100, mpx.y1 - 300, xc + 100, tp.VBN_Y)
        via2(cv, xc, tp.VBN_Y)
    # NWell ties at both ends of MCC
    ties = []
    for xt in (mcc.x0 - TIE_GAP - TIE_W, mcc.x1 + TIE_GAP):
        cv.rect("Activ", xt, mcc.y0, xt + TIE_W, mcc.y1)
        _to_rail(cv, cont_column(cv, xt + TIE_W // 2, mcc.y0, mcc.y1), "VDD")
        ties.append(xt)
    p_x0 = min(mpx.x0, mcc.x0)
    p_x1 = max(mir.x1, mcc.x1)
    psd_over = max(R["pSD.enc_pactiv"], PSD_GATE - R["Activ.ext_gate"])
    cv.rect("pSD", p_x0 - psd_over, PMOS_Y0 - PSD_GATE, p_x1 + psd_over, mcc.y1 + PSD_GATE)
    nw = (ties[0] - NW_ENC, PMOS_Y0 - NW_ENC, ties[1] + TIE_W + NW_ENC, mcc.y1 + NW_ENC)
    cv.rect("NWell", *nw)
    rt.tracks()
    return tp.width_for(nw[2] + nm(tech.EDGE_KEEP["NWell"]))
