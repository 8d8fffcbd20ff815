"""Monte Carlo offset of the cells in tech.MC_TEST_CELLS (tech.MC_TEST_SAMPLES
samples, fixed seeds) on their Magic RC-extracted netlists: the invariant
swing > 3 sigma, independent draws of every instance, reproducible seeds,
and planted faults the checks must catch (one input device at half width;
loads so small that the swing falls below 3 sigma). The same for the
composition ebcml_ao22_c (AO22/AOI22) on its cells' extracted netlists, with
its own planted faults (a weak internal level shifter; a half-width AND2
input device; shared draws).

Planted netlists are edited copies of the extracted text (build/extract is
never edited). All runs go in one thread pool (module fixture)."""
import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from ebcml import cells, compositions, tech
from ebcml.characterize import composed, montecarlo, sim
from ebcml.checks import extract as ex

NAMES = list(tech.MC_TEST_CELLS)
N = tech.MC_TEST_SAMPLES
PLANT = NAMES[0]
REPRO_SAMPLE = 3                # sample index re-run on its own
# 99.9 % two-sided interval of sample-sigma / sigma for 30 samples
# (sqrt(chi2(q, 29) / 29) at q = 0.0005 and 0.9995).
SIGMA_RATIO = (0.59, 1.45)


def _net(node):
    return re.sub(r"\.[tn]\d+$", "", node)


def half_width(text, pin):
    """Every MOS finger whose gate is on `pin` at half its width."""
    out, n = [], 0
    for line in text.splitlines():
        tok = line.split()
        if len(tok) > 5 and "sg13_lv_nmos" in tok and _net(tok[2]) == pin:
            line = re.sub(r"\bw=([\d.]+)u", lambda m: f"w={float(m.group(1)) / 2:g}u",
                          line)
            n += 1
        out.append(line)
    assert n > 0, f"no device with gate {pin}"
    return "\n".join(out) + "\n"


def wide_loads(text, factor):
    """Every rppd `factor` times wider (R / factor: a tiny swing)."""
    out, n = [], 0
    for line in text.splitlines():
        if " rppd " in f" {line} ":
            line = re.sub(r"\bw=([\d.]+)u",
                          lambda m: f"w={float(m.group(1)) * factor:g}u", line)
            n += 1
        out.append(line)
    assert n > 0
    return "\n".join(out) + "\n"


@pytest.fixture(scope="module")
def netlists(library):
    with ThreadPoolExecutor(len(NAMES)) as pool:
        paths = list(pool.map(ex.extract, NAMES))
    return {n: p.read_text() for n, p in zip(NAMES, paths)}


@pytest.fixture(scope="module")
def runs(netlists):
    text = netlists[PLANT]
    pin_p = cells.cell(PLANT)["inputs"][0][0]
    calls = {
        "clean": lambda: montecarlo.run_cells(netlists, N),
        "half": lambda: montecarlo.run_cells({PLANT: half_width(text, pin_p)}, N),
        "tiny": lambda: montecarlo.run_cells({PLANT: wide_loads(text, 50)}, N),
        "repro": lambda: montecarlo.run_chunk(PLANT, text,
                                      [tech.MC_SEED0 + REPRO_SAMPLE]),
    }
    with ThreadPoolExecutor(len(calls)) as pool:
        futs = {k: pool.submit(f) for k, f in calls.items()}
        return {k: f.result() for k, f in futs.items()}


@pytest.mark.parametrize("name", NAMES)
def test_offset_invariant(runs, name):
    r = runs["clean"][name]
    assert r["pairs"], name
    for pair, s in r["pairs"].items():
        assert s["samples"] == N and s["seed"] == tech.MC_SEED0
        assert s["errors"] == [], (pair, s)
        assert s["margin"] > 1, (pair, s)
        assert s["swing_v"] > tech.MC_SWING_SIGMAS * s["sigma_mv"] * 1e-3


@pytest.mark.parametrize("name", NAMES)
def test_offsets_vary_between_samples(runs, name):
    r = runs["clean"][name]
    offs = np.array(r["offsets_v"])
    assert offs.shape == (N, len(montecarlo.pair_names(name)))
    assert np.all(np.isfinite(offs))
    for j in range(offs.shape[1]):
        assert len(set(offs[:, j])) == N     # no two samples alike
        assert offs[:, j].std() > 0


@pytest.mark.parametrize("name", NAMES)
def test_every_instance_draws_independently(runs, netlists, name):
    """Copy 0's draws: every MOS finger and rppd has its own value in every
    sample (a global draw would make them equal), each varies from sample
    to sample, and each MOS finger's delvto spread matches the kit's
    A_VT / sqrt(W L) for that finger."""
    params = runs["clean"][name]["params"]
    assert sorted(params) == list(range(tech.MC_SEED0, tech.MC_SEED0 + N))
    ind = montecarlo.independence(params)
    assert ind["models"] == ["rppd", "sg13_lv_nmos"]
    assert ind["distinct_in_every_sample"] and ind["every_instance_varies"]
    sizes = {}
    for line in netlists[name].splitlines():
        tok = line.split()
        if "sg13_lv_nmos" in tok:
            par = dict(t.split("=") for t in tok if "=" in t)
            sizes[tok[0].lower()] = (float(par["w"].rstrip("u")),
                                     float(par["l"].rstrip("u")))
    insts = sorted(params[tech.MC_SEED0])
    n_mos = 0
    for inst in insts:
        model = params[tech.MC_SEED0][inst][0]
        if model != "sg13_lv_nmos":
            continue
        n_mos += 1
        vals = np.array([params[s][inst][1] for s in sorted(params)])
        ratio = vals.std(ddof=1) / montecarlo.kit_delvto_sigma(*sizes[inst])
        assert SIGMA_RATIO[0] < ratio < SIGMA_RATIO[1], (inst, ratio)
    assert n_mos == len(sizes)


def test_independence_flags_shared_draws():
    """The independence summary sees a shared (global) draw."""
    params = {s: {"x0": ("sg13_lv_nmos", 0.001 * s),
                  "x1": ("sg13_lv_nmos", 0.001 * s)} for s in range(1, 6)}
    ind = montecarlo.independence(params)
    assert not ind["distinct_in_every_sample"]
    assert ind["max_abs_corr"] > 0.99


def test_seed_reproduces_sample(runs):
    """Sample k run alone (seed MC_SEED0 + k) gives the same offset as in
    the full run: seeds are fixed, chunks do not change the samples."""
    alone = runs["repro"]["offsets"][0]
    full = runs["clean"][PLANT]["offsets_v"][REPRO_SAMPLE]
    assert alone == pytest.approx(full, abs=1e-9)


def test_planted_half_width_input_device_fails(runs):
    """One device of the first input pair at half width in the extracted
    netlist: a systematic offset the hand CDL does not have; the
    layout-added offset check must flag it."""
    r = runs["half"][PLANT]
    s = next(iter(r["pairs"].values()))
    assert abs(s["nominal_mv"] - s["schematic_mv"]) > tech.MC_SYSTEMATIC_MAX_MV, s
    assert any("layout adds" in e for e in s["errors"]), s
    assert s["sigma_mv"] > 0


def test_planted_tiny_swing_fails(runs):
    """Loads 50x wider (R / 50): the swing falls below 3 sigma."""
    r = runs["tiny"][PLANT]
    s = next(iter(r["pairs"].values()))
    assert s["margin"] < 1, s
    assert any("x sigma" in e for e in s["errors"]), s
    clean = next(iter(runs["clean"][PLANT]["pairs"].values()))
    assert s["swing_v"] < clean["swing_v"] / 10
    assert math.isfinite(s["sigma_mv"]) and s["sigma_mv"] > 0


# --------------------------------------------------------------------------
# The AO22/AOI22 composition: its four cells' extracted netlists as one
# subcircuit (composed.composed), offsets at its own input pins.

COMP = "ebcml_ao22_c"
COMP_CELLS = sorted({c for _, c, _ in compositions.COMPOSITIONS[COMP]["instances"]})


@pytest.fixture(scope="module")
def comp_runs(library):
    texts = composed.extracted(COMP_CELLS)
    calls = {
        "clean": lambda: montecarlo.run_cells({COMP: composed.composed(COMP, texts)}, N),
        # The level shifter u3 with loads 5x wider: its output n2s swings
        # ~15 mV (at 8x and more the output no longer crosses zero).
        "tiny": lambda: montecarlo.run_cells({COMP: composed.composed(COMP, dict(
            texts, ebcml_lsbuf_1=wide_loads(texts["ebcml_lsbuf_1"], 5)))}, N),
        # AND2's A_P devices at half width (u1 and u2 share the layout):
        # nominal offsets only (no MC needed to see where they land).
        "half": lambda: montecarlo.nominal_offsets(COMP, composed.composed(COMP, dict(
            texts, ebcml_and2_1=half_width(texts["ebcml_and2_1"], "A_P")))),
        "cdl": lambda: montecarlo.nominal_offsets(COMP, composed._cdl(COMP)),
    }
    with ThreadPoolExecutor(len(calls)) as pool:
        futs = {k: pool.submit(f) for k, f in calls.items()}
        return {"texts": texts, **{k: f.result() for k, f in futs.items()}}


def test_composition_offset_invariant(comp_runs):
    """30 samples: every input A1, A2, B1, B2 offset at the composition's
    pins, swing (output and internal nets) > 3 sigma, all checks pass."""
    r = comp_runs["clean"][COMP]
    assert list(r["pairs"]) == [f"{s}_P/{s}_N" for s in
                                compositions.COMPOSITIONS[COMP]["inputs"]]
    assert r["dc_errors"] == []
    for pair, s in r["pairs"].items():
        print(f"{COMP} {pair}: sigma {s['sigma_mv']:.2f} mV mean "
              f"{s['mean_mv']:+.2f} nominal {s['nominal_mv']:+.2f} CDL "
              f"{s['schematic_mv']:+.2f} swing {s['swing_v'] * 1e3:.0f} mV "
              f"margin {s['margin']:.2f} with systematic "
              f"{s['margin_with_mean']:.2f}")
        assert s["samples"] == N and s["failed_samples"] == 0
        assert s["errors"] == [], (pair, s)
        assert s["swing_v"] > tech.MC_SWING_SIGMAS * s["sigma_mv"] * 1e-3
    offs = np.array(r["offsets_v"])
    assert offs.shape == (N, 4) and np.all(np.isfinite(offs))
    for j in range(4):
        assert len(set(offs[:, j])) == N


def composition_draw_faults(params, texts):
    """Faults of the echoed draws {seed: {inst: (model, value)}} of one
    composition copy: a device of an instance not drawn (or one too many),
    a draw shared between devices or constant over the samples, the same
    device of the two AND2 instances (u1, u2) drawing alike."""
    want = set()
    for inst, cell, _ in compositions.COMPOSITIONS[COMP]["instances"]:
        devs = montecarlo.mismatch_devices(sim.cdl_to_spice(texts[cell]), cell)
        want |= {(f"x{inst}.{d}", m) for d, m in devs}
    got = {(i, m) for i, (m, _) in params[min(params)].items()}
    faults = [f"not drawn: {sorted(want - got)[:3]}"] if want - got else []
    faults += [f"unexpected: {sorted(got - want)[:3]}"] if got - want else []
    ind = montecarlo.independence(params)
    if not (ind["distinct_in_every_sample"] and ind["every_instance_varies"]):
        faults.append(f"shared or constant draws: {ind}")
    # A shared draw gives |corr| 1; 30 independent samples of ~100
    # devices stay well below it.
    if not ind["max_abs_corr"] < 0.9:
        faults.append(f"max |corr| {ind['max_abs_corr']:.2f}")
    for d, _ in montecarlo.mismatch_devices(sim.cdl_to_spice(texts["ebcml_and2_1"]),
                                    "ebcml_and2_1"):
        if {f"xu1.{d}", f"xu2.{d}"} - set(params[min(params)]):
            continue                        # reported as not drawn
        a = [params[s][f"xu1.{d}"][1] for s in sorted(params)]
        b = [params[s][f"xu2.{d}"][1] for s in sorted(params)]
        if a == b or not abs(np.corrcoef(a, b)[0, 1]) < 0.9:
            faults.append(f"u1.{d} and u2.{d} draw alike")
    return faults


def test_composition_every_instance_draws_independently(comp_runs):
    """Every device of every instance (u1..u4, the two AND2 copies apart)
    has its own draw in every sample and varies between samples."""
    params = comp_runs["clean"][COMP]["params"]
    assert sorted(params) == list(range(tech.MC_SEED0, tech.MC_SEED0 + N))
    assert montecarlo.independence(params)["models"] == ["rppd", "sg13_lv_nmos"]
    assert composition_draw_faults(params, comp_runs["texts"]) == []


def test_composition_draw_faults_planted(comp_runs):
    """The draw check sees u2 repeating u1's draws and a missing device."""
    params = comp_runs["clean"][COMP]["params"]
    shared = {s: {i: (params[s][i.replace("xu2.", "xu1.", 1)]
                      if i.startswith("xu2.") else v)
                  for i, v in p.items()} for s, p in params.items()}
    faults = composition_draw_faults(shared, comp_runs["texts"])
    assert any("draw alike" in f for f in faults), faults
    assert any("shared" in f for f in faults), faults
    drop = sorted(params[tech.MC_SEED0])[0]
    missing = {s: {i: v for i, v in p.items() if i != drop}
               for s, p in params.items()}
    assert any("not drawn" in f for f in composition_draw_faults(
        missing, comp_runs["texts"]))


def test_composition_planted_tiny_internal_swing_fails(comp_runs):
    """u3's loads 5x wider: n2s swings ~75 mV and Z, behind it, ~15 mV;
    the DC check flags the internal net and the invariant (swing > 3
    sigma) fails on every input."""
    r = comp_runs["tiny"][COMP]
    clean = comp_runs["clean"][COMP]
    assert any("net n2s" in e for e in r["dc_errors"]), r["dc_errors"]
    for pair, s in r["pairs"].items():
        assert s["swing_v"] < clean["pairs"][pair]["swing_v"] / 10
        assert not s["margin"] > 1, (pair, s)
        assert any("x sigma" in e for e in s["errors"]), s


def test_composition_planted_half_width_lands_on_its_pins(comp_runs):
    """AND2 A_P at half width: the offset the layout adds (extracted minus
    hand CDL, no mismatch) exceeds MC_SYSTEMATIC_MAX_MV on A1 and B1 (the A
    pins of u1 and u2) and is larger there than on A2 and B2 (their B
    pins, which see the unbalanced A pair only through its common node)."""
    pins = compositions.COMPOSITIONS[COMP]["inputs"]
    added = dict(zip(pins, (np.array(comp_runs["half"])
                            - np.array(comp_runs["cdl"])) * 1e3))
    print("layout-added offset (mV):", added)
    for pin in ("A1", "B1"):
        assert abs(added[pin]) > tech.MC_SYSTEMATIC_MAX_MV, added
        assert abs(added[pin]) > max(abs(added["A2"]), abs(added["B2"])), added
    # The clean extraction adds within the limit on every pin.
    clean = comp_runs["clean"][COMP]["pairs"].values()
    assert all(abs(s["nominal_mv"] - s["schematic_mv"])
               <= tech.MC_SYSTEMATIC_MAX_MV for s in clean)


def _mc_report():
    import json
    return json.loads((tech.REPO / "reports" / "mc.json").read_text())


def test_mc_report_covers_every_cell():
    """reports/mc.json (`make mc`, 200 samples) holds every logic cell and
    latch."""
    got = _mc_report()
    assert [n for n in cells.logic_cells() + cells.latch_cells() if n not in got] == []


def mc_report_faults(report):
    """["cell pair: error"] of the committed 200-sample report."""
    return [f"{n} {pair}: {e}" for n, pairs in report.items()
            for pair, s in pairs.items() for e in s["errors"]]


def test_mc_report_checks_clean():
    """Every pair of the committed 200-sample report passes its checks
    (margin, margin with the systematic offset, the layout's share of it)."""
    assert mc_report_faults(_mc_report()) == []


def test_planted_mc_report_error_fails():
    report = {n: v for n, v in _mc_report().items() if n == "ebcml_buf_1"}
    assert mc_report_faults(report) == []
    report["ebcml_buf_1"]["A_P/A_N"]["errors"] = ["planted"]
    assert mc_report_faults(report) == ["ebcml_buf_1 A_P/A_N: planted"]
