"""Drawing primitives on klayout.db, in integer nanometres.

PDKMaster's layouter cannot express the rppd PolyRes marker or our series
tail stacks, so the devices are drawn here from the rule values in tech.RULE
(taken from c4m-pdk-ihpsg13g2's rule set); the kit deck signs off.
"""
import klayout.db as kdb

from .. import tech
from ..tech import nm

R = {k: nm(v) for k, v in tech.RULE.items()}
CONT = R["Cont.size"]
CONT_PITCH = CONT + R["Cont.space"]
VIA = R["Via1.size"]
M2_W = nm(tech.PIN_W)          # Metal2 (and Metal3) wire width


class Canvas:
    """One cell being drawn: shapes per layer name, plus pin records."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pins = []          # (net, layer name, Box)

    def layer(self, name):
        l, d = tech.GDS_LAYERS[name]
        return self.layout.layer(l, d)

    def rect(self, layer, x0, y0, x1, y1):
        box = kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.layer(layer)).insert(box)
        return box

    def pin(self, net, layer, x0, y0, x1, y1):
        """A pin: drawn shape, pin shape and the label on both the pin
        layer (Magic takes ports from it) and the text layer (the kit
        KLayout LVS attaches labels from x/25)."""
        box = self.rect(layer, x0, y0, x1, y1)
        self.rect(layer + ".pin", x0, y0, x1, y1)
        c = box.center()
        for lyr in (layer + ".pin", layer + ".text"):
            self.cell.shapes(self.layer(lyr)).insert(kdb.Text(net, kdb.Trans(c)))
        self.pins.append((net, layer, box))


def contact_count(span):
    """How many contacts fit in a span of Activ/GatPoly (with enclosure)."""
    usable = span - 2 * R["Cont.enc"]
    return max(1, (usable + R["Cont.space"]) // CONT_PITCH)


def cont_column(cv, x, y0, y1):
    """Contacts centred on x along [y0, y1] (the Activ span), with an M1
    strip over them; returns the M1 box."""
    n = contact_count(y1 - y0)
    total = n * CONT + (n - 1) * R["Cont.space"]
    yc = y0 + (y1 - y0 - total) // 2
    for i in range(n):
        yy = yc + i * CONT_PITCH
        cv.rect("Cont", x - CONT // 2, yy, x + CONT // 2, yy + CONT)
    m = R["Cont.m1_enc"]
    return cv.rect("Metal1", x - CONT // 2, yc - m, x + CONT // 2, yc + total + m)


def cont_row(cv, x0, x1, y):
    """Contacts centred on y along [x0, x1] (a poly or Activ span), M1 over."""
    n = contact_count(x1 - x0)
    total = n * CONT + (n - 1) * R["Cont.space"]
    xc = x0 + (x1 - x0 - total) // 2
    for i in range(n):
        xx = xc + i * CONT_PITCH
        cv.rect("Cont", xx, y - CONT // 2, xx + CONT, y + CONT // 2)
    m = R["Cont.m1_enc"]
    return cv.rect("Metal1", xc - m, y - CONT // 2, xc + total + m, y + CONT // 2)


def via1(cv, x, y, m1_h=0, m2_h=0):
    """Via1 with Metal1 and Metal2 pads (0.05 enclosure on all sides).
    m1_h / m2_h stretch a pad vertically where it stands alone and would
    be under the minimum area (M1 0.09, M2 0.144 um2)."""
    h = VIA // 2
    e = R["Via1.enc"]
    cv.rect("Via1", x - h, y - h, x + h, y + h)
    m1 = max(m1_h, VIA + 2 * e) // 2
    m2 = max(m2_h, VIA + 2 * e) // 2
    cv.rect("Metal1", x - h - e, y - m1, x + h + e, y + m1)
    # Metal2 is routed vertically: its pad is only as wide as a wire
    # (Via1.enclosed_by(Metal2) is (0.005, 0.05)), so pads on adjacent
    # tracks keep their space.
    cv.rect("Metal2", x - M2_W // 2, y - m2, x + M2_W // 2, y + m2)


def via2(cv, x, y):
    """Via2 joining a vertical Metal2 wire to a horizontal Metal3 one: each
    pad is a wire's width across and 0.05 beyond the via along the wire."""
    h = VIA // 2
    e = R["Via2.enc"]
    cv.rect("Via2", x - h, y - h, x + h, y + h)
    cv.rect("Metal2", x - M2_W // 2, y - h - e, x + M2_W // 2, y + h + e)
    cv.rect("Metal3", x - h - e, y - M2_W // 2, x + h + e, y + M2_W // 2)


def poly_contact(cv, x, y):
    """A GatPoly pad with one contact and its M1 pad, centred on (x, y)."""
    e = R["Cont.enc"]
    h = CONT // 2
    cv.rect("GatPoly", x - h - e, y - h - e, x + h + e, y + h + e)
    cv.rect("Cont", x - h, y - h, x + h, y + h)
    m = R["Cont.m1_enc"]
    cv.rect("Metal1", x - h, y - h - m, x + h, y + h + m)


def rppd(cv, x0, y0, w, l):
    """Vertical rppd: body [x0, x0+w] x [y0, y0+l]; contacted heads below
    and above. Returns (bottom M1 box, top M1 box)."""
    head = R["Rppd.head"]
    cv.rect("GatPoly", x0, y0 - head, x0 + w, y0 + l + head)
    sal = R["SalBlock.poly_space"]
    cv.rect("SalBlock", x0 - sal, y0, x0 + w + sal, y0 + l)
    cv.rect("PolyRes", x0, y0, x0 + w, y0 + l)
    enc = R["Rppd.EXT_enc"]
    cv.rect("pSD", x0 - enc, y0 - head - enc, x0 + w + enc, y0 + l + head + enc)
    cv.rect("EXTBlock", x0 - sal, y0 - head - enc, x0 + w + sal, y0 + l + head + enc)
    # Contacts sit 0.2 um from the body (SalBlock-to-Cont space).
    yb = y0 - sal - CONT // 2
    yt = y0 + l + sal + CONT // 2
    return cont_row(cv, x0, x0 + w, yb), cont_row(cv, x0, x0 + w, yt)


def row_plan(x0, l, pattern):
    """Where MosRow puts a pattern's columns and gates (nothing drawn):
    ([(x, net)] contact centres, [(x0, x1, net)] gates, right end)."""
    contacts, gates = [], []
    x = x0
    prev = None
    for item in pattern:
        kind, net = item.split(":", 1)
        if kind == "c":
            if prev == "g":
                x += R["Cont.gate_space"]
            elif prev is None:
                x += R["Cont.enc"]
            contacts.append((x + CONT // 2, net))
            x += CONT
        else:
            if prev == "c":
                x += R["Cont.gate_space"]
            elif prev == "g":
                x += R["GatPoly.space"]
            elif prev is None:
                x += R["Activ.ext_gate"]
            gates.append((x, x + l, net))
            x += l
        prev = kind
    x += R["Cont.enc"] if prev == "c" else R["Activ.ext_gate"]
    return contacts, gates, x


class MosRow:
    """A horizontal row of sg13_lv_nmos gates on one Activ strip.

    `pattern` is a list of items left to right: "c:NET" is a contacted
    diffusion column, "g:NET" a gate of that gate net; two gates with no
    contact between them share an uncontacted diffusion (series stack).
    Records x of every contact column and gate for the caller's wiring.
    """

    def __init__(self, cv, x0, y0, w, l, pattern):
        self.y0, self.y1 = y0, y0 + w
        self.contacts, self.gates, x = row_plan(x0, l, pattern)
        self.x0, self.x1 = x0, x
        cv.rect("Activ", x0, self.y0, x, self.y1)
        ext = R["Gat.ext"]
        for g0, g1, _ in self.gates:
            cv.rect("GatPoly", g0, self.y0 - ext, g1, self.y1 + ext)
        self.m1 = [cont_column(cv, xc, self.y0, self.y1) for xc, _ in self.contacts]

    def contacts_of(self, net):
        return [x for x, n in self.contacts if n == net]
