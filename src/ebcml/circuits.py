"""Each cell as a PDKMaster circuit built from cells.py/tech.py parameters.

This is a second, independent description of every cell (it never reads the
CDL), so that checks.invariants can compare the hand-written CDL with it.

PDKMaster facts this relies on (c4m-pdk-ihpsg13g2 0.1.3, pdkmaster 0.12.1):
- sg13g2_lv_nmos (and sg13g2_lv_pmos) ports: sourcedrain1, sourcedrain2, gate, bulk; params w
  (total width, no finger count), l.
- Rppd ports: port1, port2 only (the kit's rppd has a third, bulk, terminal:
  PDKMaster cannot express it, so it is checked on the CDL alone); params
  width, length.
- instantiate() does not check sizes against the rules and new_net() accepts
  a duplicate name: _Builder guards against the latter.
"""
from c4m.pdk import ihpsg13g2 as p

from . import cells, tech

NMOS = "sg13g2_lv_nmos"
PMOS = "sg13g2_lv_pmos"
RPPD = "Rppd"


class _Builder:
    """Collects instance ports per net, then makes each net once."""

    def __init__(self, name):
        self.circuit = p.cktfab.new_circuit(name=name)
        self.ports = list(cells.pins(name))
        self.conn = {net: [] for net in self.ports}

    def nmos(self, name, d, g, s, w, l, prim=NMOS, bulk="VSS"):
        inst = self.circuit.instantiate(p.tech.primitives[prim], name=name,
                                        w=w, l=l)
        for port, net in (("sourcedrain1", d), ("gate", g),
                          ("sourcedrain2", s), ("bulk", bulk)):
            self.conn.setdefault(net, []).append(inst.ports[port])

    def pmos(self, name, d, g, s, w, l):
        """sg13g2_lv_pmos, its bulk (the NWell) on VDD."""
        self.nmos(name, d, g, s, w, l, prim=PMOS, bulk="VDD")

    def rppd(self, name, n1, n2, width, length):
        inst = self.circuit.instantiate(p.tech.primitives[RPPD], name=name,
                                        width=width, length=length)
        for port, net in (("port1", n1), ("port2", n2)):
            self.conn.setdefault(net, []).append(inst.ports[port])

    def done(self):
        for net, childports in self.conn.items():
            self.circuit.new_net(name=net, external=net in self.ports,
                                 childports=childports)
        return self.circuit


def _cml(b, c):
    """The gate's blocks (cells.py), each a pair steering its source current
    into its two drains, on the two-device tail, into two rppd loads."""
    u = c["units"]
    (z_p, z_n), = c["outputs"]
    load_w, load_l = c["load"]
    top = "VL" if c["cm_shift"] else "VDD"
    if c["cm_rppd"]:
        b.rppd("RCM", "VDD", "VL", *c["cm_rppd"])
    # Each load is two parallel rppd of half width (laid out P N N P).
    for k in (1, 2):
        b.rppd(f"RLP{k}", z_p, top, load_w / 2, load_l)
        b.rppd(f"RLN{k}", z_n, top, load_w / 2, load_l)
    for i, (pin, source, d_p, d_n) in enumerate(c["blocks"]):
        w = c["block_w"][i]
        b.nmos(f"M{i}{pin}P", d_p, f"{pin}_P", source, w, tech.L_MIN)
        b.nmos(f"M{i}{pin}N", d_n, f"{pin}_N", source, w, tech.L_MIN)
    _tail(b, "T", "TS", "MT", u)


def _follower(b, c):
    """Two NMOS followers from VDD, each on its own two-device tail."""
    (a_p, a_n), = c["inputs"]
    (z_p, z_n), = c["outputs"]
    for a, z, side in ((a_p, z_p, "P"), (a_n, z_n, "N")):
        b.nmos(f"MF{side}", "VDD", a, z, tech.FOLLOWER_W, tech.L_MIN)
        _tail(b, z, f"TS{side}", f"MT{side}", c["units"] // 2)


def _tail(b, top, mid, prefix, units):
    w = tech.TAIL_W_PER_UNIT * units
    b.nmos(prefix + "1", top, "VBN", mid, w, tech.TAIL_L)
    b.nmos(prefix + "2", mid, "VBN", "VSS", w, tech.TAIL_L)


def _bias(b, c):
    """Diode-connected tail copy fed from VDD by a string of rppd segments."""
    nodes = (["VDD"] + [f"B{i}" for i in range(1, tech.BIAS_SEGMENTS)]
             + ["VBN"])
    for i in range(tech.BIAS_SEGMENTS):
        b.rppd(f"RB{i + 1}", nodes[i], nodes[i + 1],
               tech.BIAS_SEG_W, tech.BIAS_SEG_L)
    _tail(b, "VBN", "BS", "MB", c["units"])


def _chain(b, prefix, a, z, n, w, l, mid):
    """n rppd segments in series from net a to net z (inner nets mid1..)."""
    nodes = [a] + [f"{mid}{i}" for i in range(1, n)] + [z]
    for i in range(n):
        b.rppd(f"{prefix}{i + 1}", nodes[i], nodes[i + 1], w, l)


def _rbias(b, c):
    """The replica bias (tech.RBIAS_*): V_GS reference (R1, M1, M2, R_s)
    and VREF (R_ref); the replica half buffer; the OTA; MPX into the
    diode-connected tail copy (VBN); MCC, a PMOS capacitor to VDD."""
    t = tech
    _chain(b, "R1", "VDD", "A", t.RBIAS_R1_SEGMENTS, *t.RBIAS_SEG, "AR")
    _chain(b, "RS", "B", "VSS", t.RBIAS_RS_SEGMENTS, *t.RBIAS_SEG, "S")
    _chain(b, "RF", "VDD", "VREF", t.RBIAS_RREF_SEGMENTS, *t.RBIAS_SEG, "F")
    _chain(b, "RP", "VDD", "ZR", t.RBIAS_LOAD_SEGMENTS, *t.RBIAS_LOAD_SEG, "P")
    b.nmos("M1", "A", "B", "VSS", *t.RBIAS_M1[:2])
    b.nmos("M2", "VREF", "A", "B", *t.RBIAS_M2[:2])
    b.nmos("MR", "ZR", "VDD", "TR", *t.RBIAS_ON[:2])
    b.nmos("MRT1", "TR", "VBN", "TRS", *t.RBIAS_TAIL[:2])
    b.nmos("MRT2", "TRS", "VBN", "VSS", *t.RBIAS_TAIL[:2])
    b.nmos("MA1", "X", "VREF", "CS", *t.RBIAS_OTA_IN[:2])
    b.nmos("MA2", "G", "ZR", "CS", *t.RBIAS_OTA_IN[:2])
    b.pmos("MA3", "X", "X", "VDD", *t.RBIAS_OTA_LOAD[:2])
    b.pmos("MA4", "G", "X", "VDD", *t.RBIAS_OTA_LOAD[:2])
    b.nmos("MA5", "CS", "B", "VSS", *t.RBIAS_OTA_TAIL[:2])
    b.pmos("MPX", "VBN", "G", "VDD", *t.RBIAS_MPX[:2])
    b.nmos("MC1", "VBN", "VBN", "CPS", *t.RBIAS_TAIL[:2])
    b.nmos("MC2", "CPS", "VBN", "VSS", *t.RBIAS_TAIL[:2])
    b.pmos("MCC", "VDD", "G", "VDD", *t.RBIAS_MCC[:2])


def _term(b, c):
    (a_p, a_n), = c["inputs"]
    for k in (1, 2):
        b.rppd(f"RTP{k}", a_p, "VDD", tech.TERM_W / 2, tech.TERM_L)
        b.rppd(f"RTN{k}", a_n, "VDD", tech.TERM_W / 2, tech.TERM_L)


_FAMILIES = {"cml": _cml, "follower": _follower, "bias": _bias, "term": _term,
             "tap": None, "fill": None}      # tap, fill: ports only


def circuit(name):
    """The PDKMaster circuit of cell `name` (cells.UnknownCell if unknown)."""
    c = cells.cell(name)
    if c["family"] not in _FAMILIES:
        raise ValueError(f"{name}: no circuit for family {c['family']!r}")
    b = _Builder(name)
    make = _rbias if c.get("replica") else _FAMILIES[c["family"]]
    if make:
        make(b, c)
    return b.done()


def ports(name):
    """External net names of the circuit."""
    return [n.name for n in circuit(name).nets if n.external]


def _size(x):
    return round(float(x), 6)


def devices_of(ckt):
    """[(kind, {terminal: net}, {"w", "l"})] read back from a circuit.

    nmos terminals d, g, s, b; rppd terminals p1, p2 (no bulk, see above).
    """
    net_of = {}
    for net in ckt.nets:
        for cp in net.childports:
            net_of[(cp.inst.name, cp.name)] = net.name
    out = []
    for inst in ckt.instances:
        pins = {port: net_of.get((inst.name, port)) for port in inst.ports.keys()}
        if inst.prim.name in (NMOS, PMOS):
            out.append(("nmos" if inst.prim.name == NMOS else "pmos", {"d": pins["sourcedrain1"], "g": pins["gate"],
                                 "s": pins["sourcedrain2"], "b": pins["bulk"]},
                        {"w": _size(inst.params["w"]),
                         "l": _size(inst.params["l"])}))
        elif inst.prim.name == RPPD:
            out.append(("rppd", {"p1": pins["port1"], "p2": pins["port2"]},
                        {"w": _size(inst.params["width"]),
                         "l": _size(inst.params["length"])}))
        else:
            raise ValueError(f"{ckt.name}: instance {inst.name} is a "
                             f"{inst.prim.name}, not {NMOS}, {PMOS} or {RPPD}")
    return out


def devices(name):
    return devices_of(circuit(name))
