"""Delay and transition arcs.

Datasheet: FO1/FO4 delay of every arc through the driver chain
(bench._chain), average of rise and fall, input to output differential
zero crossings.

Liberty (NLDM), one deck per cell, arc, corner and input transition: the
switching input pair is driven by ideal differential PWL ramps (one rising,
one falling edge; the stated transition is 20-80 % of the swing, the full
ramp is transition / 0.6), the other inputs sit at the sensitising
combination (bench.sensitizing), every input pair at its level's shift
(bench.pair_shift). VBN comes from the bias cell netlist (bench._bias). One
DUT copy per load of the cell's family's index (cells.lib_loads), each with
that capacitor on Z_P and on Z_N. Delay: input differential zero crossing to output differential zero
crossing. Transition: 20-80 % of the output differential swing (settled
levels before each edge). Input capacitance: charge drawn by the P-side
source over its rising edge (all copies, Miller included) / swing / copies.
Static power: VDD x the DUT supply current at the operating point before
the first edge. Energy: energy.edge_energy. The tables go to
reports/liberty_tables.json (liberty_tables.measure); views/liberty.py
writes lib/ebcml_<corner>.lib from that file only."""
import numpy as np

from .. import cells, tech
from . import bench, energy, sim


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
    body, nets = bench._chain(name, corner, netlist_text, fanout, source, arc,
                        driver_text, statics, scheme)
    ctl = (sim.WRDATA_SETUP +
           f"tran 0.5p {_DELAY_STOP}\n"
           "let din = v(din_p)-v(din_n)\nlet dout = v(dout_p)-v(dout_n)\n"
           "wrdata wave.txt din dout\n" + sim.echo("done", "1"))
    return sim.deck(corner, body, ctl, nets,
                    f"{name} arc {arc or bench.arcs(name)[0]} delay FO{fanout}")


def delay_from_run(result):
    """(rise, fall, average) delay in s from a delay_deck run: DUT input
    differential zero crossing to output zero crossing; 'rise' is the output
    rising edge (an inverting arc pairs the input's rising edge with the
    output's falling one). An output that does not follow the input (two
    crossings each) is an error."""
    _, work = result
    w = sim.read_wrdata(work / "wave.txt")
    t = w["time"]
    ins = bench._crossings(t, w["din"], _DELAY_T1 / 2)
    outs = bench._crossings(t, w["dout"], _DELAY_T1 / 2)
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
    driven by netlist_texts[its family's buffer]."""
    netlist_texts = netlist_texts or {}
    only_arcs = only_arcs or {}
    keys = [(n, a, c, f) for n in names for a in only_arcs.get(n, bench.arcs(n))
            for c in corners for f in fanouts]
    jobs = [(delay_deck(n, c, f, netlist_texts.get(n), a,
                        netlist_texts.get(cells.partner(n, "buffer"))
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
        f"{name}-delay-{arc or bench.arcs(name)[0]}-{corner}-FO{fanout}"))


def bench_deck(name, arc, corner, tr_ps, loads_ff, netlist_text):
    """One deck: `arc` of `name` switched by a ramp of 20-80 % transition
    tr_ps, one DUT copy per load of loads_ff (fF on each output pin)."""
    c = cells.cell(name)
    idx_pin = [p[:-2] for p, _ in c["inputs"]].index(arc)
    statics = bench.sensitizing(name, arc)
    text, ports = bench.cell_netlist(name, netlist_text)
    bias_text, bias_line = bench._bias(name)
    v, swing = sim.vdd(corner), cells.swing(name)
    hi0, lo0 = v, v - swing
    ramp = bench.ramp_ps(tr_ps) * 1e-12
    t1, t2 = tech.LIB_EDGE1_PS * 1e-12, tech.LIB_EDGE2_PS * 1e-12
    shift = bench.pair_shift(name, idx_pin)
    hi, lo = hi0 - shift, lo0 - shift
    body = [f"Vvdd_bias vdd_bias 0 {v}", bias_line,
            f"Vsp in_p 0 pwl(0 {lo} {t1} {lo} {t1 + ramp} {hi} {t2} {hi} "
            f"{t2 + ramp} {lo})",
            f"Vsn in_n 0 pwl(0 {hi} {t1} {hi} {t1 + ramp} {lo} {t2} {lo} "
            f"{t2 + ramp} {hi})"]
    ctl = [sim.WRDATA_SETUP.strip(),
           f"tran {tech.LIB_STEP_PS}p {tech.LIB_STOP_PS}p",
           "let din = v(in_p)-v(in_n)", "let iin = -i(vsp)"]
    vecs = ["din", "iin"]
    # A latch's clock pair is held at 1: its D->Z arcs are the transparent
    # ones (the clock arc, setup and hold: latch_timing.py).
    ck = cells.clock_index(name)
    for k, cl in enumerate(loads_ff):
        # One supply per copy: its current gives the copy's energy per edge.
        body.append(f"Vvdd{k} vdd{k} 0 {v}")
        ins = []
        for j, pair in enumerate(c["inputs"]):
            stem = pair[0][:-2]
            if j == idx_pin:
                ins.append(("in_p", "in_n"))
            else:
                ins.append((f"s{k}_{j}p", f"s{k}_{j}n"))
                body.append(bench._drive(f"s{k}_{j}", ins[-1],
                                         True if j == ck else statics[stem],
                                         corner, swing, bench.pair_shift(name, j)))
        outs = [(f"o{k}p", f"o{k}n")]
        outs += [(f"o{k}_{j}p", f"o{k}_{j}n")
                 for j in range(1, len(c["outputs"]))]
        body.append(sim.instance(f"dut{k}", name, ports,
                                 bench._conn(name, ins, outs, vdd=f"vdd{k}")))
        body.append(f"Cl{k}p o{k}p 0 {cl}f")
        body.append(f"Cl{k}n o{k}n 0 {cl}f")
        ctl.append(f"let dout{k} = v(o{k}p)-v(o{k}n)")
        ctl.append(f"let idd{k} = -i(vvdd{k})")
        vecs += [f"dout{k}", f"idd{k}"]
    ctl.append("wrdata wave.txt " + " ".join(vecs))
    ctl.append(sim.echo("done", "1"))
    return sim.deck(corner, "\n".join(body), "\n".join(ctl),
                    [bias_text, text],
                    f"{name} {arc} {corner} liberty tr {tr_ps} ps")


def analyse(work, n_loads, vdd, swing):
    """Measurements of one bench run: dict with per-load lists (s) of
    cell_rise, cell_fall, rise_transition, fall_transition (output edges),
    rise_energy, fall_energy (J, edge_energy),
    'positive' (output follows the input), input capacitance (F) and
    supply current (A) per copy."""
    w = sim.read_wrdata(work / "wave.txt")
    t = w["time"]
    t1, t2 = tech.LIB_EDGE1_PS * 1e-12, tech.LIB_EDGE2_PS * 1e-12
    before1 = (t > 0.5 * t1) & (t < 0.95 * t1)
    before2 = (t > t2 - 0.05 * (t2 - t1)) & (t < t2)
    tin_r = bench._cross(t, w["din"], 0.0, t1 * 0.5, +1)
    tin_f = bench._cross(t, w["din"], 0.0, t2 - 1e-12, -1)
    out = {k: [] for k in ("cell_rise", "cell_fall", "rise_transition",
                           "fall_transition", "rise_energy", "fall_energy")}
    stop = t[-1]
    positive = set()
    lo_, hi_ = tech.LIB_SLEW_LOW, tech.LIB_SLEW_HIGH
    for k in range(n_loads):
        y = w[f"dout{k}"]
        v0, v1 = y[before1].mean(), y[before2].mean()
        if abs(v1 - v0) < 0.5 * swing:
            raise sim.SimError(f"{work}: copy {k} does not switch "
                               f"({v0:+.3f} -> {v1:+.3f} V)")
        pos = v1 > v0
        positive.add(pos)
        low, high = min(v0, v1), max(v0, v1)
        a, b = low + lo_ * (high - low), low + hi_ * (high - low)
        # edge 1: output rises if positive
        d1 = +1 if pos else -1
        to1 = bench._cross(t, y, 0.0, t1 - 1e-12, d1)
        to2 = bench._cross(t, y, 0.0, t2 - 1e-12, -d1)
        if not (tin_r - 5e-12 < to1 < t2 and to2 > tin_f - 5e-12):
            raise sim.SimError(f"{work}: copy {k} output does not follow")
        s1 = abs(bench._cross(t, y, b if d1 > 0 else a, t1 - 1e-12, d1)
                 - bench._cross(t, y, a if d1 > 0 else b, t1 - 1e-12, d1))
        s2 = abs(bench._cross(t, y, a if d1 > 0 else b, t2 - 1e-12, -d1)
                 - bench._cross(t, y, b if d1 > 0 else a, t2 - 1e-12, -d1))
        rise = (to1 - tin_r, s1) if pos else (to2 - tin_f, s2)
        fall = (to2 - tin_f, s2) if pos else (to1 - tin_r, s1)
        e1, e2 = (energy.edge_energy(t, w[f"idd{k}"], a, b, vdd)
                  for a, b in ((t1, t2), (t2, stop)))
        out["rise_energy"].append(e1 if pos else e2)
        out["fall_energy"].append(e2 if pos else e1)
        out["cell_rise"].append(rise[0])
        out["rise_transition"].append(rise[1])
        out["cell_fall"].append(fall[0])
        out["fall_transition"].append(fall[1])
    if len(positive) != 1:
        raise sim.SimError(f"{work}: copies disagree on the arc's sense")
    # Input capacitance: charge from the P source over its rising edge.
    win = (t >= t1 - 5e-12) & (t <= tin_r + 0.45 * (t2 - t1))
    q = np.trapezoid(w["iin"][win], t[win])
    out["input_cap"] = q / swing / n_loads
    out["supply_current"] = np.mean([w[f"idd{k}"][before1].mean()
                                     for k in range(n_loads)])
    out["positive"] = positive.pop()
    return out


def _jobs(netlists, names, corners, only=None):
    keys, jobs = [], []
    for n in names:
        for a in bench.arcs(n):
            for c in corners:
                trs = list(enumerate(tech.LIB_TRANSITIONS_PS))
                if only is not None:
                    trs = [trs[only[0]]]
                for i, tr in trs:
                    loads = cells.lib_loads(n) if only is None else \
                        (cells.lib_loads(n)[only[1]],)
                    keys.append((n, a, c, i))
                    jobs.append((bench_deck(n, a, c, tr, loads, netlists[n]),
                                 f"lib-{n}-{a}-{c}-tr{i}"))
    return keys, jobs


def arc_tables(rows):
    """The JSON tables of one arc from its per-transition measurements
    (analyse / latch_timing.ck_analyse rows): delays and transitions in
    ps, energies in fJ, rows = input transitions, columns = loads."""
    out = {}
    for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        out[key + "_ps"] = [[round(x * 1e12, 3) for x in r[key]] for r in rows]
    for key in ("rise_energy", "fall_energy"):
        out[key + "_fj"] = [[round(x * 1e15, 4) for x in r[key]] for r in rows]
    out["input_cap_ff"] = round(
        float(np.mean([r["input_cap"] for r in rows])) * 1e15, 4)
    return out


def measure(netlists, names=None, corners=None, quiet=False):
    """The table dict (JSON content) for `names` at `corners`."""
    names = list(names or cells.lib_cells())
    corners = list(corners or tech.CORNERS)
    keys, jobs = _jobs(netlists, names, corners)
    results = sim.parallel({job: (lambda d=deck, job=job: sim.run(d, job))
                            for deck, job in jobs}, quiet)
    got = {k: analyse(results[job][1], len(cells.lib_loads(k[0])), sim.vdd(k[2]),
                      cells.swing(k[0]))
           for k, (_, job) in zip(keys, jobs)}
    data = {"transitions_ps": list(tech.LIB_TRANSITIONS_PS),
            "loads_ff": {f: list(v) for f, v in tech.LIB_LOADS_FF.items()},
            "slew_thresholds": [tech.LIB_SLEW_LOW, tech.LIB_SLEW_HIGH],
            "corners": {c: {"vdd": sim.vdd(c),
                            "temperature": tech.CORNERS[c][3]}
                        for c in corners},
            "cells": {}}
    for n in names:
        cd = {"area_um2": round(bench.area_um2(n), 4), "corners": {}}
        for c in corners:
            arcs, caps, idd = {}, [], []
            for a in bench.arcs(n):
                rows = [got[(n, a, c, i)]
                        for i in range(len(tech.LIB_TRANSITIONS_PS))]
                arcs[a] = {"positive": bool(rows[0]["positive"]),
                           "sensitizing": bench.sensitizing(n, a),
                           **arc_tables(rows)}
                caps.append(arcs[a]["input_cap_ff"])
                idd += [r["supply_current"] for r in rows]
            cd["corners"][c] = {
                "arcs": arcs,
                "tail_current_ua": round(float(np.mean(idd)) * 1e6, 3),
                "leakage_power_nw": round(float(np.mean(idd)) * sim.vdd(c)
                                          * 1e9, 2)}
        data["cells"][n] = cd
    return data


def resim(netlists, name, arc, corner="typ", point=None):
    """(cell_rise, cell_fall) in ps of one table point, simulated afresh."""
    point = point or tech.LIB_RESIM_POINT
    keys, jobs = _jobs(netlists, [name], [corner], only=point)
    i = [k[1] for k in keys].index(arc)
    r = analyse(sim.run(*jobs[i])[1], 1, sim.vdd(corner), cells.swing(name))
    return r["cell_rise"][0] * 1e12, r["cell_fall"][0] * 1e12


def compare_entry(data, name, arc, corner, fresh, point=None,
                  tol=tech.LIB_RESIM_TOL):
    """Errors (list) when a fresh (rise, fall) is off the table by > tol."""
    i, j = point or tech.LIB_RESIM_POINT
    a = data["cells"][name]["corners"][corner]["arcs"][arc]
    errs = []
    for key, f in zip(("cell_rise_ps", "cell_fall_ps"), fresh):
        tab = a[key][i][j]
        if abs(tab / f - 1) > tol:
            errs.append(f"{name} {arc} {corner} {key}[{i}][{j}]: table "
                        f"{tab:.2f} ps vs fresh {f:.2f} ps")
    return errs
