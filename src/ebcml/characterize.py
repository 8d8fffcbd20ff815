"""Measurements of the cells with ngspice: DC logic and swing, swing = I x R,
delay, toggle rate, headroom of stacked levels, bias and termination DC.

Every logic cell is biased by the bias cell's netlist (cdl/ebcml_bias.cdl),
never by an ideal VBN source. CML input levels: high = VDD, low = VDD -
tech.SWING_TARGET for a level-1 input pair (at the loads); a level-2 or -3
pair at level k takes the same levels shifted down by (k - 1) x
tech.LEVEL_SHIFT_V (LEVEL_SCHEMES["library"]; see tech.py). Every function
takes `netlist_text`: another netlist of the cell (e.g. Magic-extracted)
with the same pin names; its port order is read from its .subckt line.
"""
import itertools
import math

import numpy as np

from . import cells, sim, tech

CDL_DIR = tech.REPO / "cdl"


# --------------------------------------------------------------------------
# Netlists and bench pieces

def cell_netlist(name, netlist_text=None):
    """(SPICE text, port list) of a cell: the CDL unless text is given."""
    text = netlist_text if netlist_text is not None \
        else (CDL_DIR / f"{name}.cdl").read_text()
    return sim.cdl_to_spice(text), sim.subckt_ports(text, name)


def _bias(vdd_net="vdd_bias"):
    """Netlist and lines of the bias cell making net vbn from its own supply
    (so that its current is -i(v<vdd_net>) and stays out of the DUT's)."""
    text, ports = cell_netlist("ebcml_bias")
    lines = sim.instance("bias", "ebcml_bias", ports,
                         {"VBN": "vbn", "VDD": vdd_net, "VSS": "0"})
    return text, lines


def _levels(corner):
    v = sim.vdd(corner)
    return v, v - tech.SWING_TARGET


# Level schemes (level 1 is the top pair at the loads, level d sits on the
# tail node T). Each: (steps below the CML levels of the inputs of levels
# 1, 2, 3; volts a step).
#  "library": the library's scheme (tech.py), one LEVEL_SHIFT_V step a level.
#  "wide_steps": the same with 0.40 V steps: it leaves the tail too little
#    voltage at slow (a planted failing case).
#  "triode": levels 2 and 3 one 0.40 V step down, the lowest pair a triode
#    switch (the scheme the library had first): the off devices leak and the
#    tail falls below the bias copy at slow (a planted failing case).
#  "cml": every level at the CML levels (no shift). It keeps V(T) up but the
#    lower pairs hardly switch: read the "steered" column, not only V(T).
# The shifted levels are ideal sources in DC and in headroom(); in the delay
# and toggle benches a shifted input is driven by a common-mode-shifted CML
# driver (see _chain), as ebcml_lsbuf_1 / ebcml_ls2buf_1 drive it in use.
LEVEL_SCHEMES = {"library": ((0, 1, 2), tech.LEVEL_SHIFT_V),
                 "wide_steps": ((0, 1, 2), 0.40),
                 "triode": ((0, 1, 1), 0.40),
                 "cml": ((0, 0, 0), 0.0)}


def pair_level(name, pair_idx):
    """Series level (1..3) of input pair pair_idx of a cell."""
    c = cells.cell(name)
    p, n = c["inputs"][pair_idx]
    lv = c["input_level"]
    if lv[p] != lv[n]:
        raise ValueError(f"{name}: {p} and {n} at different levels")
    return lv[p]


def pair_shift(name, pair_idx, scheme="library"):
    """How far (V) below the CML levels input pair pair_idx is driven."""
    steps, volts = LEVEL_SCHEMES[scheme]
    return steps[pair_level(name, pair_idx) - 1] * volts


def _drive(src, nets, value, corner, shift=0.0):
    """Ideal sources putting a pair (p, n) at the CML levels of `value`,
    shifted down by `shift` volts (pair_shift: 0 for a level-1 input)."""
    hi, lo = (x - shift for x in _levels(corner))
    p, n = nets
    return (f"V{src}p {p} 0 {hi if value else lo}\n"
            f"V{src}n {n} 0 {lo if value else hi}\n")


def _conn(name, ins, outs, vbn="vbn", vdd="vdd", vss="0"):
    """Pin -> net map: ins/outs are lists of (p, n) nets, one per pin pair."""
    c = cells.cell(name)
    conn = {"VBN": vbn, "VDD": vdd, "VSS": vss}
    for pins, nets in zip(c["inputs"] + c["outputs"], list(ins) + list(outs)):
        conn.update(zip(pins, nets))
    return conn


# A latch (cells.latch_cells) is measured here in its transparent state:
# its clock pair is held at 1 and it is then a gate of its data inputs
# (hold and the clock arc: src/ebcml/latch.py).

def _logic(name, values):
    k = cells.clock_index(name)
    if k is not None:
        if not values[k]:
            raise ValueError(f"{name}: a latch holds while its clock is 0: "
                             f"no truth table")
        values = list(values[:k]) + list(values[k + 1:])
    out = cells.cell(name)["logic"](*values)
    return tuple(out) if isinstance(out, (tuple, list)) else (out,)


def _combos(name):
    """Input combinations (a latch: its clock at 1 only)."""
    k = cells.clock_index(name)
    return [c for c in itertools.product((False, True),
                                         repeat=len(cells.cell(name)["inputs"]))
            if k is None or c[k]]


# --------------------------------------------------------------------------
# a. DC logic and swing

def dc_logic(name, corner="typ", netlist_text=None, scheme="library"):
    """Every input combination in one operating point, each input pair at
    its level's CML levels (pair_shift with `scheme`; other schemes than
    the library's are for planted faults).

    One DUT copy per combination, each on its own VDD source: that source's
    current is the cell's tail current (only the loads draw from VDD).
    Returns {"rows": [...], "errors": [...], "bias_current": A}; a row holds
    inputs, expected outputs, differential V(P)-V(N) and swing per output
    pair, and the tail current. Errors: a wrong or too small (below
    MIN_LOGIC_SWING_FRACTION x SWING_TARGET) output differential, or a tail
    current off units x bias current by more than TAIL_MIRROR_TOLERANCE.
    """
    c = cells.cell(name)
    text, ports = cell_netlist(name, netlist_text)
    bias_text, bias_line = _bias()
    v = sim.vdd(corner)
    combos = _combos(name)
    body = [f"Vvdd_bias vdd_bias 0 {v}", bias_line]
    ctl = ["op", sim.echo("ibias", "-i(vvdd_bias)")]
    for k, combo in enumerate(combos):
        ins = [(f"i{k}_{j}p", f"i{k}_{j}n") for j in range(len(combo))]
        outs = [(f"o{k}_{j}p", f"o{k}_{j}n") for j in range(len(c["outputs"]))]
        body.append(f"Vvdd{k} vdd{k} 0 {v}")
        body += [_drive(f"in{k}_{j}", ins[j], val, corner,
                        pair_shift(name, j, scheme))
                 for j, val in enumerate(combo)]
        body.append(sim.instance(f"dut{k}", name, ports,
                                 _conn(name, ins, outs, vdd=f"vdd{k}")))
        ctl.append(sim.echo(f"itail{k}", f"-i(vvdd{k})"))
        for j, (p, n) in enumerate(outs):
            ctl.append(sim.echo(f"d{k}_{j}", f"v({p})-v({n})"))
    res, _ = sim.run(sim.deck(corner, "\n".join(body), "\n".join(ctl),
                              [bias_text, text], f"{name} dc logic"),
                     f"{name}-dc-{corner}")
    rows, errors = [], []
    need = tech.MIN_LOGIC_SWING_FRACTION * tech.SWING_TARGET
    for k, combo in enumerate(combos):
        expect = _logic(name, combo)
        diff = [res[f"d{k}_{j}"] for j in range(len(expect))]
        rows.append({"inputs": combo, "expect": expect, "diff": diff,
                     "swing": [abs(d) for d in diff],
                     "tail_current": res[f"itail{k}"]})
        for j, (e, d) in enumerate(zip(expect, diff)):
            if (d > 0) != bool(e) or abs(d) < need:
                errors.append(f"{name} {corner} inputs {combo}: output "
                              f"{c['outputs'][j]} differential {d:+.3f} V, "
                              f"expected {'+' if e else '-'}{need:.3f} V or "
                              f"beyond")
        mirror = rows[-1]["tail_current"] / (c["units"] * res["ibias"])
        if abs(mirror - 1) > tech.TAIL_MIRROR_TOLERANCE:
            errors.append(f"{name} {corner} inputs {combo}: tail "
                          f"{rows[-1]['tail_current'] * 1e6:.1f} uA is "
                          f"{mirror:.3f} x {c['units']} bias units")
    return {"rows": rows, "errors": errors, "bias_current": res["ibias"]}


# --------------------------------------------------------------------------
# b. swing = I_tail x R_load

def load_resistance(name, corner="typ", netlist_text=None, scheme="library",
                    common=False):
    """Load resistance of each output pin, measured through the pins.

    The tail is switched off (VBN at VSS: no current in the pair) and the
    outputs are held at V_f = VDD - SWING_TARGET, i.e. the rppd at its
    working voltage. Three copies per output pair: P alone held (N open),
    N alone held, both held. A cell whose loads hang from a common-mode
    rppd R_cm (cells' "cm_shift": the loads meet at an inner node, not at
    VDD) then gives R_P, R_N and R_cm from
        V_f = I_P1 (R_P + R_cm) = I_N1 (R_N + R_cm)
        V_f = I_P2 R_P + (I_P2 + I_N2) R_cm;
    for a plain cell R_cm comes out ~0 (the wiring R the loads share).
    A pin that carries no current (a cut load, < 1 nA) gets R = V_f / I
    and R_cm is taken as 0 (not solvable). Returns {pin: ohm}, and with
    common=True ({pin: ohm}, {output pair index: R_cm}).
    """
    c = cells.cell(name)
    text, ports = cell_netlist(name, netlist_text)
    v = sim.vdd(corner)
    vf = tech.SWING_TARGET
    ins = [(f"i{j}p", f"i{j}n") for j in range(len(c["inputs"]))]
    body = [f"Vvdd vdd 0 {v}"]
    body += [_drive(f"in{j}", p, True, corner, pair_shift(name, j, scheme))
             for j, p in enumerate(ins)]
    ctl = ["op"]
    for mode in ("p", "n", "b"):
        outs = [(f"o{mode}{j}p", f"o{mode}{j}n")
                for j in range(len(c["outputs"]))]
        body.append(sim.instance(f"dut{mode}", name, ports,
                                 _conn(name, ins, outs, vbn="0")))
        for net_p, net_n in outs:
            for side, net in (("p", net_p), ("n", net_n)):
                if mode in (side, "b"):
                    body.append(f"Vf{net} {net} 0 {v - vf}")
                    # The source sinks the load current (into its + node).
                    ctl.append(sim.echo(net, f"i(vf{net})"))
    res, _ = sim.run(sim.deck(corner, "\n".join(body), "\n".join(ctl),
                              [text], f"{name} load R"),
                     f"{name}-rload-{corner}")
    r, r_cm = {}, {}
    for j, (pin_p, pin_n) in enumerate(c["outputs"]):
        ip1, in1 = res[f"op{j}p"], res[f"on{j}n"]
        ip2, in2 = res[f"ob{j}p"], res[f"ob{j}n"]
        if min(ip1, in1, ip2, in2) < 1e-9:
            cm = 0.0
        else:
            a, b = vf / ip1, vf / in1
            # Both solutions of the pair; their mean (equal in theory).
            cm = ((vf - ip2 * a) / in2 + (vf - in2 * b) / ip2) / 2
        r[pin_p] = vf / ip1 - cm if ip1 >= 1e-9 else vf / max(ip1, 1e-30)
        r[pin_n] = vf / in1 - cm if in1 >= 1e-9 else vf / max(in1, 1e-30)
        r_cm[j] = cm
    return (r, r_cm) if common else r


def swing_vs_IR(name, corner="typ", netlist_text=None, scheme="library"):
    """Check swing = I_tail x R_load within tech.SWING_TOLERANCE.

    For every input combination and output pair the low side's load carries
    the tail (one tail per output pair is assumed: the current is split
    evenly between output pairs). Also the two loads of a pair must agree
    (|R_P/R_N - 1|) and so must the swings of the two states, within the
    same tolerance: a wrong load shows as an asymmetric swing.
    """
    c = cells.cell(name)
    dc = dc_logic(name, corner, netlist_text, scheme)
    r, r_cm = load_resistance(name, corner, netlist_text, scheme, True)
    tol = tech.SWING_TOLERANCE
    errors, rows = list(dc["errors"]), []
    for row in dc["rows"]:
        i_pair = row["tail_current"] / len(c["outputs"])
        for j, (p, n) in enumerate(c["outputs"]):
            low_pin = n if row["expect"][j] else p
            ir = i_pair * r[low_pin]
            ratio = row["swing"][j] / ir
            rows.append({"inputs": row["inputs"], "output": (p, n),
                         "swing": row["swing"][j], "tail_current": i_pair,
                         "r_load": r[low_pin], "ir": ir, "ratio": ratio})
            if abs(ratio - 1) > tol:
                errors.append(f"{name} {corner} inputs {row['inputs']} "
                              f"{p}/{n}: swing {row['swing'][j]:.3f} V vs "
                              f"I*R {ir:.3f} V (ratio {ratio:.3f})")
    for j, (p, n) in enumerate(c["outputs"]):
        if abs(r[p] / r[n] - 1) > tol:
            errors.append(f"{name} {corner}: loads {p} {r[p]:.0f} ohm vs "
                          f"{n} {r[n]:.0f} ohm")
        sw = [row["swing"][j] for row in dc["rows"]]
        if max(sw) / min(sw) - 1 > tol:
            errors.append(f"{name} {corner}: {p}/{n} swings differ between "
                          f"states: {min(sw):.3f}..{max(sw):.3f} V")
    return {"rows": rows, "r_load": r, "r_common": r_cm, "errors": errors}


# --------------------------------------------------------------------------
# Chains for delay and toggle rate

# The driver of every delay and toggle bench is one ebcml_buf_1 from the
# same netlist source as the DUT (extracted when the DUT is extracted). For
# a shifted input (level 2 or 3) the driver's VDD pin is tied to a supply at
# VDD - pair_shift and the source feeding it sits at the same shifted CML
# levels: a common-mode-shifted CML driver, whose output sits at exactly the
# DUT pin's shifted levels (high = VDD - LEVEL_SHIFT_V). Its tail still
# takes VBN from the bias cell on the full VDD. The shift stage of a real
# chip is not a cell yet; this driver stands for it.
DRIVER = "ebcml_buf_1"


def arcs(name):
    """Arcs of a logic cell: its input pair stems (A_P/A_N -> "A"), in pin
    order (a latch: its data inputs). Every arc ends at the (single) output
    pair Z_P/Z_N."""
    c = cells.cell(name)
    return [p[:-2] for p, _ in c["inputs"] if p[:-2] != c.get("clock")]


def _arc_index(name, arc):
    a = arcs(name)
    if arc is None:
        return 0
    if arc not in a:
        raise ValueError(f"{name}: no input pair {arc!r}; pairs: "
                         f"{', '.join(a)}")
    return [p[:-2] for p, _ in cells.cell(name)["inputs"]].index(arc)


def _sensitizing(name, in_idx=0, out_idx=0):
    """Values of the other inputs for which input in_idx toggles output
    out_idx (the first such combination of the truth table)."""
    for combo in _combos(name):
        lo = list(combo)
        hi = list(combo)
        lo[in_idx], hi[in_idx] = False, True
        if _logic(name, lo)[out_idx] != _logic(name, hi)[out_idx]:
            return lo
    raise ValueError(f"{name}: input {in_idx} never toggles output {out_idx}")


def sensitizing(name, arc=None):
    """{pin stem: value} of the other inputs while `arc` switches."""
    i = _arc_index(name, arc)
    return {a: v for k, (a, v) in enumerate(zip(arcs(name),
                                                 _sensitizing(name, i)))
            if k != i}


def _driver_text(name, netlist_text, driver_text):
    """The driver's netlist text (None: its CDL). The DUT's own text when
    the DUT is the driver cell; a DUT netlist without a driver netlist is
    an error (the driver must come from the same source)."""
    if name == DRIVER:
        if driver_text is not None and driver_text != netlist_text:
            raise ValueError(f"{name} is the driver cell: one netlist only")
        return netlist_text
    if netlist_text is not None and driver_text is None:
        raise ValueError(f"{name}: a DUT netlist was given but no driver "
                         f"netlist: give driver_text, the {DRIVER} netlist "
                         f"of the same source (extracted for an extracted "
                         f"DUT)")
    return driver_text


def _chain(name, corner, netlist_text, fanout, source, arc=None,
           driver_text=None, statics=None, scheme="library"):
    """Bench lines: differential source -> driver (DRIVER) -> DUT -> fanout
    loads.

    The DUT's input pair `arc` (default: the first) takes the driver's
    output; its other inputs sit at static levels `statics` (default: the
    sensitising combination, _sensitizing), each at its own level's shift.
    The loads are `fanout` copies of the DUT taking its output on the same
    input pair, their other inputs at the same statics. Nets: src_p/n
    (source), din_p/n (DUT input), dout_p/n (DUT output). `source(p, n, hi,
    lo)` returns the source lines for the pair at levels hi/lo.
    """
    c = cells.cell(name)
    in_idx = _arc_index(name, arc)
    if statics is None:
        statics = _sensitizing(name, in_idx)
    text, ports = cell_netlist(name, netlist_text)
    drv_text, drv_ports = cell_netlist(
        DRIVER, _driver_text(name, netlist_text, driver_text))
    bias_text, bias_line = _bias()
    v = sim.vdd(corner)
    shift = pair_shift(name, in_idx, scheme)
    hi, lo = _levels(corner)
    body = [f"Vvdd vdd 0 {v}", f"Vvdd_bias vdd_bias 0 {v}", bias_line,
            # The driver's supply: the common-mode shift of its output.
            f"Vvdd_drv vdd_drv 0 {v - shift}",
            source("src_p", "src_n", hi - shift, lo - shift),
            sim.instance("drv", DRIVER, drv_ports,
                         {"A_P": "src_p", "A_N": "src_n", "Z_P": "din_p",
                          "Z_N": "din_n", "VBN": "vbn", "VDD": "vdd_drv",
                          "VSS": "0"})]
    n_in, n_out = len(c["inputs"]), len(c["outputs"])

    def inst(tag, in_nets, out_nets):
        ins, lines = [], []
        for j in range(n_in):
            if j == in_idx:
                ins.append(in_nets)
            else:
                ins.append((f"{tag}_s{j}p", f"{tag}_s{j}n"))
                lines.append(_drive(f"{tag}_s{j}", ins[-1], statics[j],
                                    corner, pair_shift(name, j, scheme)))
        outs = [out_nets.get(j, (f"{tag}_o{j}p", f"{tag}_o{j}n"))
                for j in range(n_out)]
        lines.append(sim.instance(tag, name, ports, _conn(name, ins, outs)))
        return lines

    body += inst("dut", ("din_p", "din_n"), {0: ("dout_p", "dout_n")})
    for k in range(fanout):
        body += inst(f"ld{k}", ("dout_p", "dout_n"), {})
    nets = [bias_text, drv_text] + ([text] if name != DRIVER else [])
    return "\n".join(body), nets


def _crossings(t, y, t_min=0.0):
    """Times where y crosses zero (linear interpolation), with direction."""
    out = []
    for i in np.nonzero(np.diff(np.sign(y)) != 0)[0]:
        if t[i] < t_min or y[i] == y[i + 1]:
            continue
        tc = t[i] - y[i] * (t[i + 1] - t[i]) / (y[i + 1] - y[i])
        out.append((tc, 1 if y[i + 1] > y[i] else -1))
    return out


# Delay bench timing: one rising and one falling input edge.
_DELAY_EDGE = 20e-12
_DELAY_T1, _DELAY_T2, _DELAY_STOP = 100e-12, 600e-12, 1100e-12


def delay_deck(name, corner="typ", fanout=1, netlist_text=None, arc=None,
               driver_text=None, statics=None, scheme="library"):
    """Delay bench of one arc (see _chain; arc None: the first input)."""
    def source(p, n, hi, lo):
        e, t1, t2 = _DELAY_EDGE, _DELAY_T1, _DELAY_T2
        return (f"Vsp {p} 0 pwl(0 {lo} {t1} {lo} {t1 + e} {hi} {t2} {hi} "
                f"{t2 + e} {lo})\n"
                f"Vsn {n} 0 pwl(0 {hi} {t1} {hi} {t1 + e} {lo} {t2} {lo} "
                f"{t2 + e} {hi})")
    body, nets = _chain(name, corner, netlist_text, fanout, source, arc,
                        driver_text, statics, scheme)
    ctl = (sim.WRDATA_SETUP +
           f"tran 0.5p {_DELAY_STOP}\n"
           "let din = v(din_p)-v(din_n)\nlet dout = v(dout_p)-v(dout_n)\n"
           "wrdata wave.txt din dout\n" + sim.echo("done", "1"))
    return sim.deck(corner, body, ctl, nets,
                    f"{name} arc {arc or arcs(name)[0]} delay FO{fanout}")


def delay_from_run(result):
    """(rise, fall, average) delay in s from a delay_deck run: DUT input
    differential zero crossing to output zero crossing; 'rise' is the output
    rising edge (an inverting arc pairs the input's rising edge with the
    output's falling one). An output that does not follow the input (two
    crossings each) is an error."""
    _, work = result
    w = sim.read_wrdata(work / "wave.txt")
    t = w["time"]
    ins = _crossings(t, w["din"], _DELAY_T1 / 2)
    outs = _crossings(t, w["dout"], _DELAY_T1 / 2)
    if len(ins) != 2 or len(outs) != 2:
        raise sim.SimError(f"delay bench in {work}: expected 2 input and 2 "
                           f"output crossings, got {len(ins)} and "
                           f"{len(outs)}")
    d = {od: to - ti for (ti, _), (to, od) in zip(ins, outs)}
    if set(d) != {1, -1} or min(d.values()) <= 0:
        raise sim.SimError(f"delay bench in {work}: output edges do not "
                           f"follow the input edges: {d}")
    rise, fall = d[1], d[-1]
    return rise, fall, (rise + fall) / 2


def delays(names, corners=("typ", "slow", "fast"), fanouts=(1, 4),
           netlist_texts=None, only_arcs=None):
    """{(cell, arc, corner, fanout): (rise, fall, avg)} for every arc of
    every cell (only_arcs: optional {cell: [arcs]}), all runs in parallel.
    netlist_texts: optional {cell: netlist text}; a cell given there is
    driven by netlist_texts[DRIVER]."""
    netlist_texts = netlist_texts or {}
    only_arcs = only_arcs or {}
    keys = [(n, a, c, f) for n in names for a in only_arcs.get(n, arcs(n))
            for c in corners for f in fanouts]
    jobs = [(delay_deck(n, c, f, netlist_texts.get(n), a,
                        netlist_texts.get(DRIVER)
                        if n in netlist_texts else None),
             f"{n}-delay-{a}-{c}-FO{f}") for n, a, c, f in keys]
    return {k: delay_from_run(r) for k, r in zip(keys, sim.run_many(jobs))}


def worst_arc(delay_table, name, corner, fanout=1):
    """(arc, avg delay) of the slowest arc of `name` in a delays() table."""
    got = [(k[1], v[2]) for k, v in delay_table.items()
           if k[0] == name and k[2] == corner and k[3] == fanout]
    if not got:
        raise KeyError(f"no delays of {name} {corner} FO{fanout}")
    return max(got, key=lambda x: x[1])


def delay(name, corner="typ", fanout=1, netlist_text=None, arc=None,
          driver_text=None):
    """(rise, fall, average) delay of one cell arc, corner and fanout."""
    return delay_from_run(sim.run(
        delay_deck(name, corner, fanout, netlist_text, arc, driver_text),
        f"{name}-delay-{arc or arcs(name)[0]}-{corner}-FO{fanout}"))


# --------------------------------------------------------------------------
# d. Toggle rate

# Criterion: a clock of frequency f (square wave, the output toggles twice a
# period) passes if, over the last two periods, the DUT's output differential
# reaches at least +TOGGLE_SWING_FRACTION x DC swing and at most minus that.
# The DC swing is the smallest |V(Z_P)-V(Z_N)| of dc_logic at the corner.
# Bench: ideal square wave -> driver (DRIVER) -> DUT arc -> one load (FO1),
# the bench of _chain.
_TOGGLE_PERIODS = 6
_TOGGLE_F_LO, _TOGGLE_F_HI = 1e9, 100e9


def toggle_job(name, arc, corner, freq):
    return f"{name}-toggle-{arc}-{corner}-{freq / 1e9:.2f}G"


def toggle_passes(name, corner, freq, dc_swing, netlist_text=None, arc=None,
                  driver_text=None, statics=None):
    period = 1 / freq
    edge = min(_DELAY_EDGE, period / 10)

    def source(p, n, hi, lo):
        pw = period / 2 - edge
        return (f"Vsp {p} 0 pulse({lo} {hi} 0 {edge} {edge} {pw} {period})\n"
                f"Vsn {n} 0 pulse({hi} {lo} 0 {edge} {edge} {pw} {period})")
    arc = arc or arcs(name)[0]
    body, nets = _chain(name, corner, netlist_text, 1, source, arc,
                        driver_text, statics)
    stop = _TOGGLE_PERIODS * period
    ctl = (sim.WRDATA_SETUP +
           f"tran {period / 200} {stop} 0 {period / 100}\n"
           "let dout = v(dout_p)-v(dout_n)\n"
           "wrdata wave.txt dout\n" + sim.echo("done", "1"))
    _, work = sim.run(sim.deck(corner, body, ctl, nets,
                               f"{name} arc {arc} toggle"),
                      toggle_job(name, arc, corner, freq))
    w = sim.read_wrdata(work / "wave.txt")
    last = w["time"] >= stop - 2 * period
    need = tech.TOGGLE_SWING_FRACTION * dc_swing
    return w["dout"][last].max() >= need and w["dout"][last].min() <= -need


def toggle_rate(name, corner="typ", netlist_text=None, steps=6, arc=None,
                driver_text=None, dc_swing=None):
    """Highest passing clock frequency (Hz) of one arc found by bisection
    (in log f) between 1 and 100 GHz; `steps` runs give a 100^(1/2^steps)
    resolution. dc_swing: the DC swing of the criterion (None: measured
    here with dc_logic, which must pass).
    """
    if dc_swing is None:
        dc = dc_logic(name, corner, netlist_text)
        if dc["errors"]:
            raise ValueError("; ".join(dc["errors"]))
        dc_swing = min(min(r["swing"]) for r in dc["rows"])

    def ok(f):
        return toggle_passes(name, corner, f, dc_swing, netlist_text, arc,
                             driver_text)
    lo, hi = _TOGGLE_F_LO, _TOGGLE_F_HI
    if not ok(lo):
        return 0.0
    for _ in range(steps):
        mid = math.sqrt(lo * hi)
        if ok(mid):
            lo = mid
        else:
            hi = mid
    return lo


# --------------------------------------------------------------------------
# e. Headroom of stacked levels

HEADROOM_UNITS = 2             # test stacks: a 200 uA (2 unit) cell


def _nmos(inst, d, g, s, w):
    fingers = max(1, round(w / tech.W_FINGER))
    return (f"XM{inst} {d} {g} {s} 0 sg13_lv_nmos w={w}u l={tech.L_MIN}u "
            f"ng={fingers}")


def _tail(tag, top, w):
    """The two-device tail at VBN from node `top` to VSS."""
    return [f"XM{tag}t1 {top} vbn {tag}ts 0 sg13_lv_nmos w={w}u "
            f"l={tech.TAIL_L}u ng={max(1, round(w / tech.W_FINGER))}",
            f"XM{tag}t2 {tag}ts vbn 0 0 sg13_lv_nmos w={w}u "
            f"l={tech.TAIL_L}u ng={max(1, round(w / tech.W_FINGER))}"]


def headroom(corner="slow", depths=(1, 2, 3), scheme="library",
             units=HEADROOM_UNITS, report=True):
    """Operating point of generic stacks of 1..3 switching levels over the
    two-device tail, every input steering the current down one path.

    Devices as in tech: pairs PAIR_W_PER_UNIT x units wide, tail devices
    TAIL_W_PER_UNIT x units, rppd loads RLOAD_W_PER_2UNITS x units/2 by
    RLOAD_L; three-level stacks with the wider pairs of three-level cells.
    Shifted input levels are CML levels less s steps of the scheme. Returns a list of rows, one per depth, with the common
    source voltage of each level, V(T), per tail-device V_DS, tail current,
    the share of it in the intended (Z_N) load ("steered": a scheme that
    keeps V(T) up by not switching the lower pairs shows here), margin
    V(T) - MIN_TAIL_STACK_V and ok (V(T) >= MIN_TAIL_STACK_V). Writes
    build/reports/headroom.md when report is true.
    """
    shifts, step = LEVEL_SCHEMES[scheme]
    bias_text, bias_line = _bias()
    hi, lo = _levels(corner)
    v = sim.vdd(corner)
    body = [f"Vvdd vdd 0 {v}", f"Vvdd_bias vdd_bias 0 {v}", bias_line,
            f"Vl0h l0h 0 {hi}", f"Vl0l l0l 0 {lo}"]
    # l<s>h / l<s>l: the high / low levels s shifts down.
    for s in range(1, max(shifts) + 1):
        body += [f"Vl{s}h l{s}h 0 {hi - s * step}",
                 f"Vl{s}l l{s}l 0 {lo - s * step}"]
    w_tail = tech.TAIL_W_PER_UNIT * units
    w_load = tech.RLOAD_W_PER_2UNITS * units / 2
    ctl = ["op"]
    for d in depths:
        w_pair = tech.PAIR_W_PER_UNIT * units * (
            tech.PAIR_W_3LEVEL_FACTOR if d == 3 else 1)
        # Each load on its own supply: the on-path (Z_N) share of the tail
        # current shows whether the inputs really steer it.
        body += [f"Vvdd{d}p vdd{d}p 0 {v}", f"Vvdd{d}n vdd{d}n 0 {v}",
                 f"XRp{d} d{d}zp vdd{d}p 0 rppd w={w_load}u l={tech.RLOAD_L}u",
                 f"XRn{d} d{d}zn vdd{d}n 0 rppd w={w_load}u l={tech.RLOAD_L}u"]
        for k in range(1, d + 1):
            src = f"d{d}t" if k == d else f"d{d}cs{k}"
            on_drain = f"d{d}zn" if k == 1 else f"d{d}cs{k - 1}"
            s = shifts[k - 1]
            body.append(_nmos(f"d{d}l{k}a", on_drain, f"l{s}h", src, w_pair))
            body.append(_nmos(f"d{d}l{k}b", f"d{d}zp", f"l{s}l", src, w_pair))
            ctl.append(sim.echo(f"d{d}cs{k}", f"v({src})"))
        body += _tail(f"d{d}", f"d{d}t", w_tail)
        ctl += [sim.echo(f"d{d}t", f"v(d{d}t)"),
                sim.echo(f"d{d}ts", f"v(d{d}ts)"),
                sim.echo(f"d{d}i", f"-i(vvdd{d}p)-i(vvdd{d}n)"),
                sim.echo(f"d{d}in", f"-i(vvdd{d}n)")]
    for s in range(max(shifts) + 1):
        ctl.append(sim.echo(f"l{s}h", f"v(l{s}h)"))
    res, _ = sim.run(sim.deck(corner, "\n".join(body), "\n".join(ctl),
                              [bias_text], "headroom"),
                     f"headroom-{scheme}-{corner}")
    rows = []
    for d in depths:
        vt, vts = res[f"d{d}t"], res[f"d{d}ts"]
        rows.append({
            "depth": d, "scheme": scheme, "corner": corner,
            "input_high": [res[f"l{shifts[k]}h"] for k in range(d)],
            "v_cs": [res[f"d{d}cs{k}"] for k in range(1, d + 1)],
            "v_t": vt, "vds_t1": vt - vts, "vds_t2": vts,
            "tail_current": res[f"d{d}i"],
            "steered": res[f"d{d}in"] / res[f"d{d}i"],
            "margin": vt - tech.MIN_TAIL_STACK_V,
            "ok": vt >= tech.MIN_TAIL_STACK_V})
    if report:
        write_headroom_report(rows)
    return rows


def write_headroom_report(rows, path=None):
    path = path or tech.BUILD / "reports" / "headroom.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    r0 = rows[0]
    lines = [f"# Headroom of stacked levels ({r0['corner']}, scheme "
             f"{r0['scheme']}, steps {LEVEL_SCHEMES[r0['scheme']]})", "",
             f"V(T) must be >= {tech.MIN_TAIL_STACK_V:.2f} V. Levels "
             "numbered from the top (1 = at the loads); CS = common source.",
             "",
             "| depth | input high L1..Ld (V) | V(CS) L1..Ld (V) | V(T) (V) "
             "| V_DS MT1 (V) | V_DS MT2 (V) | I tail (uA) | steered "
             "| margin (V) | ok |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        lines.append(
            f"| {r['depth']} | {' / '.join(f'{x:.3f}' for x in r['input_high'])}"
            f" | {' / '.join(f'{x:.3f}' for x in r['v_cs'])} | {r['v_t']:.3f}"
            f" | {r['vds_t1']:.3f} | {r['vds_t2']:.3f} | "
            f"{r['tail_current'] * 1e6:.1f} | {r['steered']:.0%} | "
            f"{r['margin']:+.3f} | "
            f"{'yes' if r['ok'] else 'NO'} |")
    path.write_text("\n".join(lines) + "\n")
    return path


# --------------------------------------------------------------------------
# e2. Level of a follower's output

def follower_shift(name, corner="typ", netlist_text=None):
    """DC shift of a source-follower cell: its input pair at CML levels
    (A_P high = VDD), the high output's distance below VDD. Returns
    {"shift_v", "errors"}; an error when the shift is outside
    tech.FOLLOWER_SHIFT_V (one V_GS: the stated DC test of the cell)."""
    text, ports = cell_netlist(name, netlist_text)
    bias_text, bias_line = _bias()
    v = sim.vdd(corner)
    body = [f"Vvdd vdd 0 {v}", f"Vvdd_bias vdd_bias 0 {v}", bias_line,
            _drive("in", ("ip", "in"), True, corner),
            sim.instance("dut", name, ports, _conn(name, [("ip", "in")], [("op", "on")]))]
    ctl = "op\n" + sim.echo("zp", "v(op)")
    res, _ = sim.run(sim.deck(corner, "\n".join(body), ctl, [bias_text, text],
                              f"{name} follower shift"), f"{name}-shift-{corner}")
    shift = v - res["zp"]
    lo, hi = tech.FOLLOWER_SHIFT_V
    errors = [] if lo <= shift <= hi else [
        f"{name} {corner}: follower shift {shift:.3f} V outside {lo}-{hi} V"]
    return {"shift_v": shift, "errors": errors}


# --------------------------------------------------------------------------
# f. Cells without logic

def bias_dc(corner="typ", netlist_text=None):
    """VBN (V), the bias cell's supply current (A) and errors against
    tech.BIAS_CURRENT_UA / BIAS_VBN_V."""
    text, ports = cell_netlist("ebcml_bias", netlist_text)
    v = sim.vdd(corner)
    body = f"Vvdd vdd 0 {v}\n" + sim.instance(
        "bias", "ebcml_bias", ports, {"VBN": "vbn", "VDD": "vdd", "VSS": "0"})
    ctl = "op\n" + sim.echo("vbn", "v(vbn)") + sim.echo("i", "-i(vvdd)")
    res, _ = sim.run(sim.deck(corner, body, ctl, [text], "bias"),
                     f"bias-{corner}")
    lo, hi = tech.BIAS_CURRENT_UA[corner]
    errors = []
    if not lo <= res["i"] * 1e6 <= hi:
        errors.append(f"bias {corner}: current {res['i'] * 1e6:.1f} uA "
                      f"outside {lo}..{hi} uA")
    if not tech.BIAS_VBN_V[0] <= res["vbn"] <= tech.BIAS_VBN_V[1]:
        errors.append(f"bias {corner}: VBN {res['vbn']:.3f} V outside "
                      f"{tech.BIAS_VBN_V}")
    return {"vbn": res["vbn"], "current": res["i"], "errors": errors}


def term_dc(corner="typ", netlist_text=None):
    """Resistance (ohm) from A_P and from A_N to VDD, each pin held at
    VDD - SWING_TARGET (the low CML level): R = SWING_TARGET / current.
    Errors against tech.TERM_R_NOM_OHM, TERM_R_TOL and TERM_MATCH_TOL."""
    text, ports = cell_netlist("ebcml_term", netlist_text)
    v = sim.vdd(corner)
    body = "\n".join([
        f"Vvdd vdd 0 {v}", f"Vfp ap 0 {v - tech.SWING_TARGET}",
        f"Vfn an 0 {v - tech.SWING_TARGET}",
        sim.instance("term", "ebcml_term", ports,
                     {"A_P": "ap", "A_N": "an", "VBN": "0", "VDD": "vdd",
                      "VSS": "0"})])
    ctl = ("op\n" + sim.echo("rp", f"{tech.SWING_TARGET}/i(vfp)")
           + sim.echo("rn", f"{tech.SWING_TARGET}/i(vfn)"))
    res, _ = sim.run(sim.deck(corner, body, ctl, [text], "term"),
                     f"term-{corner}")
    tol, nom = tech.TERM_R_TOL[corner], tech.TERM_R_NOM_OHM
    errors = [f"term {corner}: {pin} {r:.0f} ohm outside {nom:.0f} ohm "
              f"+-{tol:.0%}" for pin, r in (("A_P", res["rp"]),
                                           ("A_N", res["rn"]))
              if abs(r / nom - 1) > tol]
    if abs(res["rp"] / res["rn"] - 1) > tech.TERM_MATCH_TOL:
        errors.append(f"term {corner}: A_P {res['rp']:.0f} ohm vs A_N "
                      f"{res['rn']:.0f} ohm")
    return {"A_P": res["rp"], "A_N": res["rn"], "errors": errors}
