"""Generator of the support cells: bias reference, termination, tap, fill."""
from .. import tech
from ..tech import nm
from . import template as tp
from .cml import RES_GAP, RES_X0, RES_Y0, finish, load_pair, pin_pair, tail_row
from .draw import rppd, via1


def bias(cv):
    """Series rppd segments from VDD into a diode-connected tail unit."""
    w, l = nm(tech.BIAS_SEG_W), nm(tech.BIAS_SEG_L)
    heads = []
    for i in range(tech.BIAS_SEGMENTS):
        x0 = RES_X0 + i * (w + RES_GAP)
        heads.append((x0,) + rppd(cv, x0, RES_Y0, w, l))
    # Segment 1 top to VDD; then bottom-bottom, top-top ... (a meander).
    x0, _, top = heads[0]
    cv.rect("Metal1", x0, top.bottom, x0 + w, tp.H)
    for i in range(1, tech.BIAS_SEGMENTS - 1 + 1):
        if i == tech.BIAS_SEGMENTS:
            break
        a = heads[i - 1][1] if i % 2 == 1 else heads[i - 1][2]
        b = heads[i][1] if i % 2 == 1 else heads[i][2]
        cv.rect("Metal1", a.left, a.bottom, b.right, a.top)
    last = heads[-1]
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
