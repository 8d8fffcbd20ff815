"""Every datasheet figure of every cell, measured on its Magic RC-extracted
netlist at the corners of tech.CORNERS (reports/datasheet.json; the page,
docs/datasheet.md, is views/datasheet.py's).

Figures per logic cell and corner: DC swing (smallest |V(Z_P)-V(Z_N)| over
the input combinations of dc.dc_logic, every input pair at its level's CML
levels), tail current (mean over the combinations), FO1/FO4 delay of every
arc (input pair; delay.delay_deck, average of rise and fall) with the worst
arc's figure as the cell's, highest toggle rate (toggle.toggle_rate) on the
arc with the largest FO1 delay. Latches: transparent DC, CK->Z (latch
function bench), the DIV2 clock. Bias cell: VBN and supply current
(dc.bias_dc); termination: resistance of each side (dc.term_dc). Area: the
GDS prBoundary. Failed DC checks are recorded ("checks") and listed, not
hidden. The simulations run in parallel over the cores (sim.run_many for
the delay benches, a thread pool of the same size for the DC runs and the
toggle-rate bisections, which are sequential inside)."""
import concurrent.futures
import json
import time
from pathlib import Path

from .. import cells, tech
from . import bench, dc, delay, latch, sim, toggle

JSON_PATH = tech.REPO / "reports" / "datasheet.json"
CORNERS = list(tech.CORNERS)
# The cell whose toggle bench the datasheet plots (views/datasheet.py).
WAVE_CELL = "ebcml_buf_1"


LOGIC_KEYS = ("swing_v", "tail_ua", "fo1_ps", "fo4_ps", "toggle_ghz")


def driver_netlist(netlists, name):
    """The netlist of `name`'s driver (its family's buffer) from the same
    source; None when the cell is that buffer itself."""
    driver = cells.partner(name, "buffer")
    return None if name == driver else netlists[driver]


class _Progress:
    def __init__(self, total, quiet=False):
        self.t0, self.total, self.done, self.quiet = time.time(), total, 0, \
            quiet

    def __call__(self, what):
        self.done += 1
        if not self.quiet:
            print(f"[{time.time() - self.t0:6.1f} s] {self.done:3d}/"
                  f"{self.total} {what}", flush=True)


def measure(netlists, workers=None, quiet=False, names=None):
    """All figures (of `names` only, if given: the entries of the cells
    they name). Returns (data, extra): data is the JSON content, extra
    holds what the plots need (the toggle bench run dir of WAVE_CELL at
    typ, its DC swing and rate).

    Per logic cell: every arc (input pair) at every corner, FO1 and FO4
    (delay.delays: driver ebcml_buf_1 of the same extracted source,
    common-mode-shifted for a level-2/3 input); the corner's figures are
    the worst arc's (largest FO1 / largest FO4); the toggle rate is
    measured on the arc with the largest FO1 delay at that corner.
    DC checks (dc_logic per corner, bias_dc, term_dc) that report errors
    do not stop the run: their messages go into the cell's "checks" entry
    and the datasheet's "Check failures" section (the tests fail on them);
    a delay bench whose output does not follow its input raises."""
    workers = workers or sim.workers()
    names = list(names or cells.CELLS)
    logic = [n for n in cells.logic_cells() if n in names]
    bias = [n for n in cells.family_cells("bias") if n in names]
    term = [n for n in cells.family_cells("term") if n in names]
    n_arcs = sum(len(bench.arcs(n)) for n in logic)
    followers = [n for n in logic if cells.cell(n)["family"] == "follower"]
    tasks = ([("dc", n, c) for n in logic for c in CORNERS]
             + [("shift", n, c) for n in followers for c in CORNERS]
             + [("bias", n, c) for n in bias for c in CORNERS]
             + [("term", n, c) for n in term for c in CORNERS])
    toggles = [(n, c) for n in logic for c in CORNERS]
    progress = _Progress(n_arcs * len(CORNERS) * 2 + len(tasks)
                         + len(toggles), quiet)
    t_start = time.time()

    # 1. Delay benches of every arc: one flat job list over the cores.
    if not quiet:
        print(f"delay benches: {n_arcs * len(CORNERS) * 2} ngspice runs "
              f"({n_arcs} arcs) on {workers} workers", flush=True)
    keys = [(n, a, c, f) for n in logic for a in bench.arcs(n)
            for c in CORNERS for f in (1, 4)]
    jobs = [(delay.delay_deck(n, c, f, netlists[n], a, driver_netlist(netlists, n)),
             f"{n}-delay-{a}-{c}-FO{f}") for n, a, c, f in keys]
    dly = {}
    for k, r in zip(keys, sim.run_many(jobs, workers)):
        dly[k] = delay.delay_from_run(r)
        progress(f"delay {k[0]} {k[1]} {k[2]} FO{k[3]}: "
                 f"{dly[k][2] * 1e12:.1f} ps")

    # 2. DC runs, then the toggle-rate bisections (sequential inside) on
    #    each cell's worst arc: a thread pool over the cores.
    def one(task):
        kind, n, c = task
        if kind == "dc":
            return dc.dc_logic(n, c, netlists[n])
        if kind == "bias":
            return dc.bias_dc(c, netlists[n], n)
        if kind == "shift":
            return dc.follower_shift(n, c, netlists[n])
        return dc.term_dc(c, netlists[n])

    res = {}
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futs = {pool.submit(one, t): t for t in tasks}
        for fut in concurrent.futures.as_completed(futs):
            t = futs[fut]
            res[t] = fut.result()
            progress(f"{t[0]} {t[1]} {t[2]}"
                     + (f": {len(res[t]['errors'])} check errors"
                        if res[t]["errors"] else ""))

    def swing(n, c):
        return min(min(r["swing"]) for r in res["dc", n, c]["rows"])

    toggle_arc = {(n, c): delay.worst_arc(dly, n, c, 1)[0] for n, c in toggles}

    def rate(key):
        n, c = key
        return toggle.toggle_rate(n, c, netlists[n], arc=toggle_arc[key],
                              driver_text=driver_netlist(netlists, n),
                              dc_swing=swing(n, c))
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futs = {pool.submit(rate, k): k for k in toggles}
        for fut in concurrent.futures.as_completed(futs):
            k = futs[fut]
            res["toggle", *k] = fut.result()
            progress(f"toggle {k[0]} arc {toggle_arc[k]} {k[1]}: "
                     f"{res['toggle', *k] / 1e9:.2f} GHz")

    data = {}
    for name in names:
        entry = {"area_um2": round(bench.area_um2(name), 3)}
        for c in CORNERS:
            if name in logic:
                rows = res["dc", name, c]["rows"]
                entry[c] = {
                    "swing_v": round(swing(name, c), 4),
                    "tail_ua": round(sum(r["tail_current"] for r in rows)
                                     / len(rows) * 1e6, 1),
                    "fo1_ps": round(delay.worst_arc(dly, name, c, 1)[1]
                                    * 1e12, 1),
                    "fo4_ps": round(delay.worst_arc(dly, name, c, 4)[1]
                                    * 1e12, 1),
                    "toggle_ghz": round(res["toggle", name, c] / 1e9, 2)}
            elif name in bias:
                r = res["bias", name, c]
                entry[c] = {"vbn_v": round(r["vbn"], 4),
                            "current_ua": round(r["current"] * 1e6, 1)}
            elif name in term:
                r = res["term", name, c]
                entry[c] = {"r_p_ohm": round(r["A_P"], 1),
                            "r_n_ohm": round(r["A_N"], 1)}
        if name in logic:
            entry["arcs"] = {a: {c: {f"fo{f}_ps": round(dly[name, a, c, f][2]
                                                        * 1e12, 1)
                                     for f in (1, 4)} for c in CORNERS}
                             for a in bench.arcs(name)}
            entry["toggle_arc"] = {c: toggle_arc[name, c] for c in CORNERS}
        if name in followers:
            entry["shift_v"] = {c: round(res["shift", name, c]["shift_v"], 4)
                                for c in CORNERS}
        kind = ("dc" if name in logic else "bias" if name in bias
                else "term" if name in term else None)
        if kind:
            entry["checks"] = {c: list(res[kind, name, c]["errors"]) +
                               (res["shift", name, c]["errors"]
                                if name in followers else [])
                               for c in CORNERS}
        data[name] = entry

    # The latches: transparent figures, CK->Z and the DIV2 clock.
    latches = [n for n in cells.latch_cells() if n in names]
    for name, entry in measure_latches(netlists, names=latches).items():
        data[name].update(entry)

    extra = {}
    if WAVE_CELL in logic:
        rate_w = res["toggle", WAVE_CELL, "typ"]
        freq = rate_w if rate_w > 0 else toggle._TOGGLE_F_LO
        arc = toggle_arc[WAVE_CELL, "typ"]
        extra = {"freq": freq, "passed": rate_w > 0,
                 "dc_swing": swing(WAVE_CELL, "typ"),
                 "run_dir": _toggle_run_dir(WAVE_CELL, arc, "typ", freq,
                                            netlists[WAVE_CELL], t_start)}
    return data, extra


def _toggle_run_dir(name, arc, corner, freq, netlist_text, since):
    """The run dir of the toggle bench of `name` at `freq` made by this run
    (job name as toggle.toggle_job makes it; the deck must hold
    this netlist's .subckt line, so a CDL run of the same job name, e.g.
    from a test running at the same time, is never taken)."""
    job = toggle.toggle_job(name, arc, corner, freq) + "-"
    head = next(l.strip() for l in netlist_text.splitlines()
                if l.lower().startswith(".subckt"))
    found = [d for d in (tech.BUILD / "sim").glob(job + "*")
             if d.stat().st_mtime >= since - 1
             and (d / "wave.txt").is_file()
             and head in (d / "deck.sp").read_text()]
    if not found:
        raise RuntimeError(f"no toggle bench run {job}* of the extracted "
                           f"netlist in {tech.BUILD / 'sim'}")
    return max(found, key=lambda d: d.stat().st_mtime)


def check_failures(data):
    """[(cell, corner, message)] of the checks recorded in `data`."""
    return [(n, c, e) for n, d in data.items()
            for c, errs in d.get("checks", {}).items() for e in errs]


def load(path=JSON_PATH):
    return json.loads(Path(path).read_text())


def fresh_arc_fo1_ps(netlists, names=None):
    """{cell: {arc: typ FO1 delay in ps}} simulated now on the given
    netlists (every arc; the driver: the family's buffer in `netlists`)."""
    names = list(names or cells.logic_cells())
    d = delay.delays(names, corners=("typ",), fanouts=(1,),
                  netlist_texts=netlists)
    return {n: {a: d[n, a, "typ", 1][2] * 1e12 for a in bench.arcs(n)}
            for n in names}


def fresh_fo1_ps(netlists, names=None, arc_table=None):
    """{cell: worst-arc typ FO1 delay in ps} (from arc_table, a
    fresh_arc_fo1_ps result, or simulated now)."""
    arc_table = arc_table or fresh_arc_fo1_ps(netlists, names)
    return {n: max(a.values()) for n, a in arc_table.items()}


def compare_fo1(data, fresh, tol=None):
    """Errors where the datasheet's typ FO1 delay (its worst arc's) is off
    the fresh figure (fresh_fo1_ps) by more than tol
    (tech.DATASHEET_RECHECK_TOL) or missing."""
    tol = tech.DATASHEET_RECHECK_TOL if tol is None else tol
    errors = []
    for n, ps in fresh.items():
        try:
            got = float(data[n]["typ"]["fo1_ps"])
        except (KeyError, TypeError, ValueError):
            errors.append(f"{n}: no typ fo1_ps in the datasheet")
            continue
        if not abs(got / ps - 1) <= tol:
            errors.append(f"{n}: datasheet typ FO1 {got:.1f} ps, fresh "
                          f"simulation {ps:.1f} ps (more than {tol:.0%} "
                          f"apart)")
    return errors
LATCH_KEYS = ("swing_v", "tail_ua", "fo1_ps", "fo4_ps", "ck_q_ps", "toggle_ghz")


def measure_latches(netlists, corners=tuple(tech.CORNERS), names=None):
    """Datasheet entries of every latch from `netlists` ({cell: extracted
    text}, with each family's D latch and buffer):
    per corner the transparent DC swing and tail current (clock at 1),
    the worst data arc's FO1/FO4 delay (transparent), CK->Z (function
    bench), and toggle_ghz = the highest clock of a DIV2 with this latch
    as master. Errors of the DC and function checks go to "checks"."""
    names = cells.latch_cells() if names is None else names
    calls = {}
    for n in names:
        dl = netlists[cells.partner(n, "dlatch")]
        for c in corners:
            calls["dc", n, c] = lambda n=n, c=c: dc.dc_logic(n, c, netlists[n])
            calls["fn", n, c] = lambda n=n, c=c, dl=dl: latch.function(n, c, netlists[n], dl)
            calls["div", n, c] = lambda n=n, c=c, dl=dl: toggle.div2_max_clock(
                c, dl, master=n, master_text=netlists[n])
            for a in bench.arcs(n):
                for f in (1, 4):
                    calls["dly", n, c, a, f] = lambda n=n, c=c, a=a, f=f: delay.delay(
                        n, c, f, netlists[n], a, driver_netlist(netlists, n))
    res = sim.parallel(calls)
    data = {}
    for n in names:
        entry = {"checks": {}}
        for c in corners:
            rows = res["dc", n, c]["rows"]
            fn = res["fn", n, c]
            entry[c] = {
                "swing_v": round(min(min(r["swing"]) for r in rows), 4),
                "tail_ua": round(sum(r["tail_current"] for r in rows)
                                 / len(rows) * 1e6, 1),
                "fo1_ps": round(max(res["dly", n, c, a, 1][2]
                                    for a in bench.arcs(n)) * 1e12, 1),
                "fo4_ps": round(max(res["dly", n, c, a, 4][2]
                                    for a in bench.arcs(n)) * 1e12, 1),
                "ck_q_ps": round(fn["ck_q_s"] * 1e12, 1),
                "toggle_ghz": round(res["div", n, c] / 1e9, 2)}
            entry["checks"][c] = list(res["dc", n, c]["errors"]) + fn["errors"]
        data[n] = entry
    return data
