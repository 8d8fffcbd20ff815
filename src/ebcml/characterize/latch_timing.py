"""Clocked-cell Liberty figures of the latches (cells.latch_cells()), from
ngspice runs on the Magic RC-extracted cells: the CK->Z NLDM tables, setup
and hold constraint tables, and the minimum clock pulse width. The D->Z
(transparent) arcs are delay.py's ordinary NLDM bench with the clock held at 1.

A latch is transparent while CK = 1 (V(CK_P) - V(CK_N) > 0) and closes at
the clock's falling differential zero crossing, so its constraints are
setup_falling / hold_falling on CK_P. All times are between differential
zero crossings (the Liberty header's 50 % thresholds).

Capture criterion (setup, hold, pulse width): TECH.LATCH_SAMPLE_PS after
the clock closed, the output differential has the expected sign and at
least bench.need_v (the DC logic criterion). Setup: the data pin moves to a new
value x ps before the closing crossing; setup = the smallest x at which the
new value is captured. Hold: the data pin moves away from the captured
value h ps after the crossing; hold = the smallest h at which the old value
stays. Both are found by a bracketing search (several offsets per deck, one
latch copy each): LATCH_SEARCH_ROUNDS rounds, each round splitting the
bracket by LATCH_SEARCH_SPLIT; the table holds the passing end (the
conservative side, within the stated resolution).
"""
import numpy as np

from .. import cells, tech
from . import bench, delay, energy, sim

EDGE_PS = 20.0      # data edges of the CK->Z bench (not a table index)


def _ts(t_ps):
    """A PWL time (ps) as written to the deck (s)."""
    return float(f"{t_ps * 1e-12:.5e}")


def _pwl(points):
    return " ".join(f"{_ts(t):.5e} {v:.4f}" for t, v in points)


def _pair_source(tag, nets, edges, value0, hi, lo):
    """Ideal differential pair: starts at value0; edges [(t_cross_ps,
    ramp_ps)] toggle it, each ramp centred on its zero crossing (crossings
    strictly increasing). When two crossings are closer than their ramps'
    mean (the ramps overlap), the pulse between them is a runt triangle:
    both ramps keep their slope and meet where their lines cross, the peak
    (or trough) of the differential reaching only
    2 * (hi - lo) * d / (ramp1 + ramp2) from zero (d: the crossings'
    distance; equal ramps: d / ramp of a full pulse's hi - lo). The pulse
    still crosses zero at both crossings, and the PWL (as written) stays
    strictly increasing in time."""
    pts_p, val, prev = [(0.0, hi if value0 else lo)], value0, None
    for tc, ramp in edges:
        if prev is not None and tc <= prev[0]:
            raise ValueError(f"{tag}: crossings not increasing: {edges}")
        a, b = (hi, lo) if val else (lo, hi)
        start = (tc - ramp / 2, a)
        if prev is not None and _ts(start[0]) <= _ts(pts_p[-1][0]):
            # overlapping ramps: the meeting point of the two lines
            # (slopes +-swing / ramp through the crossings) replaces the
            # previous ramp's end and this ramp's start
            tp, kp, k = prev[0], 1 / prev[1], 1 / ramp
            t = (kp * tp + k * tc) / (kp + k)
            v = (hi + lo) / 2 + (b - a) * (t - tc) / ramp
            pts_p[-1] = (t, v)
        else:
            pts_p.append(start)
        pts_p.append((tc + ramp / 2, b))
        prev, val = (tc, ramp), not val
    if any(_ts(t1) <= _ts(t0) for (t0, _), (t1, _) in zip(pts_p, pts_p[1:])):
        raise ValueError(f"{tag}: edges too close for a PWL: {edges}")
    pts_n = [(t, hi + lo - v) for t, v in pts_p]
    p, n = nets
    return f"V{tag}p {p} 0 pwl({_pwl(pts_p)})\nV{tag}n {n} 0 pwl({_pwl(pts_n)})"


def _copy(name, k, ports, corner, sources, load_ff, statics, ck_nets=None):
    """Lines of latch copy k: pins with a source in `sources` ({pin index:
    (edges, value0)}, nets c<k>_<j>p/n) are driven by it, the other data
    pins sit at statics[stem]; ck_nets: the clock pins on these shared nets.
    One supply vdd<k> (its current: the copy's energy), load_ff on each
    output."""
    c = cells.cell(name)
    ck = cells.clock_index(name)
    body, ins = [f"Vvdd{k} vdd{k} 0 {sim.vdd(corner)}"], []
    for j, pair in enumerate(c["inputs"]):
        nets = (f"c{k}_{j}p", f"c{k}_{j}n")
        if j == ck and ck_nets is not None:
            ins.append(ck_nets)
            continue
        ins.append(nets)
        if j in sources:
            edges, value0 = sources[j]
            body.append(_pair_source(f"c{k}_{j}", nets, edges, value0,
                                     *bench.pair_levels(name, j, corner)))
        else:
            body.append(bench._drive(f"c{k}_{j}", nets, statics[pair[0][:-2]],
                                     corner, cells.swing(name), bench.pair_shift(name, j)))
    outs = [(f"z{k}p", f"z{k}n")]
    body.append(sim.instance(f"dut{k}", name, ports,
                             bench._conn(name, ins, outs, vdd=f"vdd{k}")))
    body += [f"Cl{k}p z{k}p 0 {load_ff}f", f"Cl{k}n z{k}n 0 {load_ff}f"]
    return body


def _deck(name, corner, netlist_text, copies, stop_ps, title, shared_ck=None,
          step_ps=tech.LIB_STEP_PS):
    """A deck of latch copies: copies = [(sources, load_ff, statics)].
    shared_ck: (edges, value0) of one clock source driving every copy's
    clock pins (nets ckp/ckn) instead of per-copy clock sources."""
    text, ports = bench.cell_netlist(name, netlist_text)
    bias_text, bias_line = bench._bias(name)
    v = sim.vdd(corner)
    ck = cells.clock_index(name)
    body = [f"Vvdd_bias vdd_bias 0 {v}", bias_line]
    if shared_ck is not None:
        body.append(_pair_source("ck", ("ckp", "ckn"), *shared_ck,
                                 *bench.pair_levels(name, ck, corner)))
    ctl = [sim.WRDATA_SETUP.strip(),
           f"tran {step_ps}p {stop_ps}p"]
    vecs = []
    for k, (sources, load, statics) in enumerate(copies):
        body += _copy(name, k, ports, corner, sources, load, statics,
                      None if shared_ck is None else ("ckp", "ckn"))
        ctl += [f"let dz{k} = v(z{k}p)-v(z{k}n)", f"let idd{k} = -i(vvdd{k})"]
        vecs += [f"dz{k}", f"idd{k}"]
    if shared_ck is not None:
        ctl += ["let dck = v(ckp)-v(ckn)", "let ick = -i(vckp)"]
        vecs += ["dck", "ick"]
    ctl += ["wrdata wave.txt " + " ".join(vecs), sim.echo("done", "1")]
    return sim.deck(corner, "\n".join(body), "\n".join(ctl),
                    [bias_text, text], title)


def expected_z(name, statics, stem, value):
    """Z of the transparent latch with data pin `stem` at `value`."""
    vals = dict(statics, **{stem: value})
    return bool(cells.cell(name)["logic"](*[vals[s] for s in bench.arcs(name)]))


# --------------------------------------------------------------------------
# CK -> Z (rising_edge) NLDM tables

def ck_deck(name, corner, tr_ps, loads_ff, netlist_text):
    """CK->Z: data arc bench.arcs(name)[0] is set during a hold phase, then the
    clock opens: edge 1 (output rises) at LATCH_CK_EDGES_PS[1], edge 2
    (output falls) at [3]; one copy per load."""
    ck = cells.clock_index(name)
    stem = bench.arcs(name)[0]
    j = [p[:-2] for p, _ in cells.cell(name)["inputs"]].index(stem)
    statics = bench.sensitizing(name, stem)
    # data value giving Z = 0 first
    d0 = expected_z(name, statics, stem, True) is False
    f0, r1, f1, r2 = tech.LATCH_CK_EDGES_PS
    ramp = bench.ramp_ps(tr_ps)
    ck_edges = [(f0, ramp), (r1, ramp), (f1, ramp), (r2, ramp)]
    d_edges = [((f0 + r1) / 2, EDGE_PS), ((f1 + r2) / 2, EDGE_PS)]
    copies = [({j: (d_edges, d0)}, cl, statics) for cl in loads_ff]
    stop = r2 + (r2 - f1)
    return _deck(name, corner, netlist_text, copies, stop,
                 f"{name} CK->Z {corner} tr {tr_ps} ps",
                 shared_ck=(ck_edges, True))


def ck_analyse(work, n_loads, vdd, swing, tr_ps):
    """cell_rise/fall, rise/fall_transition (s), rise/fall_energy (J) per
    copy of a ck_deck run (rise: edge 1; fall: edge 2) with clock
    transition tr_ps. The output edge must come after the clock's ramp
    began (an edge before it is data leaking through a closed latch: an
    error) and before the clock closes again; it may come before the
    clock's zero crossing: a negative delay, recorded as measured (the
    fast latches flip while the clock still favours the hold pair by a
    few tens of mV when its ramp is slow and their load small)."""
    w = sim.read_wrdata(work / "wave.txt")
    t = w["time"]
    f0, r1, f1, r2 = (x * 1e-12 for x in tech.LATCH_CK_EDGES_PS)
    half_ramp = bench.ramp_ps(tr_ps) * 1e-12 / 2
    stop = t[-1]
    tck1 = bench._cross(t, w["dck"], 0.0, (f0 + r1) / 2, +1)
    tck2 = bench._cross(t, w["dck"], 0.0, (f1 + r2) / 2, +1)
    lo_, hi_ = tech.LIB_SLEW_LOW, tech.LIB_SLEW_HIGH
    out = {k: [] for k in ("cell_rise", "cell_fall", "rise_transition",
                           "fall_transition", "rise_energy", "fall_energy")}
    for k in range(n_loads):
        y = w[f"dz{k}"]
        # settled levels: just after the data moved in the hold phases
        low = y[(t > (f0 + r1) / 2 + 50e-12) & (t < (f0 + r1) / 2 + 150e-12)].mean()
        high = y[(t > (f1 + r2) / 2 + 50e-12) & (t < (f1 + r2) / 2 + 150e-12)].mean()
        if high - low < 0.5 * swing:
            raise sim.SimError(f"{work}: copy {k} does not switch on the "
                               f"clock ({low:+.3f} -> {high:+.3f} V)")
        a, b = low + lo_ * (high - low), low + hi_ * (high - low)
        # search from the hold phases (data moved, clock not yet ramping)
        s1, s2 = (f0 + r1) / 2 + 150e-12, (f1 + r2) / 2 + 150e-12
        tz1 = bench._cross(t, y, 0.0, s1, +1)
        tz2 = bench._cross(t, y, 0.0, s2, -1)
        if not (r1 - half_ramp < tz1 < f1 - half_ramp and r2 - half_ramp < tz2):
            raise sim.SimError(f"{work}: copy {k} output edge not inside the "
                               f"clock's open phase (from its ramp's start)")
        out["cell_rise"].append(tz1 - tck1)
        out["cell_fall"].append(tz2 - tck2)
        out["rise_transition"].append(bench._cross(t, y, b, s1, 1)
                                      - bench._cross(t, y, a, s1, 1))
        out["fall_transition"].append(bench._cross(t, y, a, s2, -1)
                                      - bench._cross(t, y, b, s2, -1))
        half = 0.5 * (r1 - f0)
        out["rise_energy"].append(energy.edge_energy(
            t, w[f"idd{k}"], tck1 - half, f1 - half, vdd))
        out["fall_energy"].append(energy.edge_energy(
            t, w[f"idd{k}"], tck2 - half, stop, vdd))
    # Clock pin capacitance as delay.analyse's input pins: charge of the
    # P source over its first rising edge / swing / copies.
    win = (t >= (f0 + r1) / 2) & (t <= tck1 + 0.45 * (f1 - r1))
    out["input_cap"] = np.trapezoid(w["ick"][win], t[win]) \
        / swing / n_loads
    return out


# --------------------------------------------------------------------------
# Setup, hold: bracketing search

def constraint_deck(name, corner, stem, kind, rising, tr_ck_ps, trials,
                    netlist_text):
    """One deck: the clock (transition tr_ck_ps) closes at
    LATCH_CLOSE_PS; per trial (tr_d_ps, x_ps) one copy whose data pin
    `stem` moves (rising: 0 -> 1) with its crossing at LATCH_CLOSE_PS + x
    (setup: x = -offset before the close; hold: x = +offset after)."""
    j = [p[:-2] for p, _ in cells.cell(name)["inputs"]].index(stem)
    statics = bench.sensitizing(name, stem)
    close = tech.LATCH_CLOSE_PS
    copies = [({j: ([(close + x, bench.ramp_ps(tr_d))], not rising)},
               tech.LATCH_CONSTRAINT_LOAD_FF, statics) for tr_d, x in trials]
    return _deck(name, corner, netlist_text, copies,
                 close + tech.LATCH_SAMPLE_PS + 10,
                 f"{name} {kind} {stem} {'rise' if rising else 'fall'} "
                 f"{corner} ck tr {tr_ck_ps} ps",
                 shared_ck=([(close, bench.ramp_ps(tr_ck_ps))], True),
                 step_ps=tech.LATCH_PASS_FAIL_STEP_PS)


def captured(work, n, want, name, sample_ps=tech.LATCH_CLOSE_PS + tech.LATCH_SAMPLE_PS):
    """Per copy: True when its output at sample_ps is `want` (a list of
    bools) by at least bench.need_v(name)."""
    w = sim.read_wrdata(work / "wave.txt")
    ts = sample_ps * 1e-12
    out = []
    for k in range(n):
        d = float(np.interp(ts, w["time"], w[f"dz{k}"]))
        out.append((d > 0) == want[k] and abs(d) >= bench.need_v(name))
    return out


def search_resolution_ps():
    """Width of the final bracket of the search (ps)."""
    lo, hi = tech.LATCH_SEARCH_RANGE_PS
    return (hi - lo) / (tech.LATCH_SEARCH_FIRST - 1) \
        / (tech.LATCH_SEARCH_SPLIT + 1) ** (tech.LATCH_SEARCH_ROUNDS - 1)


def _boundary(xs, ok, passes_high):
    """New bracket (lo, hi) from trial offsets xs (ascending) and their
    outcomes; outcomes must change once (monotone)."""
    flips = [i for i in range(len(xs) - 1) if ok[i] != ok[i + 1]]
    want_first = not passes_high
    if ok[0] != want_first or ok[-1] == want_first or len(flips) != 1:
        raise sim.SimError(f"no single pass/fail boundary in offsets "
                           f"{xs} ps: {ok}")
    i = flips[0]
    return xs[i], xs[i + 1]


def _round_points(a, b, r):
    """Trial points of search round r in the bracket (a, b): round 0 spans
    the range with its ends (they must bracket), later rounds split the
    bracket's inside."""
    pts = np.linspace(a, b, tech.LATCH_SEARCH_FIRST) if r == 0 else \
        np.linspace(a, b, tech.LATCH_SEARCH_SPLIT + 2)[1:-1]
    return [float(x) for x in pts]


def _next_bracket(a, b, xs, ok, r, passes_high):
    """The bracket after round r: from the trials, plus (after round 0) the
    old ends with their known outcomes."""
    if r == 0:
        return _boundary(xs, ok, passes_high)
    return _boundary([a] + xs + [b], [not passes_high] + ok + [passes_high],
                     passes_high)


def constraints(netlist_text, name, corner, stem, kind, rising, tr_ck_ps,
                tr_ds_ps):
    """{tr_d: constraint (ps)} for one clock transition: setup (kind
    "setup") or hold ("hold") of data pin `stem` moving `rising`."""
    statics = bench.sensitizing(name, stem)
    new = expected_z(name, statics, stem, rising)
    want = new if kind == "setup" else not new
    # pass region: setup passes for early data (x low), hold for late (x high)
    passes_high = kind == "hold"
    lo, hi = tech.LATCH_SEARCH_RANGE_PS
    brackets = {tr: (lo, hi) for tr in tr_ds_ps}
    for r in range(tech.LATCH_SEARCH_ROUNDS):
        trials, xs = [], {}
        for tr, (a, b) in brackets.items():
            xs[tr] = _round_points(a, b, r)
            trials += [(tr, x) for x in xs[tr]]
        deck = constraint_deck(name, corner, stem, kind, rising, tr_ck_ps,
                               trials, netlist_text)
        _, work = sim.run(deck, f"lib-{name}-{kind}-{stem}-"
                          f"{'r' if rising else 'f'}-{corner}-ck{tr_ck_ps:g}-{r}")
        ok = captured(work, len(trials), [want] * len(trials), name)
        i = 0
        for tr in tr_ds_ps:
            n = len(xs[tr])
            brackets[tr] = _next_bracket(*brackets[tr], xs[tr], ok[i:i + n],
                                         r, passes_high)
            i += n
    # the passing end: setup = -(largest passing x), hold = smallest passing x
    return {tr: (-brackets[tr][0] if kind == "setup" else brackets[tr][1])
            for tr in tr_ds_ps}


# --------------------------------------------------------------------------
# Minimum clock pulse width (high)

def pulse_deck(name, corner, widths_ps, rising, netlist_text):
    """Per width one copy with its own clock: high (transparent, data at the
    old value), closed at LATCH_CK_EDGES_PS[0]; the data moves to the new
    value; then a high pulse of `width` (between zero crossings, clock
    transition LATCH_PULSE_TR_PS) from LATCH_CK_EDGES_PS[1]. A width below
    the full edge bench.ramp_ps(LATCH_PULSE_TR_PS) is a runt triangle at
    the same slopes (_pair_source): it crosses zero at both ends, its
    differential peak width / ramp of a full pulse's."""
    ck = cells.clock_index(name)
    stem = bench.arcs(name)[0]
    j = [p[:-2] for p, _ in cells.cell(name)["inputs"]].index(stem)
    statics = bench.sensitizing(name, stem)
    f0, r1 = tech.LATCH_CK_EDGES_PS[:2]
    ramp = bench.ramp_ps(tech.LATCH_PULSE_TR_PS)
    copies = [({j: ([((f0 + r1) / 2, EDGE_PS)], not rising),
                ck: ([(f0, ramp), (r1, ramp), (r1 + wd, ramp)], True)},
               tech.LATCH_CONSTRAINT_LOAD_FF, statics) for wd in widths_ps]
    close = r1 + max(widths_ps)
    return _deck(name, corner, netlist_text, copies,
                 close + tech.LATCH_SAMPLE_PS + 10,
                 f"{name} pulse width {'rise' if rising else 'fall'} {corner}",
                 step_ps=tech.LATCH_PASS_FAIL_STEP_PS)


def min_pulse_width_high(netlist_text, name, corner):
    """Smallest clock high pulse (ps, zero crossing to zero crossing) that
    captures a new value, the worse of both data values."""
    stem = bench.arcs(name)[0]
    statics = bench.sensitizing(name, stem)
    r1 = tech.LATCH_CK_EDGES_PS[1]
    out = []
    for rising in (True, False):
        want = expected_z(name, statics, stem, rising)
        a, b = tech.LATCH_PULSE_RANGE_PS
        for r in range(tech.LATCH_SEARCH_ROUNDS):
            ws = _round_points(a, b, r)
            _, work = sim.run(pulse_deck(name, corner, ws, rising, netlist_text),
                              f"lib-{name}-mpw-{corner}-{int(rising)}-{r}")
            ok = captured(work, len(ws), [want] * len(ws), name,
                          r1 + max(ws) + tech.LATCH_SAMPLE_PS)
            a, b = _next_bracket(a, b, ws, ok, r, True)
        out.append(b)
    return max(out)


# --------------------------------------------------------------------------
# Everything of the latches, in parallel

def measure(netlists, names=None, corners=None, quiet=False):
    """{cell: {corner: clocked-cell figures}}: "ck_arc" (CK->Z tables like
    delay.measure's, ps and fJ), "setup"/"hold" ({stem: {rise_constraint_ps,
    fall_constraint_ps: [tr_d][tr_ck]}}), "min_pulse_width_high_ps"."""
    names = list(names or cells.latch_cells())
    corners = list(corners or tech.CORNERS)
    trs, ctr = tech.LIB_TRANSITIONS_PS, tech.LATCH_CONSTRAINT_TRANSITIONS_PS
    calls = {}
    for n in names:
        nl = netlists[n]
        for c in corners:
            for i, tr in enumerate(trs):
                calls["ck", n, c, i] = lambda n=n, c=c, tr=tr, nl=nl: ck_analyse(
                    sim.run(ck_deck(n, c, tr, cells.lib_loads(n), nl),
                            f"lib-{n}-ck-{c}-{tr:g}")[1],
                    len(cells.lib_loads(n)), sim.vdd(c), cells.swing(n), tr)
            calls["mpw", n, c] = lambda n=n, c=c, nl=nl: \
                min_pulse_width_high(nl, n, c)
            for stem in bench.arcs(n):
                for kind in ("setup", "hold"):
                    for rising in (True, False):
                        for tc in ctr:
                            calls[kind, n, c, stem, rising, tc] = \
                                lambda n=n, c=c, s=stem, k=kind, r=rising, \
                                tc=tc, nl=nl: constraints(nl, n, c, s, k, r,
                                                          tc, ctr)
    res = sim.parallel(calls, quiet)
    out = {}
    for n in names:
        out[n] = {}
        for c in corners:
            rows = [res["ck", n, c, i] for i in range(len(trs))]
            arc = delay.arc_tables(rows)
            cons = {}
            for kind in ("setup", "hold"):
                cons[kind] = {}
                for stem in bench.arcs(n):
                    cons[kind][stem] = {
                        ("rise" if rising else "fall") + "_constraint_ps":
                        [[round(res[kind, n, c, stem, rising, tc][td], 2)
                          for tc in ctr] for td in ctr]
                        for rising in (True, False)}
            out[n][c] = {"ck_arc": arc, **cons,
                         "min_pulse_width_high_ps": round(res["mpw", n, c], 2)}
    return out


# --------------------------------------------------------------------------
# Checks from scratch (tests/test_liberty.py)

def verify_constraint(netlist_text, name, corner, stem, kind, rising, tr_ck_ps,
                      tr_d_ps, value_ps, margin_ps):
    """(at the table value, margin_ps beyond it on the failing side): whether
    each captures as the constraint says it must. A right table gives
    (True, False): the value passes, a little less fails."""
    statics = bench.sensitizing(name, stem)
    new = expected_z(name, statics, stem, rising)
    want = new if kind == "setup" else not new
    # setup: data at -value passes, later (x higher) fails;
    # hold: data at +value passes, earlier (x lower) fails
    x = -value_ps if kind == "setup" else value_ps
    toward_fail = margin_ps if kind == "setup" else -margin_ps
    trials = [(tr_d_ps, x), (tr_d_ps, x + toward_fail)]
    _, work = sim.run(constraint_deck(name, corner, stem, kind, rising,
                                      tr_ck_ps, trials, netlist_text),
                      f"lib-verify-{name}-{kind}-{stem}-{corner}")
    return tuple(captured(work, 2, [want, want], name))


def resim_ck(netlist_text, name, corner="typ", point=None):
    """(cell_rise, cell_fall) in ps of one CK->Z table point, afresh."""
    i, j = point or tech.LIB_RESIM_POINT
    _, work = sim.run(ck_deck(name, corner, tech.LIB_TRANSITIONS_PS[i],
                              (cells.lib_loads(name)[j],), netlist_text),
                      f"lib-resim-ck-{name}-{corner}")
    r = ck_analyse(work, 1, sim.vdd(corner), cells.swing(name),
                   tech.LIB_TRANSITIONS_PS[i])
    return r["cell_rise"][0] * 1e12, r["cell_fall"][0] * 1e12
