"""ngspice benches of the latch cells (cells.latch_cells()): function with
hold, the DIV2 divider (two D latches) and its highest clock, CK->Z delay,
and the headroom of the XOR-latch's three-level stack.

Inputs are ideal sources at their level's CML levels (characterize.pair_shift:
a level-k pair 0.20 V lower a level); every cell is biased by the bias cell.
Every function takes `netlist_text` (None: the hand CDL; else e.g. the Magic
RC-extracted netlist) for the latch cell, and the DIV2 uses the
ebcml_dlatch_1 netlist given.
"""
import math

import numpy as np

from . import cells, characterize as ch, sim, tech

DLATCH = "ebcml_dlatch_1"
EDGE = 20e-12                   # ideal source edges (s)
# Function bench clock: slow enough that every phase settles (the cells'
# FO4 delays are ~0.1-0.25 ns): the bench checks logic and hold, not speed.
FUNCTION_CLOCK_HZ = 1e9
# A sampled output differential counts only past this fraction of
# SWING_TARGET (the DC logic criterion, tech.MIN_LOGIC_SWING_FRACTION).
NEED_V = tech.MIN_LOGIC_SWING_FRACTION * tech.SWING_TARGET
# DIV2 bench: clock periods simulated, and the last periods judged (the
# first settle from the initial condition).
DIV2_PERIODS, DIV2_JUDGED = 14, 8
DIV2_F_LO, DIV2_F_HI = 1e9, 40e9


def _levels(name, idx, corner):
    """(hi, lo) of input pair idx of a cell at its level."""
    v = sim.vdd(corner)
    shift = ch.pair_shift(name, idx)
    return v - shift, v - tech.SWING_TARGET - shift


def _pwl_pair(tag, nets, times_values, hi, lo):
    """A pair driven by a PWL: times_values [(t, bit)], EDGE transitions."""
    pts_p, pts_n, prev = [], [], None
    for t, bit in times_values:
        if prev is not None and bit != prev:
            pts_p += [(t, hi if prev else lo)]
            pts_n += [(t, lo if prev else hi)]
            t += EDGE
        pts_p.append((t, hi if bit else lo))
        pts_n.append((t, lo if bit else hi))
        prev = bit
    fmt = lambda pts: " ".join(f"{t:.4e} {v:.4f}" for t, v in pts)
    p, n = nets
    return f"V{tag}p {p} 0 pwl({fmt(pts_p)})\nV{tag}n {n} 0 pwl({fmt(pts_n)})"


def _clock_pair(tag, nets, period, hi, lo, delay=0.0):
    pw = period / 2 - EDGE
    p, n = nets
    return (f"V{tag}p {p} 0 pulse({lo} {hi} {delay} {EDGE} {EDGE} {pw} {period})\n"
            f"V{tag}n {n} 0 pulse({hi} {lo} {delay} {EDGE} {EDGE} {pw} {period})")


def _load_line(tag, out_nets, corner, dl_ports):
    """FO1 load: one ebcml_dlatch_1 taking the output on its D pair, its
    clock held at 1 (transparent: its D pair switches)."""
    hi, lo = _levels(DLATCH, 1, corner)
    ck = (f"{tag}_ckp", f"{tag}_ckn")
    return "\n".join([f"V{tag}ckp {ck[0]} 0 {hi}", f"V{tag}ckn {ck[1]} 0 {lo}",
                      sim.instance(tag, DLATCH, dl_ports,
                                   {"D_P": out_nets[0], "D_N": out_nets[1],
                                    "CK_P": ck[0], "CK_N": ck[1],
                                    "Z_P": f"{tag}_zp", "Z_N": f"{tag}_zn",
                                    "VBN": "vbn", "VDD": "vdd", "VSS": "0"})])


def _netlists(name, netlist_text, dlatch_text):
    text, ports = ch.cell_netlist(name, netlist_text)
    if name == DLATCH:
        return [text], ports, ports
    if netlist_text is not None and dlatch_text is None:
        raise ValueError(f"{name}: a netlist was given but no {DLATCH} netlist "
                         f"for the load (give the same source's)")
    dl_text, dl_ports = ch.cell_netlist(DLATCH, dlatch_text)
    return [text, dl_text], ports, dl_ports


def sequence(name):
    """Data combinations, one per clock period: each flips the transparent
    function's value, so a latch that does not hold shows it."""
    n = len(cells.data_inputs(name))
    combos = [tuple(bool(int(b)) for b in format(g ^ (g >> 1), f"0{n}b"))
              for g in range(2 ** n)]           # Gray code: one bit a step
    return combos * 2


def function(name, corner="typ", netlist_text=None, dlatch_text=None):
    """Transient: period k presents data combination k (set in the middle of
    the previous hold phase, so it changes while the latch holds). Samples:
    end of the transparent phase (Z = f(combo k)) and end of the hold phase
    (Z still f(combo k), the data already changed). Returns {"samples":
    [(t, phase, expected, diff)], "errors": [...], "swing": min |diff|}."""
    c = cells.cell(name)
    texts, ports, dl_ports = _netlists(name, netlist_text, dlatch_text)
    bias_text, bias_line = ch._bias()
    v = sim.vdd(corner)
    period = 1 / FUNCTION_CLOCK_HZ
    combos = sequence(name)
    t0 = period                               # the first period settles
    ck_idx = cells.clock_index(name)
    body = [f"Vvdd vdd 0 {v}", f"Vvdd_bias vdd_bias 0 {v}", bias_line]
    conn = {"VBN": "vbn", "VDD": "vdd", "VSS": "0", "Z_P": "zp", "Z_N": "zn"}
    data_idx = [j for j in range(len(c["inputs"])) if j != ck_idx]
    for j, pair in enumerate(c["inputs"]):
        nets = (f"i{j}p", f"i{j}n")
        conn.update(zip(pair, nets))
        hi, lo = _levels(name, j, corner)
        if j == ck_idx:
            body.append(_clock_pair(f"ck{j}", nets, period, hi, lo, t0))
            continue
        k = data_idx.index(j)          # position in the logic's arguments
        tv = [(0.0, combos[0][k])]
        tv += [(t0 + i * period - period / 4, combo[k])
               for i, combo in enumerate(combos)]
        body.append(_pwl_pair(f"d{j}", nets, tv, hi, lo))
    body.append(sim.instance("dut", name, ports, conn))
    body.append(_load_line("ld", ("zp", "zn"), corner, dl_ports))
    stop = t0 + len(combos) * period
    ck_nets = (f"i{ck_idx}p", f"i{ck_idx}n")
    ctl = (sim.WRDATA_SETUP + f"tran 1p {stop}\nlet dz = v(zp)-v(zn)\n"
           f"let dck = v({ck_nets[0]})-v({ck_nets[1]})\n"
           "wrdata wave.txt dz dck\n" + sim.echo("done", "1"))
    _, work = sim.run(sim.deck(corner, "\n".join(body), ctl,
                               [bias_text] + texts, f"{name} function"),
                      f"{name}-function-{corner}")
    w = sim.read_wrdata(work / "wave.txt")
    samples, errors = [], []
    for i, combo in enumerate(combos):
        want = bool(c["logic"](*combo))
        for phase, t in (("transparent", t0 + i * period + period / 2 - 2 * EDGE),
                         ("hold", t0 + (i + 1) * period - 2 * EDGE)):
            d = float(np.interp(t, w["time"], w["dz"]))
            samples.append((t, phase, want, d))
            if (d > 0) != want or abs(d) < NEED_V:
                errors.append(f"{name} {corner} period {i} ({phase}, data "
                              f"{combo}): Z differential {d:+.3f} V, expected "
                              f"{'+' if want else '-'}{NEED_V:.3f} V or more")
    # CK->Z: every output edge in a transparent phase (the data was set a
    # quarter period before the clock edge), from the clock's rising zero
    # crossing; not in the first period, which starts from the bench's
    # undecided initial state.
    rises = [tc for tc, d in ch._crossings(w["time"], w["dck"], t0 / 2) if d > 0]
    ck_q = [tz - max(r for r in rises if r < tz)
            for tz, _ in ch._crossings(w["time"], w["dz"], t0 + period / 2)
            if any(0 < tz - r < period / 2 for r in rises)]
    return {"samples": samples, "errors": errors,
            "swing": min(abs(s[3]) for s in samples),
            "ck_q_s": float(np.mean(ck_q)) if ck_q else math.nan}


def div2_deck(corner, f_clk, dlatch_text=None, master=DLATCH, master_text=None):
    """DIV2: master (transparent while CK = 0: its clock pair swapped) and
    a D-latch slave (transparent while CK = 1); master output = slave Z
    inverted, slave D = master Z. Ideal clocks at each clock pin's level.
    The slave output starts at 1 (.ic), the rest settles.

    master: ebcml_dlatch_1 (D = ~Q) or ebcml_xorlatch_1 (A = ~Q, B = 0:
    the PRBS's own XOR-latch -> D-latch loop), so the divider's highest
    clock is a speed figure of each latch."""
    text, ports = ch.cell_netlist(DLATCH, dlatch_text)
    texts = [text]
    m_ports = ports
    if master != DLATCH:
        if dlatch_text is not None and master_text is None:
            raise ValueError(f"{master}: give its netlist from the same source "
                             f"as the {DLATCH} one")
        m_text, m_ports = ch.cell_netlist(master, master_text)
        texts.append(m_text)
    bias_text, bias_line = ch._bias()
    v = sim.vdd(corner)
    hi, lo = _levels(DLATCH, 1, corner)
    m_ck = cells.clock_index(master)
    mhi, mlo = _levels(master, m_ck, corner)
    period = 1 / f_clk
    base = {"VBN": "vbn", "VDD": "vdd", "VSS": "0"}
    m_conn = dict(base, CK_P="mckn", CK_N="mckp", Z_P="mp", Z_N="mn")
    body = [f"Vvdd vdd 0 {v}", f"Vvdd_bias vdd_bias 0 {v}", bias_line,
            _clock_pair("ck", ("ckp", "ckn"), period, hi, lo, period / 2),
            _clock_pair("mck", ("mckp", "mckn"), period, mhi, mlo, period / 2)]
    if master == DLATCH:
        m_conn.update(D_P="qn", D_N="qp")
    else:
        bhi, blo = _levels(master, 1, corner)
        m_conn.update(A_P="qn", A_N="qp", B_P="bp", B_N="bn")
        body += [f"Vbp bp 0 {blo}", f"Vbn bn 0 {bhi}"]
    body += [sim.instance("m", master, m_ports, m_conn),
             sim.instance("s", DLATCH, ports, dict(base, D_P="mp", D_N="mn",
                                                   CK_P="ckp", CK_N="ckn",
                                                   Z_P="qp", Z_N="qn")),
             f".ic v(qp)={v} v(qn)={v - tech.SWING_TARGET}"]
    stop = DIV2_PERIODS * period + period / 2
    ctl = (sim.WRDATA_SETUP +
           f"tran {period / 400} {stop} 0 {period / 200}\n"
           "let dck = v(ckp)-v(ckn)\nlet dq = v(qp)-v(qn)\n"
           "wrdata wave.txt dck dq\n" + sim.echo("done", "1"))
    return sim.deck(corner, "\n".join(body), ctl, [bias_text] + texts,
                    f"DIV2 ({master} master) at {f_clk / 1e9:.2f} GHz")


def div2(corner, f_clk, dlatch_text=None, master=DLATCH, master_text=None):
    """One DIV2 run: {"ok", "ck_q_s", "swing", "why"}. It divides when, in
    the judged periods, the output crosses zero exactly once a clock period,
    always after a rising clock edge and before the next falling one, and
    swings past NEED_V both ways."""
    _, work = sim.run(div2_deck(corner, f_clk, dlatch_text, master, master_text),
                      f"div2-{master}-{corner}-{f_clk / 1e9:.2f}G")
    w = sim.read_wrdata(work / "wave.txt")
    t = w["time"]
    period = 1 / f_clk
    t_judge = t[-1] - DIV2_JUDGED * period
    rises = [tc for tc, d in ch._crossings(t, w["dck"], t_judge - period) if d > 0]
    outs = [tc for tc, _ in ch._crossings(t, w["dq"], t_judge)]
    seg = t >= t_judge
    swing = min(w["dq"][seg].max(), -w["dq"][seg].min())
    delays = []
    for to in outs:
        before = [tr for tr in rises if tr < to]
        if before:
            delays.append(to - before[-1])
    ok, why = True, ""
    if abs(len(outs) - DIV2_JUDGED) > 1:
        ok, why = False, f"{len(outs)} output edges in {DIV2_JUDGED} periods"
    elif not delays or max(delays) > period / 2 + EDGE:
        ok, why = False, "output edge not within half a period of a rising clock"
    elif swing < NEED_V:
        ok, why = False, f"output swing {swing:.3f} V < {NEED_V:.3f} V"
    return {"ok": ok, "why": why, "swing": swing,
            "ck_q_s": float(np.mean(delays)) if delays else math.nan}


def div2_max_clock(corner, dlatch_text=None, steps=6, master=DLATCH,
                   master_text=None):
    """Highest clock (Hz) at which the DIV2 divides, by bisection in log f
    between DIV2_F_LO and DIV2_F_HI (resolution 40^(1/2^steps))."""
    lo, hi = DIV2_F_LO, DIV2_F_HI
    if not div2(corner, lo, dlatch_text, master, master_text)["ok"]:
        return 0.0
    for _ in range(steps):
        mid = math.sqrt(lo * hi)
        if div2(corner, mid, dlatch_text, master, master_text)["ok"]:
            lo = mid
        else:
            hi = mid
    return lo


def transparent_headroom(name="ebcml_xorlatch_1", corner="slow",
                         scheme="library"):
    """DC, clock at 1, every data combination, on the hand CDL (its node
    names are known): V(T) (the tail top), V(TS) (between the two tail
    devices) and the tail current. Returns rows [{combo, vt, vts, itail}]."""
    c = cells.cell(name)
    text, ports = ch.cell_netlist(name)
    bias_text, bias_line = ch._bias()
    v = sim.vdd(corner)
    ck_idx = cells.clock_index(name)
    data_idx = [j for j in range(len(c["inputs"])) if j != ck_idx]
    body = [f"Vvdd_bias vdd_bias 0 {v}", bias_line]
    ctl = ["op"]
    combos = list(sequence(name))[:2 ** len(data_idx)]
    for k, combo in enumerate(combos):
        conn = {"VBN": "vbn", "VDD": f"vdd{k}", "VSS": "0",
                "Z_P": f"z{k}p", "Z_N": f"z{k}n"}
        body.append(f"Vvdd{k} vdd{k} 0 {v}")
        for j, pair in enumerate(c["inputs"]):
            nets = (f"i{k}_{j}p", f"i{k}_{j}n")
            conn.update(zip(pair, nets))
            val = True if j == ck_idx else combo[data_idx.index(j)]
            body.append(ch._drive(f"i{k}_{j}", nets, val, corner,
                                  ch.pair_shift(name, j, scheme)))
        body.append(sim.instance(f"d{k}", name, ports, conn))
        ctl += [sim.echo(f"vt{k}", f"v(xd{k}.t)"),
                sim.echo(f"vts{k}", f"v(xd{k}.ts)"),
                sim.echo(f"it{k}", f"-i(vvdd{k})"),
                sim.echo(f"dz{k}", f"v(z{k}p)-v(z{k}n)")]
    res, _ = sim.run(sim.deck(corner, "\n".join(body), "\n".join(ctl),
                              [bias_text, text], f"{name} headroom"),
                     f"{name}-headroom-{corner}")
    return [{"combo": combo, "vt": res[f"vt{k}"], "vts": res[f"vts{k}"],
             "itail": res[f"it{k}"], "dz": res[f"dz{k}"]}
            for k, combo in enumerate(combos)]


# --------------------------------------------------------------------------
# Datasheet figures

LATCH_KEYS = ("swing_v", "tail_ua", "fo1_ps", "fo4_ps", "ck_q_ps", "toggle_ghz")


def measure(netlists, corners=tuple(tech.CORNERS)):
    """Datasheet entries of every latch from `netlists` ({cell: extracted
    text}, with ebcml_dlatch_1 and the bias cell's driver, ch.DRIVER):
    per corner the transparent DC swing and tail current (clock at 1),
    the worst data arc's FO1/FO4 delay (transparent), CK->Z (function
    bench), and toggle_ghz = the highest clock of a DIV2 with this latch
    as master. Errors of the DC and function checks go to "checks"."""
    dl = netlists[DLATCH]
    calls = {}
    for n in cells.latch_cells():
        for c in corners:
            calls["dc", n, c] = lambda n=n, c=c: ch.dc_logic(n, c, netlists[n])
            calls["fn", n, c] = lambda n=n, c=c: function(n, c, netlists[n], dl)
            calls["div", n, c] = lambda n=n, c=c: div2_max_clock(
                c, dl, master=n, master_text=netlists[n])
            for a in ch.arcs(n):
                for f in (1, 4):
                    calls["dly", n, c, a, f] = lambda n=n, c=c, a=a, f=f: ch.delay(
                        n, c, f, netlists[n], a, netlists[ch.DRIVER])
    res = sim.parallel(calls)
    data = {}
    for n in cells.latch_cells():
        entry = {"checks": {}}
        for c in corners:
            rows = res["dc", n, c]["rows"]
            fn = res["fn", n, c]
            entry[c] = {
                "swing_v": round(min(min(r["swing"]) for r in rows), 4),
                "tail_ua": round(sum(r["tail_current"] for r in rows)
                                 / len(rows) * 1e6, 1),
                "fo1_ps": round(max(res["dly", n, c, a, 1][2]
                                    for a in ch.arcs(n)) * 1e12, 1),
                "fo4_ps": round(max(res["dly", n, c, a, 4][2]
                                    for a in ch.arcs(n)) * 1e12, 1),
                "ck_q_ps": round(fn["ck_q_s"] * 1e12, 1),
                "toggle_ghz": round(res["div", n, c] / 1e9, 2)}
            entry["checks"][c] = list(res["dc", n, c]["errors"]) + fn["errors"]
        data[n] = entry
    return data


def headroom_markdown(rows, name="ebcml_xorlatch_1", corner="slow"):
    """A section for reports/headroom.md from transparent_headroom rows."""
    L = ["", f"## {name}, transparent (clock at 1), {corner}, hand CDL", "",
         f"V(T) must be >= {tech.MIN_TAIL_STACK_V:.2f} V.", "",
         "| data inputs | V(T) (V) | V(TS) (V) | I tail (uA) | Z diff (V) | ok |",
         "|---|---|---|---|---|---|"]
    for r in rows:
        ok = r["vt"] >= tech.MIN_TAIL_STACK_V and abs(r["dz"]) >= NEED_V
        L.append(f"| {', '.join(str(int(v)) for v in r['combo'])} | {r['vt']:.3f} | "
                 f"{r['vts']:.3f} | {r['itail'] * 1e6:.1f} | {r['dz']:+.3f} | "
                 f"{'yes' if ok else 'NO'} |")
    return "\n".join(L) + "\n"
