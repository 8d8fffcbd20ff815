"""Toggle rate: the highest square-wave input a gate's output still follows
with enough swing, and the highest clock of a DIV2 (two D latches, or a
latch under test as master), by bisection in log f."""
import math

import numpy as np

from .. import cells, tech
from . import bench, dc, delay, latch, sim


# Criterion: a clock of frequency f (square wave, the output toggles twice a
# period) passes if, over the last two periods, the DUT's output differential
# reaches at least +TOGGLE_SWING_FRACTION x DC swing and at most minus that.
# The DC swing is the smallest |V(Z_P)-V(Z_N)| of dc_logic at the corner.
# Bench: ideal square wave -> driver (the family's buffer) -> DUT arc -> one load (FO1),
# the bench of _chain.
_TOGGLE_PERIODS = 6


_TOGGLE_F_LO, _TOGGLE_F_HI = 1e9, 100e9


def toggle_job(name, arc, corner, freq):
    return f"{name}-toggle-{arc}-{corner}-{freq / 1e9:.2f}G"


def toggle_passes(name, corner, freq, dc_swing, netlist_text=None, arc=None,
                  driver_text=None, statics=None):
    period = 1 / freq
    edge = min(delay._DELAY_EDGE, period / 10)

    def source(p, n, hi, lo):
        pw = period / 2 - edge
        return (f"Vsp {p} 0 pulse({lo} {hi} 0 {edge} {edge} {pw} {period})\n"
                f"Vsn {n} 0 pulse({hi} {lo} 0 {edge} {edge} {pw} {period})")
    arc = arc or bench.arcs(name)[0]
    body, nets = bench._chain(name, corner, netlist_text, 1, source, arc,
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
        res = dc.dc_logic(name, corner, netlist_text)
        if res["errors"]:
            raise ValueError("; ".join(res["errors"]))
        dc_swing = min(min(r["swing"]) for r in res["rows"])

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


# DIV2 bench: clock periods simulated, and the last periods judged (the
# first settle from the initial condition).
DIV2_PERIODS, DIV2_JUDGED = 14, 8


DIV2_F_LO, DIV2_F_HI = 1e9, 40e9


def div2_deck(corner, f_clk, dlatch_text=None, master=latch.DLATCH, master_text=None):
    """DIV2: master (transparent while CK = 0: its clock pair swapped) and
    a D-latch slave (transparent while CK = 1); master output = slave Z
    inverted, slave D = master Z. Ideal clocks at each clock pin's level.
    The slave output starts at 1 (.ic), the rest settles.

    master: a D latch (D = ~Q) or an XOR-latch (A = ~Q, B = 0: the PRBS's
    own XOR-latch -> D-latch loop), so the divider's highest clock is a
    speed figure of each latch; the slave is the master's family's D
    latch."""
    slave = cells.partner(master, "dlatch")
    text, ports = bench.cell_netlist(slave, dlatch_text)
    texts = [text]
    m_ports = ports
    if master != slave:
        if dlatch_text is not None and master_text is None:
            raise ValueError(f"{master}: give its netlist from the same source "
                             f"as the {slave} one")
        m_text, m_ports = bench.cell_netlist(master, master_text)
        texts.append(m_text)
    bias_text, bias_line = bench._bias(master)
    v = sim.vdd(corner)
    hi, lo = bench.pair_levels(slave, 1, corner)
    m_ck = cells.clock_index(master)
    mhi, mlo = bench.pair_levels(master, m_ck, corner)
    period = 1 / f_clk
    base = {"VBN": "vbn", "VDD": "vdd", "VSS": "0"}
    m_conn = dict(base, CK_P="mckn", CK_N="mckp", Z_P="mp", Z_N="mn")
    body = [f"Vvdd vdd 0 {v}", f"Vvdd_bias vdd_bias 0 {v}", bias_line,
            latch._clock_pair("ck", ("ckp", "ckn"), period, hi, lo, period / 2),
            latch._clock_pair("mck", ("mckp", "mckn"), period, mhi, mlo, period / 2)]
    if master == slave:
        m_conn.update(D_P="qn", D_N="qp")
    else:
        bhi, blo = bench.pair_levels(master, 1, corner)
        m_conn.update(A_P="qn", A_N="qp", B_P="bp", B_N="bn")
        body += [f"Vbp bp 0 {blo}", f"Vbn bn 0 {bhi}"]
    body += [sim.instance("m", master, m_ports, m_conn),
             sim.instance("s", slave, ports, dict(base, D_P="mp", D_N="mn",
                                                  CK_P="ckp", CK_N="ckn",
                                                  Z_P="qp", Z_N="qn")),
             f".ic v(qp)={v} v(qn)={v - cells.swing(slave)}"]
    stop = DIV2_PERIODS * period + period / 2
    ctl = (sim.WRDATA_SETUP +
           f"tran {period / 400} {stop} 0 {period / 200}\n"
           "let dck = v(ckp)-v(ckn)\nlet dq = v(qp)-v(qn)\n"
           "wrdata wave.txt dck dq\n" + sim.echo("done", "1"))
    return sim.deck(corner, "\n".join(body), ctl, [bias_text] + texts,
                    f"DIV2 ({master} master) at {f_clk / 1e9:.2f} GHz")


def div2(corner, f_clk, dlatch_text=None, master=latch.DLATCH, master_text=None):
    """One DIV2 run: {"ok", "ck_q_s", "swing", "why"}. It divides when, in
    the judged periods, the output crosses zero exactly once a clock period,
    always after a rising clock edge and before the next falling one, and
    swings past the slave's need_v both ways."""
    _, work = sim.run(div2_deck(corner, f_clk, dlatch_text, master, master_text),
                      f"div2-{master}-{corner}-{f_clk / 1e9:.2f}G")
    w = sim.read_wrdata(work / "wave.txt")
    t = w["time"]
    period = 1 / f_clk
    t_judge = t[-1] - DIV2_JUDGED * period
    rises = [tc for tc, d in bench._crossings(t, w["dck"], t_judge - period) if d > 0]
    outs = [tc for tc, _ in bench._crossings(t, w["dq"], t_judge)]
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
    elif not delays or max(delays) > period / 2 + latch.EDGE:
        ok, why = False, "output edge not within half a period of a rising clock"
    elif swing < bench.need_v(master):
        ok, why = False, f"output swing {swing:.3f} V < {bench.need_v(master):.3f} V"
    return {"ok": ok, "why": why, "swing": swing,
            "ck_q_s": float(np.mean(delays)) if delays else math.nan}


def div2_max_clock(corner, dlatch_text=None, steps=tech.DIV2_BISECTION_STEPS,
                   master=latch.DLATCH, master_text=None):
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
