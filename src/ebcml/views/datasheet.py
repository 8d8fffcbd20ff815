"""The datasheet page, docs/datasheet.md, and its plots
(docs/img/buf_waveform.png, buf_vs_tail.png, cells/<cell>.png), from the
figures characterize.figures measured (reports/datasheet.json), the Monte
Carlo results (reports/mc.json), the latch Liberty tables, the demonstrator's
sweep and the reference paper's figures (docs/refs). Every output is
rendered first and written by files.write_all (a failed run leaves the
previous files untouched).
"""
import json
import re
from pathlib import Path

from .. import cells, tech
from ..characterize import bench, figures, sim
from .files import png

MD_PATH = tech.REPO / "docs" / "datasheet.md"
IMG_DIR = tech.REPO / "docs" / "img"
WAVE_PNG = IMG_DIR / "buf_waveform.png"
TAIL_PNG = IMG_DIR / "buf_vs_tail.png"
REF_GLOB = "000_*.txt"
REF_DIR = tech.REPO / "docs" / "refs"
CORNERS = figures.CORNERS


def _function_stem(name):
    """ebcml_buf_2 -> "buf": the name without PREFIX and drive suffix."""
    return name[len(tech.PREFIX):].rsplit("_", 1)[0]


# --------------------------------------------------------------------------
# Inputs: GDS, extracted netlists, area


# --------------------------------------------------------------------------
# Measurements


# --------------------------------------------------------------------------
# Re-check of the committed figures (tests/test_postlayout.py)


# --------------------------------------------------------------------------
# Reference paper figures (quoted from docs/refs/000_*.txt)

# (quantity, regex on the whitespace-normalised text, formatter of the
# match, nearest figure of this library or None)
_REF_FIGURES = [
    ("technology", r"in ([\d.]+) µm bulk CMOS technology",
     lambda m: f"{m[1]} um bulk CMOS"),
    ("output bit rate (PRBS7, half-rate mux)",
     r"(\d+) Gb/s pseudo random bit sequence",
     lambda m: f"{m[1]} Gb/s"),
    ("highest clock frequency", r"works up to a clock frequency of (\d+) GHz",
     lambda m: f"{m[1]} GHz"),
    ("supply current and voltage (whole chip)",
     r"draws (\d+) mA at ([\d.]+) V supply",
     lambda m: f"{m[1]} mA at {m[2]} V "
               f"({int(m[1]) * float(m[2]):.1f} mW)"),
    ("internal swing (simulated)",
     r"internal voltage swing is typically (two times \d+ mVpp)",
     lambda m: m[1]),
    ("data-pair width / clock-pair width (latch)",
     r"Differential pairs in the data path have (\d+/\d+) the width of the "
     r"clock transistors", lambda m: m[1]),
    ("output eye at 24 Gb/s / 10 Gb/s (measured)",
     r"output voltage swing of (\d+) mVpp is achieved for 24 Gb/s data rate "
     r"and (\d+) mVpp for 10 Gb/s", lambda m: f"{m[1]} / {m[2]} mVpp"),
    ("chip area", r"total chip area of (\d+) x (\d+) µm2",
     lambda m: f"{m[1]} x {m[2]} um2"),
]


def reference_path():
    found = sorted(REF_DIR.glob(REF_GLOB))
    if len(found) != 1:
        raise FileNotFoundError(f"expected one {REF_DIR / REF_GLOB}, found "
                                f"{[p.name for p in found]}")
    return found[0]


def reference_figures(text=None):
    """[(quantity, value)] quoted from the paper; a figure that is not in
    the text is an error (no number is typed in by hand)."""
    text = " ".join((text if text is not None
                     else reference_path().read_text()).split())
    out = []
    for what, rx, fmt in _REF_FIGURES:
        m = re.search(rx, text)
        if not m:
            raise ValueError(f"reference figure {what!r} not found "
                             f"(/{rx}/)")
        out.append((what, fmt(m)))
    return out


PRBS_JSON = tech.REPO / "reports" / "prbs7_spice.json"


def _prbs_rate():
    """The demonstrator's highest matching rates (make prbs-sweep)."""
    if not PRBS_JSON.exists():
        return "PRBS7 demonstrator: not yet swept (make prbs-sweep)"
    r = json.loads(PRBS_JSON.read_text())
    return "PRBS7 demonstrator (extracted cells, ngspice): " + ", ".join(
        f"{c}: {2 * r['max_clock_hz'][c] / 1e9:.2f} Gb/s"
        for c in ("typ", "slow") if c in r["max_clock_hz"])


EYE_JSON = tech.REPO / "reports" / "prbs7_eye.json"


def _ghz(hz):
    return f"{hz / 1e9:.3f} GHz clock ({2 * hz / 1e9:.3f} Gb/s)"


def demonstrator_section(prbs=None, eye=None):
    """The PRBS7 demonstrator: rates from the sweep report
    (reports/prbs7_spice.json, make prbs-sweep) and the eyes at the
    highest passing and the highest simulated typ clock (the latter from
    reports/prbs7_eye.json, `python -m ebcml prbs-eye`; shown only if
    it is of the sweep's highest clock)."""
    from ..characterize import demonstrator
    if prbs is None and PRBS_JSON.exists():
        prbs = json.loads(PRBS_JSON.read_text())
    if eye is None and EYE_JSON.exists():
        eye = json.loads(EYE_JSON.read_text())
    L = ["## Demonstrator: PRBS7 in ngspice", ""]
    if prbs is None:
        return L + ["Not yet swept (make prbs-sweep).", ""]
    L += ["ebcml_prbs7 (half-rate, two bits a clock period) on the Magic "
          "RC-extracted cells, ideal differential clock; from "
          "reports/prbs7_spice.json (`make prbs-sweep`, "
          "src/ebcml/characterize/demonstrator.py; criteria in reports/prbs7_spice.md). Z "
          f"passes when {demonstrator.MATCH_BITS} bits after the "
          f"{demonstrator.ALIGN_BITS} that fix the phase equal the x^7 + x^6 + 1 "
          "model with every sample's differential swing at least "
          f"{demonstrator.NEED_V:.2f} V.", "",
          "| corner | clocks simulated | highest clock Z matches | lowest "
          "failing clock | highest clock simulated | Z there |",
          "|---|---|---|---|---|---|"]
    tops = {}
    for c, (ok, fail) in prbs["bounds_hz"].items():
        runs = [r for r in prbs["runs"] if r["corner"] == c]
        tops[c] = max(runs, key=lambda r: r["f_clk"])
        L.append(f"| {c} | {len(runs)} | {_ghz(ok)} | "
                 + (_ghz(fail) if fail else "none simulated")
                 + f" | {_ghz(tops[c]['f_clk'])} | "
                 + ("pass" if tops[c]["z_ok"] else "FAIL") + " |")
    f_ok = prbs["max_clock_hz"]["typ"]
    top = tops["typ"]
    L += ["", f"![PRBS7 eye, typ, highest passing rate](img/prbs7_eye.png)",
          "", f"Eye of Z at typ at the highest clock at which Z matches, "
          f"{_ghz(f_ok)} (dashed: the logic threshold; written by `make "
          "prbs-sweep`).", ""]
    if top["f_clk"] == f_ok:
        L += ["That is also the highest clock simulated at typ.", ""]
    elif eye and eye.get("corner") == "typ" and eye["f_clk"] == top["f_clk"]:
        L += ["![PRBS7 eye, typ, highest simulated rate]"
              "(img/prbs7_eye_top.png)", "",
              f"Eye of Z at typ at the highest clock simulated, "
              f"{_ghz(top['f_clk'])}: re-simulated by `python -m "
              "ebcml prbs-eye` (reports/prbs7_eye.json), Z "
              + ("passes" if eye["z_ok"] else "FAILS") + " as in the sweep"
              + (f" ({'; '.join(eye['faults'])})" if eye["faults"] else "")
              + ". It is shown because it is the highest simulated rate; "
              "the rate the demonstrator reaches is the one above.", ""]
    else:
        L += [f"The eye at the highest clock simulated at typ, "
              f"{_ghz(top['f_clk'])} (Z "
              + ("passes" if top["z_ok"] else "fails") + " there), is not "
              "in the repo: run `python -m ebcml prbs-eye`.", ""]
    L += ["![PRBS7 waveform, typ](img/prbs7_wave.png)", "",
          f"Z and TRIG (Z through five DIV2) at typ, {_ghz(f_ok)}.", ""]
    return L


def _ours(data):
    """Figures of this library next to the paper's quantities (same order
    as _REF_FIGURES); typ corner, from `data`."""
    logic = cells.logic_cells()
    typ = {n: data[n]["typ"] for n in logic}
    cv = tech.CORNERS["typ"]
    sw = ", ".join(f"{n}: 2 x {typ[n]['swing_v'] * 1e3:.0f} mV = "
                   f"{2 * typ[n]['swing_v'] * 1e3:.0f} mVpp diff."
                   for n in logic)
    tg = ", ".join(f"{n}: {typ[n]['toggle_ghz']:.2f} GHz" for n in logic)
    cur = ", ".join(f"{n}: {typ[n]['tail_ua']:.0f} uA" for n in logic)
    lat = ", ".join(f"{n}: DIV2 clock {data[n]['typ']['toggle_ghz']:.2f} GHz"
                    for n in cells.latch_cells() if n in data)
    return [
        "IHP SG13G2 0.13 um (kit models, sg13_lv_nmos)",
        _prbs_rate(),
        f"highest toggle rate per cell (worst arc, FO1 bench): {tg}; "
        f"latches: {lat}",
        f"per cell at {cv[2]:.2f} V: {cur}",
        f"DC swing per side: {sw}",
        f"1/{tech.LATCH_CLOCK_FACTOR} (ebcml_dlatch_1, ebcml_xorlatch_1)",
        "no output driver in this library yet",
        "cell areas: see the tables above",
    ]


# --------------------------------------------------------------------------
# Markdown

def _f(x, fmt):
    return "n/a" if x is None else format(x, fmt)


MC_JSON = tech.REPO / "reports" / "mc.json"
CELL_IMG_DIR = tech.REPO / "docs" / "img" / "cells"


def cell_pictures():
    """{path: PNG bytes}: a small picture of every cell's layout."""
    import tempfile
    from pathlib import Path

    from . import picture
    out = {}
    with tempfile.TemporaryDirectory() as tmp:
        for name in cells.CELLS:
            path = Path(tmp) / f"{name}.png"
            picture.render(name, path, width=480)
            out[CELL_IMG_DIR / f"{name}.png"] = path.read_bytes()
    return out


def per_cell_section(data):
    """Static power, matching (from reports/mc.json, `make mc`) and a
    picture of each cell."""
    mc = json.loads(MC_JSON.read_text()) if MC_JSON.exists() else {}
    L = ["## Per cell: power, matching, layout", "",
         "Static power = VDD x the cell's supply current (CML draws it at "
         "every rate). Matching: 200-sample Monte Carlo of the extracted "
         "cell at typ (reports/mc.md; `make mc`): worst input pair's offset "
         "sigma, and its margin swing / (3 sigma).", "",
         "| cell | function | static power typ / slow / fast (uW) | "
         "worst offset sigma (mV) | margin swing/(3 sigma) | layout |",
         "|---|---|---|---|---|---|"]
    for name in cells.CELLS:
        d = data[name]
        power = []
        for c in CORNERS:
            ua = d.get(c, {}).get("tail_ua", d.get(c, {}).get("current_ua"))
            power.append(f"{sim.vdd(c) * ua:.0f}" if ua is not None else "-")
        pairs = mc.get(name, {})          # {pair: figures}
        if pairs:
            worst = max(pairs.values(), key=lambda p: p["sigma_mv"])
            sig, margin = f"{worst['sigma_mv']:.2f}", f"{worst['margin']:.1f}"
        else:
            sig = margin = "-"
        function = cells.cell(name)["function"].replace("|", "\\|")
        L.append(f"| {name} | {function} | "
                 f"{' / '.join(power)} | {sig} | {margin} | "
                 f"![{name}](img/cells/{name}.png) |")
    return L + [""]


def latch_section(data):
    """The latches' figures (characterize/figures.py measure_latches)."""
    from ..characterize import latch
    L = ["## Latches", "",
         "Swing, tail and FO1/FO4 (worst data arc) with the clock held at 1 "
         "(transparent), as for the logic cells. CK->Z: clock zero crossing "
         f"to output zero crossing in the function bench ({latch.FUNCTION_CLOCK_HZ / 1e9:.0f} "
         "GHz clock, data set a quarter period before the edge, load one "
         "D pair of the family's D latch, ebcml_dlatch_1 or ebcml_dlatch_10). "
         "DIV2 clock: the highest clock at which a divider with this latch "
         "as master and the family's D latch as slave divides (an output edge within half a period of each rising "
         f"clock edge, differential swing >= "
         + " / ".join(f"{bench.need_v(roles['dlatch']):.2f} V ({f})"
                      for f, roles in cells.FAMILY_CELLS.items())
         + "; log bisection 1-40 GHz, "
         f"{tech.DIV2_BISECTION_STEPS} steps, resolution "
         f"{(40 ** (1 / 2 ** tech.DIV2_BISECTION_STEPS) - 1) * 100:.1f} %). "
         "The function bench also checks hold: the data flip while the clock "
         "is 0 and the output must keep its value.", "",
         "| cell | corner | area (um2) | swing (V) | tail (uA) | FO1 (ps) | "
         "FO4 (ps) | CK->Z (ps) | DIV2 clock (GHz) | checks |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for n in cells.latch_cells():
        for c in CORNERS:
            d = data[n][c]
            errs = data[n].get("checks", {}).get(c, [])
            L.append(f"| {n} | {c} | {data[n]['area_um2']:.2f} | "
                     f"{d['swing_v']:.3f} | {d['tail_ua']:.1f} | "
                     f"{d['fo1_ps']:.1f} | {d['fo4_ps']:.1f} | {d['ck_q_ps']:.1f} | "
                     f"{d['toggle_ghz']:.2f} | "
                     f"{f'{len(errs)} errors' if errs else 'none failed'} |")
    return L + [""] + latch_timing_section()


def latch_timing_section():
    """Setup, hold, pulse width and CK->Z from the Liberty tables
    (reports/liberty_tables.json, `make liberty`, characterize/latch_timing.py)."""
    from . import liberty
    if not liberty.JSON_PATH.exists():
        return []
    lib = json.loads(liberty.JSON_PATH.read_text())
    i = lib["transitions_ps"].index(100.0)
    k = lib["constraint_transitions_ps"].index(100.0)
    L = ["### Latch timing (Liberty)", "",
         "From `make liberty` (reports/liberty_tables.json, "
         "src/ebcml/characterize/latch_timing.py): CK->Z at 100 ps transition and 15 fF "
         "a pin; setup and hold at 100 ps data and clock transitions, the "
         "worse of rising and falling data, per data pin (negative: the data "
         "may change after / before the closing edge); the shortest clock "
         "high pulse that captures new data.", "",
         "| cell | corner | CK->Z rise / fall (ps) | setup (ps) | hold (ps) "
         "| min pulse high (ps) |", "|---|---|---|---|---|---|"]
    for n in cells.latch_cells():
        if n not in lib["cells"]:
            L.append(f"| {n} | - | not in the Liberty yet (`make liberty`) | | | |")
            continue
        for c in CORNERS:
            k_ = lib["cells"][n]["corners"][c]["clock"]
            j = lib["loads_ff"][cells.drive(n)].index(15.0)
            a = k_["ck_arc"]

            def worst(kind):
                return ", ".join(
                    f"{stem} {max(t[key][k][k] for key in t):.1f}"
                    for stem, t in k_[kind].items())
            L.append(f"| {n} | {c} | {a['cell_rise_ps'][i][j]:.1f} / "
                     f"{a['cell_fall_ps'][i][j]:.1f} | {worst('setup')} | "
                     f"{worst('hold')} | {k_['min_pulse_width_high_ps']:.1f} |")
    return L + [""]


def markdown(data, refs, run=None):
    """The page; run: {"wall_s", "cores"} of the generating run
    (reports/runs.json), stated at the end."""
    logic, bias, term = cells.logic_cells(), cells.family_cells("bias"), cells.family_cells("term")
    L = ["# ebcml datasheet (post-layout)", "",
         "Generated by `python -m ebcml datasheet` (src/ebcml/characterize/figures.py, views/datasheet.py); "
         "machine-readable copy: reports/datasheet.json. Every figure below "
         "is measured with ngspice and the IHP SG13G2 kit models on the "
         "cell's Magic RC-extracted netlist (build/extract/<cell>/rc/), "
         "except the areas (GDS prBoundary) and the reference table at the "
         "end.", "",
         "## Conditions", "",
         "| corner | MOS | rppd | VDD (V) | T (C) |", "|---|---|---|---|---|"]
    for c, (mos, res, v, t) in tech.CORNERS.items():
        L.append(f"| {c} | {mos} | {res} | {v:.2f} | {t:.0f} |")
    shift = tech.LEVEL_SHIFT_V
    L += ["",
          f"- Input levels: a level-1 input pair (at the loads) is driven at "
          f"CML levels, high = VDD, low = VDD - {tech.SWING_TARGET:.2f} V; a "
          f"level-k pair at the same levels shifted down by (k - 1) x "
          f"{shift:.2f} V (tech.LEVEL_SHIFT_V: the library's level scheme). "
          "DC: ideal sources.",
          "- Delay and toggle benches: source -> driver -> DUT -> load(s). "
          f"The driver is an extracted {cells.partner('ebcml_buf_1', 'buffer')}; for a shifted (level "
          f"2/3) input its VDD pin is tied to a supply at VDD - (k - 1) x "
          f"{shift:.2f} V and its source sits at the shifted levels: a common-mode-"
          "shifted CML driver, as ebcml_lsbuf_1 / ebcml_ls2buf_1 drive such "
          "an input in use. The loads are 1 (FO1) or 4 (FO4) copies of the DUT "
          "taking its output on the same input pair (unshifted: the DUT "
          "output's own levels). The DUT's and loads' other inputs are held "
          "at a sensitising combination, the first of the truth table for "
          "which the output follows the switching input (table 'Arcs').",
          "- VBN of the logic cells comes from the bias cell's schematic "
          "netlist (cdl/ebcml_bias.cdl) on its own supply; the bias cell's "
          "own figures are from its extracted netlist.",
          "- Swing: smallest |V(Z_P) - V(Z_N)| over all input combinations "
          "(DC; the differential peak-to-peak swing is twice this). "
          "Tail: the cell's VDD current, mean over the input combinations.",
          "- Delay: DUT input differential zero crossing to output zero "
          "crossing, mean of rising and falling output, per arc; a cell's "
          "FO1 (FO4) figure is the largest FO1 (FO4) over its arcs, "
          "'worst arc' names the arc of the largest FO1.",
          "- Toggle rate: on the worst arc (FO1 bench), highest square-wave "
          "frequency for which the output differential still reaches "
          f"+-{tech.TOGGLE_SWING_FRACTION:.0%} of the DC swing over the "
          "last two periods; log bisection between 1 and 100 GHz, 6 steps "
          "(result is the highest passing frequency, resolution ~7.5 %).",
          ""]
    fails = figures.check_failures(data)
    if fails:
        L += [f"**{len(fails)} DC check errors in "
              f"{len({(n, c) for n, c, _ in fails})} cell/corner pairs** "
              "(see 'Check failures' at the end): the figures of those "
              "cells are measured all the same, and are not signed off.", ""]
    for c in CORNERS:
        mos, res, v, t = tech.CORNERS[c]
        L += [f"## Logic cells, {c} ({v:.2f} V, {t:.0f} C)", "",
              "| cell | area (um2) | swing (V) | tail (uA) | FO1 (ps) "
              "| FO4 (ps) | worst arc | toggle (GHz) | DC checks |",
              "|---|---|---|---|---|---|---|---|---|"]
        for n in logic:
            d = data[n][c]
            errs = data[n].get("checks", {}).get(c, [])
            L.append(f"| {n} | {data[n]['area_um2']:.2f} | "
                     f"{d['swing_v']:.3f} | {d['tail_ua']:.1f} | "
                     f"{d['fo1_ps']:.1f} | {d['fo4_ps']:.1f} | "
                     f"{data[n].get('toggle_arc', {}).get(c, '-')} | "
                     f"{_f(d['toggle_ghz'], '.2f')} | "
                     f"{f'{len(errs)} errors' if errs else 'none failed'} |")
        L.append("")
    L += ["## Arcs", "",
          "Delay of every arc (average of rise and fall, ps); level: the "
          "input pair's series level (1 = at the loads); held: the other "
          "inputs while the arc switches.", "",
          "| cell | arc | level | held | "
          + " | ".join(f"FO1 {c}" for c in CORNERS) + " | "
          + " | ".join(f"FO4 {c}" for c in CORNERS) + " |",
          "|---|---|---|---|" + "---|" * (2 * len(CORNERS))]
    for n in logic:
        for k, a in enumerate(bench.arcs(n)):
            held = ", ".join(f"{p}={int(v)}"
                             for p, v in bench.sensitizing(n, a).items()) or "-"
            fig = data[n]["arcs"][a]
            L.append(f"| {n} | {a} | {bench.pair_level(n, k)} | {held} | "
                     + " | ".join(f"{fig[c]['fo1_ps']:.1f}" for c in CORNERS)
                     + " | "
                     + " | ".join(f"{fig[c]['fo4_ps']:.1f}" for c in CORNERS)
                     + " |")
    L.append("")
    L += latch_section(data)
    L += per_cell_section(data)
    fol = [n for n in data if "shift_v" in data[n]]
    if fol:
        L += ["## Source follower: DC shift", "",
              "The high output's distance below VDD with the input pair at CML "
              "levels (input high = VDD).", "",
              "| cell | " + " | ".join(f"shift {c} (V)" for c in CORNERS) + " |",
              "|---|" + "---|" * len(CORNERS)]
        L += [f"| {n} | " + " | ".join(f"{data[n]['shift_v'][c]:.3f}" for c in CORNERS)
              + " |" for n in fol]
        L.append("")
    L += ["## Bias cell", "", "| cell | area (um2) | corner | VBN (V) | "
          "supply current (uA) |", "|---|---|---|---|---|"]
    for n in bias:
        for c in CORNERS:
            d = data[n][c]
            L.append(f"| {n} | {data[n]['area_um2']:.2f} | {c} | "
                     f"{d['vbn_v']:.3f} | {d['current_ua']:.1f} |")
    L += ["", "## Termination", "",
          f"Each pin held at VDD - {tech.SWING_TARGET:.2f} V; R = "
          f"{tech.SWING_TARGET:.2f} V / pin current.", "",
          "| cell | area (um2) | corner | R A_P (ohm) | R A_N (ohm) |",
          "|---|---|---|---|---|"]
    for n in term:
        for c in CORNERS:
            d = data[n][c]
            L.append(f"| {n} | {data[n]['area_um2']:.2f} | {c} | "
                     f"{d['r_p_ohm']:.0f} | {d['r_n_ohm']:.0f} |")
    others = [n for n in cells.CELLS
              if n not in logic + bias + term + cells.latch_cells()]
    if others:
        L += ["", "## Other cells", "", "| cell | function | area (um2) |",
              "|---|---|---|"]
        for n in others:
            L.append(f"| {n} | {cells.cell(n)['function']} | "
                     f"{data[n]['area_um2']:.2f} |")
    if fails:
        L += ["", "## Check failures", "",
              "DC checks of dc.dc_logic / bias_dc / term_dc that "
              "failed on the extracted netlists (limits of tech.py, not "
              "loosened):", ""]
        L += [f"- {e}" for _n, _c, e in fails]
    L += ["", "## Plots", "",
          f"![{figures.WAVE_CELL} toggle bench, typ](img/{WAVE_PNG.name})", "",
          f"Output differential of {figures.WAVE_CELL} in its toggle bench at typ, "
          "at its highest passing toggle rate (dashed: the pass "
          "threshold; shaded: the two periods the criterion reads).", "",
          f"![BUF swing and delay vs tail current](img/{TAIL_PNG.name})", "",
          "Swing and delay of the buffers against their tail current "
          "(buf_1: 2 tail units, buf_2: 4), per corner.", ""]
    L += demonstrator_section()
    ours = _ours(data)
    src = reference_path().name
    L += ["## Reference: the paper's figures (not a specification)", "",
          f"Quoted by code from docs/refs/{src} (a 24 Gb/s PRBS7 generator "
          "in 0.13 um bulk CMOS). REFERENCE ONLY: these are a whole chip's "
          "figures (measured, with inductive peaking in its output mux), "
          "not like-for-like with single cells; nothing here is a pass or "
          "fail mark. The right-hand column is the nearest figure of this "
          "library, from the tables above.", "",
          "| quantity | paper (reference) | this library (typ) |",
          "|---|---|---|"]
    for (what, val), mine in zip(refs, ours):
        L.append(f"| {what} | {val} | {mine} |")
    if run:
        L += ["", f"Run time of the generating run: {run['wall_s']:.0f} s on "
                  f"{run['cores']} cores."]
    return "\n".join(L) + "\n"


# --------------------------------------------------------------------------
# Plots (rendered to bytes; written with the other outputs)


def waveform_png(extra):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    w = sim.read_wrdata(extra["run_dir"] / "wave.txt")
    t, y = w["time"] * 1e12, w["dout"] * 1e3
    period = 1e12 / extra["freq"]
    need = tech.TOGGLE_SWING_FRACTION * extra["dc_swing"] * 1e3
    fig, ax = plt.subplots(figsize=(6.4, 3.0))
    ax.axvspan(t[-1] - 2 * period, t[-1], color="0.9")
    ax.plot(t, y, lw=1.2, color="C0", label="V(Z_P) - V(Z_N)")
    for s in (need, -need):
        ax.axhline(s, ls="--", lw=0.8, color="C3")
    ax.set_xlabel("time (ps)")
    ax.set_ylabel("output differential (mV)")
    ax.set_title(f"{figures.WAVE_CELL}, typ, extracted RC, "
                 f"{extra['freq'] / 1e9:.2f} GHz toggle", fontsize=10)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    return png(fig)


def tail_png(data):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    bufs = [n for n in cells.logic_cells() if _function_stem(n) == "buf"]
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(7.0, 3.0))
    for k, c in enumerate(CORNERS):
        x = [data[n][c]["tail_ua"] for n in bufs]
        a1.plot(x, [data[n][c]["swing_v"] * 1e3 for n in bufs], "o-",
                color=f"C{k}", label=c)
        a2.plot(x, [data[n][c]["fo1_ps"] for n in bufs], "o-",
                color=f"C{k}", label=f"{c} FO1")
        a2.plot(x, [data[n][c]["fo4_ps"] for n in bufs], "s--",
                color=f"C{k}", label=f"{c} FO4")
    a1.set_ylabel("DC swing (mV)")
    a2.set_ylabel("delay (ps)")
    for a in (a1, a2):
        a.set_xlabel("tail current (uA)")
        a.grid(alpha=0.3)
    a1.legend(fontsize=7)
    a2.legend(fontsize=6, ncol=2)
    fig.suptitle(" vs ".join(bufs) + " (extracted RC)", fontsize=9)
    fig.tight_layout()
    return png(fig)


# --------------------------------------------------------------------------
# Output
