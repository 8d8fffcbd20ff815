"""Monte Carlo of the input-referred offset of every input pair of every
logic cell, on its Magic RC-extracted netlist, with the kit's mismatch
model sections (tech.MC_SECTIONS) at tech.MC_CORNER.

Bench (one deck a cell): the bias cell (its CDL, as in characterize) makes
VBN; for each input pair j of the cell one copy of the cell, dut<j>, whose
pair j takes a differential voltage vd around its CML common mode (VDD -
SWING_TARGET / 2, shifted down by bench.pair_shift for a level-2/3
pair) and whose other pairs sit at static (shifted) CML levels that let
pair j steer an output pair (the first such combination of the cell's
logic, the output pair it toggles is the one measured). A DC sweep of vd
over +- the cell's swing gives each copy's output differential; the offset is
the vd where it crosses zero (linear interpolation between sweep points).
Each copy draws its own mismatch, so the offsets of different pairs come
from independent instances.

Samples: a `.control` loop `foreach` seed: `setseed <seed>`, `reset` (the
circuit is re-parsed and every agauss/gauss draws anew), `dc`, `wrdata`
(appended). Sample k has seed tech.MC_SEED0 + k whichever ngspice process
runs it, so the samples of a cell are split into chunks run in parallel
over the cores; `.option seed` is not used (it makes every sample equal).
The mismatch draws of copy 0 (delvto of every MOS, nsmm_rsh of every rppd)
are echoed per sample, to show that every instance draws independently.

Also per cell: the nominal offset (the same bench with the plain sections
of the corner, no mismatch: the systematic offset of the layout) and the DC
swing from dc.dc_logic on the same netlist (smallest |V(P)-V(N)|
over all input combinations and output pairs; nominal models).

The invariant (check()): swing > MC_SWING_SIGMAS x sigma, margin = swing /
(MC_SWING_SIGMAS x sigma); |nominal| <= MC_SYSTEMATIC_MAX_MV; |mean| <=
MC_SYSTEMATIC_MAX_MV + MC_MEAN_Z x sigma / sqrt(N); every sample crosses
zero exactly once in the sweep.

main(samples=200) writes reports/mc.json and reports/mc.md.

A combinational composition (compositions.py, e.g. ebcml_ao22_c) runs on
the same bench: composed() makes it a subcircuit of instances of its cells'
netlists (extracted or CDL), so the offsets are at its own input pins and
every device of every instance draws its own mismatch. Its swing is the
smallest |V(P)-V(N)| of its output AND its internal nets over all input
combinations (comp_dc_swing).
"""
import concurrent.futures
import itertools
import json
import math
import os
import re
import threading
import time

import numpy as np

from .. import cells, compositions, tech
from . import bench, composed, dc, sim

JSON_PATH = tech.REPO / "reports" / "mc.json"
MD_PATH = tech.REPO / "reports" / "mc.md"
MODELS = {"sg13_lv_nmos": ("n.{inst}.nsg13_lv_nmos", "delvto"),
          "rppd": ("n.{inst}.nr1", "nsmm_rsh")}


class MCError(RuntimeError):
    pass


# --------------------------------------------------------------------------
# Bench

_logic = bench._logic      # a latch: its transparent function (clock at 1)


def swept(name):
    """Indices of the input pairs whose offset is measured: all but a
    latch's clock, which is held at 1 (its offset only moves the sampling
    instant; a DC sweep of it would cross the bistable hold state)."""
    d = composed._desc(name)
    return [j for j in range(len(d["inputs"])) if j != d["clock"]]


def steering(name, j):
    """(static values of all inputs, output index) for input pair j: the
    first combination of the other inputs for which flipping pair j flips
    an output (the first such output)."""
    d = composed._desc(name)
    for combo in itertools.product((False, True), repeat=len(d["inputs"])):
        if d["clock"] is not None and not combo[d["clock"]]:
            continue            # a latch: clock at 1 only
        lo, hi = list(combo), list(combo)
        lo[j], hi[j] = False, True
        a, b = d["logic"](lo), d["logic"](hi)
        for k, (x, y) in enumerate(zip(a, b)):
            if x != y:
                return lo, k
    raise MCError(f"{name}: input pair {j} never changes an output")


def pair_names(name):
    c = composed._desc(name)
    return [f"{c['inputs'][j][0]}/{c['inputs'][j][1]}" for j in swept(name)]


def mismatch_devices(netlist_spice, name, prefix=""):
    """[(instance path lower-case, model)] of the kit devices of the cell's
    subcircuit in SPICE text (after sim.cdl_to_spice), through instances of
    subcircuits defined in the text (a composition: "xu1.x3")."""
    lines = sim._logical_lines(netlist_spice)
    defined = {l.split()[1].lower() for l in lines
               if len(l.split()) > 1 and l.split()[0].lower() == ".subckt"}
    out, inside = [], False
    for line in lines:
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            inside = len(tok) > 1 and tok[1].lower() == name.lower()
            continue
        if tok[0].lower() == ".ends":
            inside = False
            continue
        if inside and tok[0][0].upper() == "X":
            model = next((t for t in tok[1:] if t in MODELS), None)
            sub = [t for t in tok if "=" not in t][-1]
            if model:
                out.append((prefix + tok[0].lower(), model))
            elif sub.lower() in defined:
                out += mismatch_devices(netlist_spice, sub,
                                        prefix + tok[0].lower() + ".")
    return out


def deck(name, netlist_text, seeds=None, nominal=False):
    """ngspice deck text. seeds: the seeds of this chunk (mismatch run);
    nominal=True: one sweep with the corner's plain sections."""
    c = composed._desc(name)
    if not c["inputs"] or not c["outputs"]:
        raise MCError(f"{name} has no input and output pairs")
    text, ports = bench.cell_netlist(name, netlist_text)
    bias_text, bias_line = bench._bias(c["member"])
    mos, res, v, temp = sim.corner(tech.MC_CORNER)
    if not nominal:
        mos, res = tech.MC_SECTIONS
    hi, lo = bench._levels(tech.MC_CORNER, c["swing"])
    body = [f"Vvdd vdd 0 {v}", f"Vvdd_bias vdd_bias 0 {v}", bias_line,
            "Vd vd 0 0"]
    outs = []
    for j in swept(name):
        statics, k = steering(name, j)
        # Each pair at its level's CML levels (bench.pair_shift).
        body.append(f"Vcm{j} cm{j} 0 {(hi + lo) / 2 - c['shift'][j]}")
        ins = []
        for i in range(len(c["inputs"])):
            nets = (f"i{j}_{i}p", f"i{j}_{i}n")
            ins.append(nets)
            if i == j:
                body += [f"E{j}p {nets[0]} cm{j} vd 0 0.5",
                         f"E{j}n {nets[1]} cm{j} vd 0 -0.5"]
            else:
                body.append(bench._drive(f"s{j}_{i}", nets, statics[i], tech.MC_CORNER,
                                         c["swing"], c["shift"][i]).strip())
        o = [(f"o{j}_{i}p", f"o{j}_{i}n") for i in range(len(c["outputs"]))]
        outs.append(o[k])
        body.append(sim.instance(f"dut{j}", name, ports, c["conn"](ins, o)))
    # the sweep covers the CML input range: +- the swing (an offset beyond
    # it is a dead cell)
    sw = c["swing"]
    n_pts = int(round(2 * sw / tech.MC_SWEEP_STEP_V))
    sweep = f"dc vd {-sw} {sw} {2 * sw / n_pts}"
    lets = "".join(f"let d{j} = v({p})-v({n})\n" for j, (p, n) in enumerate(outs))
    vecs = " ".join(f"d{j}" for j in range(len(outs)))
    ctl = sim.WRDATA_SETUP + "set appendwrite\n"
    if nominal:
        ctl += f"{sweep}\n{lets}wrdata sweep.txt {vecs}\necho \"SAMPLE nominal\"\n"
    else:
        reads = ""
        for i, (inst, model) in enumerate(mismatch_devices(text, name)):
            path, par = MODELS[model]
            reads += (f"let p{i} = @{path.format(inst=f'xdut{swept(name)[0]}.' + inst)}[{par}]\n"
                      f"echo \"PAR $s {inst} {model} $&p{i}\"\n")
        ctl += (f"foreach s {' '.join(str(s) for s in seeds)}\n"
                f"setseed $s\nreset\n{sweep}\n{lets}"
                f"wrdata sweep.txt {vecs}\n{reads}echo \"SAMPLE $s\"\nend\n")
    return "\n".join([
        f"* {name} offset MC", f".lib cornerMOSlv.lib {mos}",
        f".lib cornerRES.lib {res}", f".option temp={temp}",
        ".option rshunt=1e12", bias_text.strip(), text.strip(),
        "\n".join(body), ".control", ctl.strip(), ".endc", ".end", ""])


def crossings(x, y):
    """Zero crossings of y(x), linearly interpolated."""
    out = []
    for i in np.nonzero(np.diff(np.sign(y)) != 0)[0]:
        if y[i] == y[i + 1]:
            continue
        out.append(float(x[i]) - float(y[i]) * float(x[i + 1] - x[i]) / float(y[i + 1] - y[i]))
    # An exact zero at a sweep point counts once.
    return sorted(set(round(c, 12) for c in out))


def _read_sweeps(path, n_vecs):
    """Blocks of an appended wrdata file: [(x, [y0, y1, ...])]."""
    rows = []
    for line in path.read_text().splitlines():
        tok = line.split()
        try:
            rows.append([float(t) for t in tok])
        except ValueError:
            continue                   # header line
    data = np.array([r for r in rows if len(r) == n_vecs + 1])
    if not len(data):
        return []
    starts = [0] + [i for i in range(1, len(data))
                    if data[i, 0] < data[i - 1, 0]] + [len(data)]
    return [(data[a:b, 0], [data[a:b, 1 + j] for j in range(n_vecs)])
            for a, b in zip(starts, starts[1:])]


def _offsets(name, work, n_samples):
    """[[offset of pair j (V) or nan] per sample] and the per-sample errors."""
    n_pairs = len(swept(name))
    blocks = _read_sweeps(work / "sweep.txt", n_pairs)
    if len(blocks) != n_samples:
        raise MCError(f"{name}: {len(blocks)} sweeps in {work}, expected "
                      f"{n_samples}")
    offs, errors = [], []
    for s, (x, ys) in enumerate(blocks):
        row = []
        for j, y in enumerate(ys):
            c = crossings(x, y)
            if len(c) != 1:
                errors.append(f"sample {s} pair {pair_names(name)[j]}: "
                              f"{len(c)} zero crossings of the output in "
                              f"+-{composed._desc(name)['swing']} V")
                row.append(float("nan"))
            else:
                row.append(c[0])
        offs.append(row)
    return offs, errors


def run_chunk(name, netlist_text, seeds):
    """One ngspice process for `seeds`. Returns {"seeds", "offsets"
    (samples x pairs, V), "errors", "params" {seed: {inst: (model, value)}}}."""
    _, work = sim.run(deck(name, netlist_text, seeds),
                      f"{name}-mc-{seeds[0]}-{seeds[-1]}",
                      timeout=max(600, MAX_SAMPLE_S * len(seeds)))
    log = (work / "ngspice.log").read_text()
    done = [int(m) for m in re.findall(r"^SAMPLE (\d+)", log, re.M)]
    if done != list(seeds):
        raise MCError(f"{name}: samples done {done[:5]}..., expected seeds "
                      f"{seeds[0]}..{seeds[-1]} ({work})")
    offs, errors = _offsets(name, work, len(seeds))
    params = {}
    for m in re.finditer(r"^PAR (\d+) (\S+) (\S+) (\S+)", log, re.M):
        params.setdefault(int(m.group(1)), {})[m.group(2)] = \
            (m.group(3), float(m.group(4)))
    return {"seeds": list(seeds), "offsets": offs, "errors": errors,
            "params": params}


def nominal_offsets(name, netlist_text):
    """[offset (V)] per input pair with no mismatch (systematic offset)."""
    _, work = sim.run(deck(name, netlist_text, nominal=True),
                      f"{name}-mc-nominal")
    offs, errors = _offsets(name, work, 1)
    if errors:
        raise MCError(f"{name} nominal: {'; '.join(errors)}")
    return offs[0]


def dc_swing(name, netlist_text):
    """Smallest |V(P)-V(N)| of dc.dc_logic at MC_CORNER (nominal
    models) over all input combinations and output pairs (a composition:
    comp_dc_swing)."""
    if name in compositions.COMPOSITIONS:
        return composed.comp_dc_swing(name, netlist_text)
    res = dc.dc_logic(name, tech.MC_CORNER, netlist_text)
    return min(min(r["swing"]) for r in res["rows"]), res["errors"]


# --------------------------------------------------------------------------
# Statistics and the invariant

def stats(offsets_v, nominal_v, swing_v, seed0, schematic_v=0.0):
    """Figures of one pair from its per-sample offsets (V). schematic_v:
    the same pair's offset on the hand CDL (no layout, no mismatch)."""
    a = np.asarray(offsets_v, float)
    good = a[np.isfinite(a)]
    sigma = float(np.std(good, ddof=1)) if len(good) > 1 else float("nan")
    mean = float(np.mean(good)) if len(good) else float("nan")
    margin = swing_v / (tech.MC_SWING_SIGMAS * sigma) if sigma > 0 else \
        float("nan")
    return {"samples": int(len(a)), "seed": seed0,
            "seeds": f"{seed0}..{seed0 + len(a) - 1}",
            "sigma_mv": sigma * 1e3, "mean_mv": mean * 1e3,
            "min_mv": float(good.min()) * 1e3 if len(good) else float("nan"),
            "max_mv": float(good.max()) * 1e3 if len(good) else float("nan"),
            "failed_samples": int(len(a) - len(good)),
            "nominal_mv": nominal_v * 1e3, "schematic_mv": schematic_v * 1e3,
            "swing_v": swing_v, "margin": margin,
            # Checked: the margin with the systematic offset spent first,
            # swing / (|nominal| + MC_SWING_SIGMAS x sigma).
            "margin_with_mean": swing_v / (abs(nominal_v * 1e3) / 1e3 +
                                           tech.MC_SWING_SIGMAS * sigma)
            if sigma > 0 else float("nan")}


def check(s):
    """Faults of one pair's figures (a stats() dict); empty = pass."""
    out = []
    if s["failed_samples"]:
        out.append(f"{s['failed_samples']} samples without a single zero "
                   f"crossing")
    sigma, n = s["sigma_mv"], s["samples"] - s["failed_samples"]
    if not sigma > 0:
        out.append(f"sigma {sigma} mV: no sample-to-sample variation")
        return out
    if not s["margin"] > 1:
        out.append(f"swing {s['swing_v'] * 1e3:.1f} mV <= "
                   f"{tech.MC_SWING_SIGMAS:g} x sigma {sigma:.2f} mV "
                   f"(margin {s['margin']:.2f})")
    # A pair whose two drains see different circuits (the lower pair of an
    # AND: one drain on an output, the other on the upper pair) has a
    # systematic offset by topology, already in the hand CDL. What the
    # layout adds to it must stay within MC_SYSTEMATIC_MAX_MV, and the
    # mismatch must not move the mean off the nominal.
    added = s["nominal_mv"] - s["schematic_mv"]
    if abs(added) > tech.MC_SYSTEMATIC_MAX_MV:
        out.append(f"layout adds {added:+.2f} mV of systematic offset "
                   f"(extracted {s['nominal_mv']:+.2f} mV, CDL "
                   f"{s['schematic_mv']:+.2f} mV), beyond +-"
                   f"{tech.MC_SYSTEMATIC_MAX_MV} mV")
    bound = tech.MC_SYSTEMATIC_MAX_MV + tech.MC_MEAN_Z * sigma / math.sqrt(n)
    if abs(s["mean_mv"] - s["nominal_mv"]) > bound:
        out.append(f"mean offset {s['mean_mv']:+.2f} mV is "
                   f"{s['mean_mv'] - s['nominal_mv']:+.2f} mV off the nominal, "
                   f"beyond +-{bound:.2f} mV ({tech.MC_SYSTEMATIC_MAX_MV} + "
                   f"{tech.MC_MEAN_Z:g} sigma/sqrt({n}))")
    if not s["margin_with_mean"] > 1:
        out.append(f"swing {s['swing_v'] * 1e3:.1f} mV <= |systematic "
                   f"{s['nominal_mv']:+.1f} mV| + {tech.MC_SWING_SIGMAS:g} x "
                   f"sigma {sigma:.2f} mV")
    return out


# --------------------------------------------------------------------------
# Runs

# Chunks: about CHUNKS_PER_WORKER chunks a worker over all cells (so that
# the pool stays busy to the end and progress shows), never below
# MIN_CHUNK samples (an ngspice start costs a few samples' time) nor above
# MAX_CHUNK: a 150-sample chunk of the 4 mA clock buffer (its 320 um tail
# extracted) ran past the 1500 s hang guard of one ngspice run on a busy
# machine.
CHUNKS_PER_WORKER = 4
MIN_CHUNK, MAX_CHUNK = 10, 25
# The hang guard of one chunk: this many seconds a sample (at least 600 s
# a run). The 4 mA buffer took more than 10 s a sample on a busy machine.
MAX_SAMPLE_S = 40


def _chunks(seeds, size):
    return [seeds[i:i + size] for i in range(0, len(seeds), size)]


def run_cells(netlists, samples=tech.MC_SAMPLES, seed0=tech.MC_SEED0,
              workers=None, progress=None):
    """MC of every cell of {cell: netlist text}, all runs in one pool.

    The samples of each cell are split into chunks so that the pool keeps
    every core busy. Returns {cell: {"pairs": {pair: stats + "errors"},
    "offsets_v": samples x pairs, "params": {seed: {...}}, "swing_v",
    "dc_errors", "nominal_v"}}.
    """
    workers = workers or len(os.sched_getaffinity(0))
    seeds = list(range(seed0, seed0 + samples))
    size = min(MAX_CHUNK, max(MIN_CHUNK, math.ceil(samples * len(netlists)
                                                / (CHUNKS_PER_WORKER * workers))))
    jobs = []
    for name, text in netlists.items():
        jobs.append((name, "nominal", lambda n=name, t=text: nominal_offsets(n, t)))
        jobs.append((name, "schematic", lambda n=name: nominal_offsets(
            n, composed._cdl(n))))
        jobs.append((name, "swing", lambda n=name, t=text: dc_swing(n, t)))
        for chunk in _chunks(seeds, size):
            jobs.append((name, tuple(chunk),
                         lambda n=name, t=text, c=chunk: run_chunk(n, t, c)))
    done, lock, t0 = [0], threading.Lock(), time.time()
    total_samples = samples * len(netlists)

    def one(job):
        name, what, fn = job
        r = fn()
        with lock:
            if isinstance(what, tuple):
                done[0] += len(what)
            if progress:
                progress(f"[{time.time() - t0:6.1f} s] {done[0]}/"
                         f"{total_samples} samples; {name} "
                         f"{what if isinstance(what, str) else f'seeds {what[0]}..{what[-1]}'}")
        return r

    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(one, jobs))
    out = {}
    for (name, what, _), r in zip(jobs, results):
        cell = out.setdefault(name, {"chunks": []})
        if what == "nominal":
            cell["nominal_v"] = r
        elif what == "schematic":
            cell["schematic_v"] = r
        elif what == "swing":
            cell["swing_v"], cell["dc_errors"] = r
        else:
            cell["chunks"].append(r)
    for name, cell in out.items():
        chunks = sorted(cell.pop("chunks"), key=lambda r: r["seeds"][0])
        cell["offsets_v"] = [o for r in chunks for o in r["offsets"]]
        cell["seeds"] = [s for r in chunks for s in r["seeds"]]
        cell["params"] = {k: v for r in chunks for k, v in r["params"].items()}
        cell["sample_errors"] = [e for r in chunks for e in r["errors"]]
        cell["pairs"] = {}
        for j, pair in enumerate(pair_names(name)):
            s = stats([o[j] for o in cell["offsets_v"]], cell["nominal_v"][j],
                      cell["swing_v"], seed0, cell["schematic_v"][j])
            s["errors"] = check(s) + [f"dc_logic: {e}"
                                      for e in cell["dc_errors"]]
            cell["pairs"][pair] = s
    return out


def independence(params):
    """Evidence that every instance draws its own value, from the echoed
    draws of copy 0: {seed: {inst: (model, value)}} -> dict with the
    number of instances, whether the values of all instances differ in
    every sample and every instance varies between samples, and the
    largest |correlation| between two instances of the same model over the
    samples."""
    seeds = sorted(params)
    insts = sorted(params[seeds[0]])
    vals = np.array([[params[s][i][1] for i in insts] for s in seeds])
    distinct_in_sample = all(len(set(row)) == len(row) for row in vals)
    varies = bool(np.all(np.std(vals, axis=0) > 0)) if len(seeds) > 1 \
        else False
    worst = 0.0
    if len(seeds) > 2:
        for model in {params[seeds[0]][i][0] for i in insts}:
            idx = [k for k, i in enumerate(insts)
                   if params[seeds[0]][i][0] == model]
            if len(idx) > 1:
                c = np.corrcoef(vals[:, idx].T)
                np.fill_diagonal(c, 0)
                worst = max(worst, float(np.nanmax(np.abs(c))))
    return {"instances": len(insts), "distinct_in_every_sample":
            distinct_in_sample, "every_instance_varies": varies,
            "max_abs_corr": worst,
            "models": sorted({params[seeds[0]][i][0] for i in insts})}


def kit_delvto_sigma(w_um, l_um, m=1):
    """The kit's one-sigma delvto (V) of an sg13_lv_nmos of w x l (um):
    sg13g2_lv_nmos_delvto_mm / sqrt(m l w 1e12) (sg13g2_moslv_mismatch.lib)."""
    text = tech.kit_file(tech.KIT_NGSPICE / "models" /
                         "sg13g2_moslv_mismatch.lib").read_text()
    a = float(re.search(r"sg13g2_lv_nmos_delvto_mm\s*=\s*(\S+)", text).group(1))
    return a / math.sqrt(m * l_um * w_um)


# --------------------------------------------------------------------------
# Reports

def to_json(results):
    keys = ("samples", "seed", "sigma_mv", "mean_mv", "swing_v", "margin",
            "margin_with_mean", "nominal_mv", "min_mv", "max_mv", "failed_samples", "errors")
    return {name: {pair: {k: s[k] for k in keys}
                   for pair, s in r["pairs"].items()}
            for name, r in results.items()}
