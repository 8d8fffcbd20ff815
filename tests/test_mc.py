"""Monte Carlo offset of the cells in tech.MC_TEST_CELLS (tech.MC_TEST_SAMPLES
samples, fixed seeds) on their Magic RC-extracted netlists: the invariant
swing > 3 sigma, independent draws of every instance, reproducible seeds,
and planted faults the checks must catch (one input device at half width;
loads so small that the swing falls below 3 sigma).

Planted netlists are edited copies of the extracted text (build/extract is
never edited). All runs go in one thread pool (module fixture)."""
import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from ebcml import cells, montecarlo as mc, tech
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
        "clean": lambda: mc.run_cells(netlists, N),
        "half": lambda: mc.run_cells({PLANT: half_width(text, pin_p)}, N),
        "tiny": lambda: mc.run_cells({PLANT: wide_loads(text, 50)}, N),
        "repro": lambda: mc.run_chunk(PLANT, text,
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
    assert offs.shape == (N, len(mc.pair_names(name)))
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
    ind = mc.independence(params)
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
        ratio = vals.std(ddof=1) / mc.kit_delvto_sigma(*sizes[inst])
        assert SIGMA_RATIO[0] < ratio < SIGMA_RATIO[1], (inst, ratio)
    assert n_mos == len(sizes)


def test_independence_flags_shared_draws():
    """The independence summary sees a shared (global) draw."""
    params = {s: {"x0": ("sg13_lv_nmos", 0.001 * s),
                  "x1": ("sg13_lv_nmos", 0.001 * s)} for s in range(1, 6)}
    ind = mc.independence(params)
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
