"""Structural invariants of the cell CDLs (the LVS reference).

check(name) parses cdl/<name>.cdl and returns a list of faults, each a
string "<cell>: <what>"; an empty list is a pass. Two kinds of checks:
- the CDL equals the independent PDKMaster description (circuits.py):
  same ports, device kinds and sizes, and connectivity up to renaming of
  internal nets;
- the CML rules: fully differential loads, a two-device tail on VBN,
  switching pairs, series levels, only sg13_lv_nmos and rppd (the replica
  bias also sg13_lv_pmos: its own rules, _check_rbias).
Malformed CDL raises netlist.NetlistError; an unknown cell cells.UnknownCell.
"""
from collections import Counter
from itertools import permutations, product

from .. import cells, circuits, netlist, tech

NMOS_MODEL = "sg13_lv_nmos"
PMOS_MODEL = "sg13_lv_pmos"        # the replica bias only (cells.py "replica")
RPPD_MODEL = "rppd"
_KIND = {NMOS_MODEL: "nmos", PMOS_MODEL: "pmos", RPPD_MODEL: "rppd"}
# The replica bias's MOS: (w, l, fingers) of each CDL device (tech.py).
RBIAS_MOS = {"M1": tech.RBIAS_M1, "M2": tech.RBIAS_M2, "MR": tech.RBIAS_ON,
             "MRT1": tech.RBIAS_TAIL, "MRT2": tech.RBIAS_TAIL,
             "MC1": tech.RBIAS_TAIL, "MC2": tech.RBIAS_TAIL,
             "MA1": tech.RBIAS_OTA_IN, "MA2": tech.RBIAS_OTA_IN,
             "MA3": tech.RBIAS_OTA_LOAD, "MA4": tech.RBIAS_OTA_LOAD,
             "MA5": tech.RBIAS_OTA_TAIL, "MPX": tech.RBIAS_MPX, "MCC": tech.RBIAS_MCC}
RAILS = ("VDD", "VSS", "VBN")


def _um(x):
    return round(x * 1e6, 6) if isinstance(x, float) else x


def cdl_devices(sub):
    """CDL devices in the form of circuits.devices(): (kind, terms, size).

    The rppd bulk is left out (PDKMaster's Rppd has none); _check_types
    checks it on the CDL.
    """
    out = []
    for d in sub.devices:
        kind = _KIND.get(d.model, d.model)
        size = {"w": _um(d.params.get("w")), "l": _um(d.params.get("l"))}
        if d.name[0].upper() == "M":
            terms = dict(zip("dgsb", d.nodes))
        else:
            terms = {"p1": d.nodes[0], "p2": d.nodes[1]}
        out.append((kind, terms, size))
    return out


# --------------------------------------------------------------------------
# CDL vs PDKMaster circuit

def _key(dev, rename=lambda n: n):
    """A device with source/drain and resistor ends unordered."""
    kind, t, s = dev
    if "g" in t:
        return (kind, s["w"], s["l"], rename(t["g"]),
                frozenset((rename(t["d"]), rename(t["s"]))), rename(t["b"]))
    return (kind, s["w"], s["l"], frozenset((rename(t["p1"]), rename(t["p2"]))))


def _nets(devs):
    return {n for _, t, _ in devs for n in t.values()}


def _signature(devs, net):
    """How a net is used (device kind, size, terminal role): renaming-proof."""
    sig = []
    for kind, t, s in devs:
        for role, n in t.items():
            if n == net:
                role = {"d": "sd", "s": "sd", "p1": "r", "p2": "r"}.get(role, role)
                sig.append((kind, s["w"], s["l"], role))
    return tuple(sorted(sig))


def _refined(devs, ports, rounds):
    """Each net's signature refined `rounds` times by its neighbours' (the
    nets on the same devices, with their roles): renaming-proof like the
    signature, but it tells apart the inner nets of rppd chains (the
    replica bias has chains of 8-10 equal segments: 24 nets of one
    signature, too many to permute)."""
    role = {"d": "sd", "s": "sd", "p1": "r", "p2": "r"}
    col = {n: hash((n,) if n in ports else _signature(devs, n)) for n in _nets(devs)}
    for _ in range(rounds):
        col = {n: hash((col[n], tuple(sorted(
            (kind, s["w"], s["l"], role.get(r, r),
             tuple(sorted((role.get(r2, r2), col[m]) for r2, m in t.items() if r2 != r)))
            for kind, t, s in devs for r, m in t.items() if m == n))))
               for n in col}
    return col


def same_connectivity(a, b, ports):
    """True if device lists a and b are equal up to renaming internal nets.

    Port nets are fixed; internal nets are matched only to nets of equal
    signature (refined by their neighbours'), then every remaining
    permutation is tried (cells are small).
    """
    target = Counter(_key(d) for d in b)
    a_int = sorted(_nets(a) - set(ports))
    b_int = sorted(_nets(b) - set(ports))
    if len(a_int) != len(b_int):
        return False
    rounds = len(a_int)
    col_a, col_b = _refined(a, ports, rounds), _refined(b, ports, rounds)
    classes = {}
    for n in a_int:
        classes.setdefault(col_a[n], ([], []))[0].append(n)
    for n in b_int:
        sig = col_b[n]
        if sig not in classes:
            return False
        classes[sig][1].append(n)
    if any(len(x) != len(y) for x, y in classes.values()):
        return False
    groups = list(classes.values())
    for choice in product(*(permutations(y) for _, y in groups)):
        mapping = {n: m for (x, _), ys in zip(groups, choice)
                   for n, m in zip(x, ys)}
        if Counter(_key(d, lambda n: mapping.get(n, n)) for d in a) == target:
            return True
    return False


def _size_text(kind, w, l):
    return f"{kind} w={w} l={l}"


def _check_against_circuit(name, sub):
    faults = []
    want_ports = circuits.ports(name)
    if sub.ports != want_ports:
        faults.append(f"{name}: CDL ports {' '.join(sub.ports)} differ from "
                      f"the circuit's {' '.join(want_ports)}")
    got, want = cdl_devices(sub), circuits.devices(name)
    sizes = lambda devs: Counter((k, s["w"], s["l"]) for k, _, s in devs)
    extra = sizes(got) - sizes(want)
    missing = sizes(want) - sizes(got)
    if extra or missing:
        text = lambda c: ", ".join(f"{n} x {_size_text(*k)}" for k, n in c.items()) or "none"
        faults.append(f"{name}: device kinds/sizes differ from the PDKMaster "
                      f"circuit: CDL extra {text(extra)}; CDL missing {text(missing)}")
    elif not same_connectivity(got, want, want_ports):
        faults.append(f"{name}: connectivity differs from the PDKMaster "
                      f"circuit (same devices, nets not equal up to renaming)")
    return faults


# --------------------------------------------------------------------------
# CML rules

def _sd(d):
    return (d.nodes[0], d.nodes[2])


def _other(pair, net):
    a, b = pair
    return b if a == net else a


def _rppd_between(rs, a, b):
    return [r for r in rs if {r.nodes[0], r.nodes[1]} == {a, b}]


def _size(d):
    return (_um(d.params["w"]), _um(d.params["l"]))


def _check_types(name, sub):
    """Only sg13_lv_nmos and rppd (and sg13_lv_pmos, bulk on VDD, in the
    replica bias); rppd bulk on VSS; fingers of W_FINGER (the replica
    bias: each device's finger count of tech.RBIAS_*)."""
    faults = []
    replica = cells.cell(name).get("replica")
    for d in sub.devices:
        if replica and d.model in (NMOS_MODEL, PMOS_MODEL):
            ng = d.params.get("ng")
            want = RBIAS_MOS.get(d.name)
            if want is None or ng != want[2]:
                faults.append(f"{name}: {d.name} ng={ng}, not the "
                              f"{want[2] if want else 'no'} fingers of tech.RBIAS_*")
            if d.model == PMOS_MODEL and d.nodes[3] != "VDD":
                faults.append(f"{name}: PMOS {d.name} bulk {d.nodes[3]}, not VDD")
            continue
        if d.model not in _KIND or d.model == PMOS_MODEL:
            what = "a PMOS" if "pmos" in d.model.lower() else "not allowed"
            faults.append(f"{name}: device {d.name} is {d.model} ({what}): "
                          f"only {NMOS_MODEL} and {RPPD_MODEL} are allowed")
        elif d.model == RPPD_MODEL:
            bulk = d.nodes[2] if len(d.nodes) == 3 else None
            if bulk != "VSS":
                faults.append(f"{name}: rppd {d.name} third terminal is "
                              f"{bulk or 'missing'}, not VSS")
        else:
            # Every finger is its block's finger width (cells.finger_w:
            # W_FINGER but a fast D latch's hold pair), a tail finger (gate
            # on VBN) TAIL_FINGER_W (the layout generators draw so).
            ng = d.params.get("ng")
            c = cells.cell(name)
            wf = (tech.TAIL_FINGER_W if d.nodes[1] == "VBN" else
                  cells.finger_w(name, d.nodes[1]) if c.get("blocks") else
                  tech.W_FINGER)
            if not isinstance(ng, float) or abs(ng * wf - _um(d.params["w"])) > 1e-6:
                faults.append(f"{name}: {d.name} w={_um(d.params['w']):g}u "
                              f"with ng={ng} is not ng x {wf:g}u (finger width)")
    return faults


def partner(gate, pin_pairs):
    """The N net of a P net and back: a pin pair, or internal X_P/X_N."""
    for p_, n_ in pin_pairs:
        if gate == p_:
            return n_
        if gate == n_:
            return p_
    for a, b in (("_P", "_N"), ("_N", "_P")):
        if gate.endswith(a):
            return gate[:-2] + b
    return None


def _check_tail(name, nmos):
    """The tail: VSS -> bottom -> mid -> top -> T, both gates on VBN.

    Returns (faults, tail devices, T or None).
    """
    bottoms = [d for d in nmos if "VSS" in _sd(d)]
    if len(bottoms) != 1:
        return ([f"{name}: tail: expected one device from VSS, found "
                 f"{len(bottoms)} ({', '.join(d.name for d in bottoms)})"], [], None)
    bottom = bottoms[0]
    mid = _other(_sd(bottom), "VSS")
    uppers = [d for d in nmos if d is not bottom and mid in _sd(d)]
    if mid in RAILS or len(uppers) != 1:
        return ([f"{name}: tail of one device: {bottom.name} from VSS feeds "
                 f"{len(uppers)} devices at {mid}, expected two stacked tail "
                 f"devices VSS->TS->T"], [bottom], None)
    top = uppers[0]
    faults = [f"{name}: tail device {d.name} gate on {d.nodes[1]}, not VBN"
              for d in (bottom, top) if d.nodes[1] != "VBN"]
    return faults, [bottom, top], _other(_sd(top), mid)


def _longest_to_output(t_net, switching, outputs):
    """Most switching devices on a simple path from T to an output.

    A path ends at the first output (current leaves through its load there)
    and never runs through a rail. Not the BFS depth: a short path to an
    output must not hide a longer stack next to it.
    """
    best = 0

    def walk(net, used, seen):
        nonlocal best
        for d in switching:
            if d.name in used or net not in _sd(d):
                continue
            far = _other(_sd(d), net)
            if far in seen or far in ("VDD", "VSS"):
                continue
            if far in outputs:
                best = max(best, len(used) + 1)
            else:
                walk(far, used | {d.name}, seen | {far})

    walk(t_net, frozenset(), {t_net})
    return best


def _check_logic(name, sub, c):
    faults = []
    nmos = [d for d in sub.devices if d.model == NMOS_MODEL]
    rs = [d for d in sub.devices if d.model == RPPD_MODEL]
    outputs = [p_ for pair in c["outputs"] for p_ in pair]

    # Fully differential: both outputs, one equal rppd load each, from VDD
    # or (a level-shifting cell) from VL, which one rppd ties to VDD.
    load_top = "VL" if c.get("cm_shift") else "VDD"
    if load_top == "VL":
        cm = _rppd_between(rs, "VL", "VDD")
        others = [d for d in sub.devices if "VL" in d.nodes[:3] and d not in cm]
        stray = [d.name for d in others
                 if d.model != RPPD_MODEL or not set(d.nodes[:2]) & set(outputs)]
        if len(cm) != 1 or stray or not others:
            faults.append(f"{name}: VL must hang from VDD by exactly one rppd "
                          f"and feed only the output loads (found {len(cm)} rppd "
                          f"to VDD; other devices on VL: {stray or 'none'})")
    loads = {}
    for pin in outputs:
        if pin not in sub.ports:
            faults.append(f"{name}: output pin {pin} missing: not fully "
                          f"differential")
        found = _rppd_between(rs, pin, load_top)
        if not found:
            faults.append(f"{name}: output {pin} has no rppd load to "
                          f"{load_top} (single-ended or not fully differential)")
        else:
            loads[pin] = found
    # A load may be drawn as parallel rppd halves (common centroid): both
    # sides must have the same set of sizes.
    for p_, n_ in c["outputs"]:
        if p_ in loads and n_ in loads:
            sp = sorted(_size(d) for d in loads[p_])
            sn = sorted(_size(d) for d in loads[n_])
            if sp != sn:
                faults.append(f"{name}: unequal loads on {p_} (w/l {sp}) and "
                              f"{n_} (w/l {sn})")

    tail_faults, tail, t_net = _check_tail(name, nmos)
    faults += tail_faults
    if t_net is None:
        return faults
    switching = [d for d in nmos if d not in tail]
    for d in switching:
        if d.nodes[1] in RAILS or d.nodes[1] == t_net:
            faults.append(f"{name}: switching device {d.name} gate on "
                          f"{d.nodes[1]}: must be an input pin or internal node")

    # Depth of every net from T through switching devices; the outputs end
    # a path (the current leaves through the loads), so a path never runs
    # on through an output. A device's source is its end that is not an
    # output, and of two internal ends the one nearer T.
    depth, frontier = {t_net: 0}, [t_net]
    while frontier:
        nxt = []
        for net in frontier:
            for d in switching:
                if net in _sd(d):
                    far = _other(_sd(d), net)
                    # A rail is never a source: it ends a path, no depth.
                    if far not in depth and far not in ("VDD", "VSS"):
                        depth[far] = depth[net] + 1
                        if far not in outputs:
                            nxt.append(far)
        frontier = nxt
    source = {}
    for d in switching:
        a, b = _sd(d)
        if a not in depth and b not in depth:
            faults.append(f"{name}: switching device {d.name} is not "
                          f"connected to the tail node {t_net}")
        elif a in outputs and b in outputs:
            faults.append(f"{name}: switching device {d.name} joins the two "
                          f"outputs: no defined source")
        elif a in outputs or b in outputs:
            source[d.name] = b if a in outputs else a
        elif depth.get(a) == depth.get(b):
            faults.append(f"{name}: switching device {d.name} has both ends "
                          f"at the same depth from {t_net}: no defined source")
        else:
            source[d.name] = a if depth.get(a, 1e9) < depth.get(b, 1e9) else b

    for pin in outputs:
        if pin not in depth:
            faults.append(f"{name}: output {pin} is not driven by any "
                          f"switching device from {t_net}")
    levels = _longest_to_output(t_net, switching, set(outputs))
    if levels > tech.MAX_SERIES_LEVELS:
        faults.append(f"{name}: {levels} series switching levels from "
                      f"{t_net} to the loads, more than tech.MAX_SERIES_LEVELS"
                      f"={tech.MAX_SERIES_LEVELS}")
    if levels != c["levels"]:
        faults.append(f"{name}: {levels} series switching levels, but "
                      f"cells.CELLS says {c['levels']}")

    # Pairs: on each source node, devices pair up by P/N gates, equal W/L.
    pin_pairs = c["inputs"] + c["outputs"]
    unpaired = [d for d in switching if d.name in source]
    while unpaired:
        d = unpaired.pop(0)
        want = partner(d.nodes[1], pin_pairs)
        mates = [m for m in unpaired if source[m.name] == source[d.name]
                 and m.nodes[1] == want]
        if not mates:
            faults.append(f"{name}: switching device {d.name} (gate "
                          f"{d.nodes[1]}, source {source[d.name]}) has no pair "
                          f"partner with gate {want} on the same source")
            continue
        mate = mates[0]
        unpaired.remove(mate)
        if _size(d) != _size(mate):
            faults.append(f"{name}: pair {d.name}/{mate.name} unequal: w/l "
                          f"{_size(d)} vs {_size(mate)}")
    return faults


def _check_bias(name, sub):
    faults = []
    nmos = [d for d in sub.devices if d.model == NMOS_MODEL]
    rs = [d for d in sub.devices if d.model == RPPD_MODEL]
    bottoms = [d for d in nmos if "VSS" in _sd(d)]
    if len(nmos) != 2 or len(bottoms) != 1:
        faults.append(f"{name}: bias: expected two stacked nmos (one from "
                      f"VSS), found {len(nmos)} ({len(bottoms)} from VSS)")
    else:
        bottom = bottoms[0]
        top = next(d for d in nmos if d is not bottom)
        mid = _other(_sd(bottom), "VSS")
        if mid in RAILS or mid not in _sd(top):
            faults.append(f"{name}: bias: {top.name} is not stacked on "
                          f"{bottom.name} (node {mid})")
        elif _other(_sd(top), mid) != "VBN":
            faults.append(f"{name}: bias: top device {top.name} drain on "
                          f"{_other(_sd(top), mid)}, not VBN (not diode-connected)")
        for d in (bottom, top):
            if d.nodes[1] != "VBN":
                faults.append(f"{name}: bias device {d.name} gate on "
                              f"{d.nodes[1]}, not VBN")
    # VBN fed from VDD through rppd only.
    reached, frontier = {"VDD"}, ["VDD"]
    while frontier:
        net = frontier.pop()
        for r in rs:
            if net in r.nodes[:2]:
                far = _other(r.nodes[:2], net)
                if far not in reached and far != "VSS":
                    reached.add(far)
                    if far != "VBN":
                        frontier.append(far)
    if "VBN" not in reached:
        faults.append(f"{name}: bias: no rppd path from VDD to VBN")
    return faults


def _rppd_chain(rs, start, stop):
    """The rppd segments of the one unbranched rppd path from net `start`
    to net `stop` (None if there is none)."""
    for first in [r for r in rs if start in r.nodes[:2]]:
        path, net = [first], _other(first.nodes[:2], start)
        while net != stop and net not in RAILS:
            nxt = [r for r in rs if net in r.nodes[:2] and r is not path[-1]]
            if len(nxt) != 1:
                break
            path.append(nxt[0])
            net = _other(nxt[0].nodes[:2], net)
        if net == stop:
            return path
    return None


def _check_rbias(name, sub):
    """The replica bias: VBN a diode-connected copy of the replica's tail
    (two stacked devices of one size, fed by a PMOS from VDD whose gate is
    the OTA output); the replica (on device gate at VDD, on its own two
    stacked tail devices at VBN, load a chain of RBIAS_LOAD_SEGMENTS
    segments from VDD); the OTA's pair: the replica's output on the device
    whose drain is the OTA output (negative feedback), VREF on the other,
    VREF a chain of RBIAS_RREF_SEGMENTS segments from VDD."""
    f = []
    nmos = [d for d in sub.devices if d.model == NMOS_MODEL]
    pmos = [d for d in sub.devices if d.model == PMOS_MODEL]
    rs = [d for d in sub.devices if d.model == RPPD_MODEL]

    def stack(top):
        """[upper, lower] devices from `top` down to VSS, gates on VBN."""
        up = [d for d in nmos if top in _sd(d) and d.nodes[1] == "VBN"]
        if len(up) != 1:
            return None
        mid = _other(_sd(up[0]), top)
        lo = [d for d in nmos if d is not up[0] and mid in _sd(d)
              and "VSS" in _sd(d) and d.nodes[1] == "VBN"]
        return [up[0], lo[0]] if mid not in RAILS and len(lo) == 1 else None

    copy = stack("VBN")
    if copy is None:
        f.append(f"{name}: rbias: VBN is not a diode-connected two-device stack")
    src = [d for d in pmos if "VBN" in _sd(d) and "VDD" in _sd(d)]
    if len(src) != 1:
        f.append(f"{name}: rbias: VBN has {len(src)} PMOS sources from VDD, not one")
        return f
    g = src[0].nodes[1]
    pair = [d for d in nmos if g in _sd(d) and d.nodes[1] not in RAILS]
    if len(pair) != 1:
        f.append(f"{name}: rbias: the OTA output {g} (MPX's gate) is the drain "
                 f"of {len(pair)} NMOS, not one")
        return f
    zr = pair[0].nodes[1]
    cs = _other(_sd(pair[0]), g)
    other = [d for d in nmos if cs in _sd(d) and d is not pair[0] and "VSS" not in _sd(d)]
    vref = other[0].nodes[1] if len(other) == 1 else None
    on = [d for d in nmos if zr in _sd(d) and d.nodes[1] == "VDD"]
    if len(on) != 1:
        f.append(f"{name}: rbias: the OTA input {zr} on the output side is not "
                 f"the replica (no on device with its gate at VDD)")
        return f
    tail = stack(_other(_sd(on[0]), zr))
    if tail is None or copy is None:
        f.append(f"{name}: rbias: the replica's on device is not on a "
                 f"two-device tail at VBN")
    elif {_size(d) for d in tail + copy} != {tuple(tech.RBIAS_TAIL[:2])}:
        f.append(f"{name}: rbias: replica tail and VBN copy are not all "
                 f"{tech.RBIAS_TAIL[:2]}: {[_size(d) for d in tail + copy]}")
    load = _rppd_chain(rs, "VDD", zr)
    if load is None or len(load) != tech.RBIAS_LOAD_SEGMENTS or \
            {_size(r) for r in load} != {tuple(tech.RBIAS_LOAD_SEG)}:
        f.append(f"{name}: rbias: the replica load is not {tech.RBIAS_LOAD_SEGMENTS} "
                 f"segments {tech.RBIAS_LOAD_SEG} from VDD to {zr}")
    ref = _rppd_chain(rs, "VDD", vref) if vref else None
    if ref is None or len(ref) != tech.RBIAS_RREF_SEGMENTS:
        f.append(f"{name}: rbias: the OTA's other input {vref} is not VREF "
                 f"({tech.RBIAS_RREF_SEGMENTS} rppd segments from VDD)")
    return f


def _check_term(name, sub, c):
    faults = []
    rs = [d for d in sub.devices if d.model == RPPD_MODEL]
    found = {}
    for pin in [p_ for pair in c["inputs"] for p_ in pair]:
        rr = _rppd_between(rs, pin, "VDD")
        if not rr:
            faults.append(f"{name}: term: pin {pin} has no rppd to VDD")
        else:
            found[pin] = sorted(_size(d) for d in rr)
    for p_, n_ in c["inputs"]:
        if p_ in found and n_ in found and found[p_] != found[n_]:
            faults.append(f"{name}: term: unequal rppd on {p_} {found[p_]} "
                          f"and {n_} {found[n_]}")
    return faults


def _check_follower(name, sub, c):
    """Two equal NMOS followers (drain VDD, gate an input pin, source an
    output pin), each output on its own two-device tail at VBN; no rppd."""
    faults = []
    nmos = [d for d in sub.devices if d.model == NMOS_MODEL]
    if any(d.model == RPPD_MODEL for d in sub.devices):
        faults.append(f"{name}: follower: an rppd has no place in a follower")
    (a_p, a_n), = c["inputs"]
    (z_p, z_n), = c["outputs"]
    sizes = []
    for a, z in ((a_p, z_p), (a_n, z_n)):
        fol = [d for d in nmos if d.nodes[1] == a]
        if len(fol) != 1 or {d for d in _sd(fol[0])} != {"VDD", z}:
            faults.append(f"{name}: follower: expected one device VDD -> {z} "
                          f"with gate {a}, found {[d.name for d in fol]}")
            continue
        sizes.append(_size(fol[0]))
        # Its tail: top device z -> mid, bottom device mid -> VSS, gates VBN.
        tops = [d for d in nmos if d is not fol[0] and z in _sd(d)]
        if len(tops) != 1:
            faults.append(f"{name}: follower: {z} needs one tail device, "
                          f"found {[d.name for d in tops]}")
            continue
        mid = _other(_sd(tops[0]), z)
        bots = [d for d in nmos if d is not tops[0] and mid in _sd(d)
                and "VSS" in _sd(d)]
        if mid in RAILS or len(bots) != 1:
            faults.append(f"{name}: follower: the tail under {z} is not two "
                          f"stacked devices to VSS")
            continue
        faults += [f"{name}: follower: tail device {d.name} gate on "
                   f"{d.nodes[1]}, not VBN" for d in (tops[0], bots[0])
                   if d.nodes[1] != "VBN"]
    if len(sizes) == 2 and sizes[0] != sizes[1]:
        faults.append(f"{name}: follower: unequal followers {sizes}")
    if len(nmos) != 6:
        faults.append(f"{name}: follower: expected 6 devices (2 followers, "
                      f"2 two-device tails), found {len(nmos)}")
    return faults


# --------------------------------------------------------------------------

def cdl_text(name):
    cells.cell(name)                   # UnknownCell before a file error
    return (tech.REPO / "cdl" / f"{name}.cdl").read_text()


def check(name, text=None):
    """Faults of cell `name`; `text` replaces cdl/<name>.cdl (planted tests)."""
    c = cells.cell(name)
    sub = netlist.subckt(cdl_text(name) if text is None else text, name)
    faults = _check_types(name, sub) + _check_against_circuit(name, sub)
    if c["family"] == "follower":
        faults += _check_follower(name, sub, c)
    elif c["outputs"]:
        faults += _check_logic(name, sub, c)
    elif c["family"] == "bias":
        faults += (_check_rbias if c.get("replica") else _check_bias)(name, sub)
    elif c["family"] == "term":
        faults += _check_term(name, sub, c)
    return faults


def check_all():
    return {name: check(name) for name in cells.CELLS}
