"""Generator of the support cells: bias reference, termination, tap, fill."""
from .. import tech
from ..tech import nm
from . import template as tp
from .cml import RES_GAP, RES_X0, RES_Y0, finish, load_pair, pin_pair, tail_row
from .draw import rppd, via1


def bias(cv):
    """Series rppd segments from VDD into a diode-connected tail unit."""
    w, l = nm(tech.BIAS_SEG_W), nm(tech.BIAS_SEG_L)
    segs = []                       # (x0, bottom head M1, top head M1)
    for i in range(tech.BIAS_SEGMENTS):
        x0 = RES_X0 + i * (w + RES_GAP)
        segs.append((x0,) + rppd(cv, x0, RES_Y0, w, l))
    # A meander: segment 1's top head on the VDD rail, then segment k joined
    # to k+1 at the bottom (k odd) or the top (k even).
    x0, _, top = segs[0]
    cv.rect("Metal1", x0, top.bottom, x0 + w, tp.H)
    for k in range(1, tech.BIAS_SEGMENTS):
        side = 1 if k % 2 == 1 else 2
        a, b = segs[k - 1][side], segs[k][side]
        cv.rect("Metal1", a.left, a.bottom, b.right, a.top)
    last = segs[-1]
    end = last[1] if tech.BIAS_SEGMENTS % 2 == 1 else last[2]
    x_dev = tp.track_x(tp.first_track_at_or_after(last[0] + w + 800))
    row = tail_row(cv, x_dev, nm(tech.TAIL_W_PER_UNIT), "VBN")
    x_d = row.contacts_of("VBN")[0]
    yc = end.center().y
    via1(cv, end.center().x, yc, m1_h=340)
    cv.rect("Metal2", end.center().x, yc - 145, x_d, yc + 145)
    via1(cv, x_d, yc)
    return tp.width_for(row.x1 + 400)


def term(cv):
    """The two terminating rppd, laid out and routed as a gate's loads."""
    w, l = nm(tech.TERM_W), nm(tech.TERM_L)
    points, x_right = load_pair(cv, w, l, "A_P", "A_N")
    return finish(cv, points, pin_pair(points, ("A_N", "A_P"), x_right + 100))


def tap(cv):
    return 2 * tp.SITE


def fill(cv):
    return tp.SITE
