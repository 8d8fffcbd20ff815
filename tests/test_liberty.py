"""Liberty (src/ebcml/characterize/delay.py, latch_timing.py; views/liberty.py;
the committed .lib files equal their regeneration: tests/test_views.py): the
writer follows the tables, OpenSTA reads them, the index covers the
cells' own FO1..FO4 loads, and one arc per cell re-simulated from scratch
on the extracted cell lies within tech.LIB_RESIM_TOL of its table entry."""
import copy
import json
import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np
import pytest

from ebcml import cells, tech
from ebcml.characterize import bench, delay, latch_timing, sim
from ebcml.views import liberty

import gaps

CORNERS = list(tech.CORNERS)
# The cells in the committed tables (every check below runs on each of
# them); a cell of the library missing there is test_every_cell_in_the_liberty's.
IN_LIBERTY = json.loads(liberty.JSON_PATH.read_text())["cells"]
LIB_CELLS = [n for n in cells.lib_cells() if n in IN_LIBERTY]   # logic cells, latches
LATCHES = [n for n in cells.latch_cells() if n in IN_LIBERTY]


@pytest.fixture(scope="module")
def data():
    return json.loads(liberty.JSON_PATH.read_text())


# --------------------------------------------------------------------------
# Committed files = writer output

def test_every_cell_in_the_liberty(data):
    assert [n for n in cells.lib_cells() if n not in data["cells"]] == []


def test_tables_cover_every_arc(data):
    assert sorted(data["cells"]) == sorted(LIB_CELLS)
    assert data["transitions_ps"] == list(tech.LIB_TRANSITIONS_PS)
    assert data["loads_ff"] == {f: list(v) for f, v in tech.LIB_LOADS_FF.items()}
    for n in LIB_CELLS:
        for c in CORNERS:
            arcs = data["cells"][n]["corners"][c]["arcs"]
            assert list(arcs) == bench.arcs(n), (n, c)
            for a in arcs.values():
                for key in ("cell_rise_ps", "cell_fall_ps",
                            "rise_transition_ps", "fall_transition_ps"):
                    t = np.array(a[key])
                    assert t.shape == (5, 5), (n, c, key)
                    # more load: slower (delays)
                    if key.startswith("cell_"):
                        assert (np.diff(t, axis=1) > 0).all(), (n, c, key)


# Cells with a table entry that is not positive, each held by a GAPS.md row.
TABLE_GAPS = {n: "lib-negative-delay" for n in ("ebcml_and2_1", "ebcml_or2_1", "ebcml_or2_10",
                                                "ebcml_dlatch_10")}


def row_marked(names, gap_of):
    return [pytest.param(n, marks=gaps.xfail(gap_of[n])) if n in gap_of else n for n in names]


@pytest.mark.parametrize("name", row_marked(LIB_CELLS, TABLE_GAPS))
def test_table_entries_positive(data, name):
    """Every delay and transition of every arc (a latch's clock arc too),
    corner and table point > 0."""
    assert gaps.nonpositive_entries(data, name) == []


def test_planted_negative_clock_entry_fails(data):
    """One CK->Z entry of a latch with positive tables made -0.1 ps: the
    positivity check (test_table_entries_positive's) sees it."""
    name = next(n for n in LATCHES if n not in TABLE_GAPS)
    planted = copy.deepcopy(data)
    planted["cells"][name]["corners"]["slow"]["clock"]["ck_arc"]["cell_fall_ps"][4][0] = -0.1
    assert name not in gaps.lowest_delays(data)
    assert gaps.lowest_delays(planted)[name] == -0.1


def vbn_faults(text, corner):
    """VBN's voltage_map must be the bias cell's VBN at this corner (a bias,
    not a supply), between VSS and VDD."""
    got = [float(x) for x in re.findall(r"voltage_map \(VBN, ([\d.]+)\);", text)]
    vdd = tech.CORNERS[corner][2]
    want = liberty.bias_vbn(corner)
    return [] if got == [want] and 0 < want < vdd else [f"VBN {got}, bias cell {want}, VDD {vdd}"]


@pytest.mark.parametrize("corner", CORNERS)
def test_vbn_voltage_is_the_bias(corner):
    assert vbn_faults(liberty.lib_path(corner).read_text(), corner) == []


def test_planted_vbn_at_vdd_fails():
    text = liberty.lib_path("typ").read_text()
    planted = re.sub(r"voltage_map \(VBN, [\d.]+\);", "voltage_map (VBN, 1.5);", text)
    assert vbn_faults(planted, "typ")


def test_planted_edited_lib_differs(data):
    text = liberty.liberty_text(data, "typ")
    a = data["cells"]["ebcml_buf_1"]["corners"]["typ"]["arcs"]["A"]
    planted = copy.deepcopy(data)
    pa = planted["cells"]["ebcml_buf_1"]["corners"]["typ"]["arcs"]["A"]
    pa["cell_rise_ps"][2][2] = a["cell_rise_ps"][2][2] / 2
    assert liberty.liberty_text(planted, "typ") != text


def test_timing_sense_from_logic():
    assert liberty.timing_sense("ebcml_buf_1", "A") == "positive_unate"
    assert liberty.timing_sense("ebcml_xor2_1", "A") == "non_unate"
    assert liberty.timing_sense("ebcml_and2_1", "B") == "positive_unate"


def test_measured_sense_agrees_with_logic(data):
    """A unate arc's bench output follows its stated sense."""
    for n in LIB_CELLS:
        for c in CORNERS:
            for stem, a in data["cells"][n]["corners"][c]["arcs"].items():
                s = liberty.timing_sense(n, stem)
                if s != "non_unate":
                    assert a["positive"] == (s == "positive_unate"), (n, stem)


# --------------------------------------------------------------------------
# OpenSTA

def sta_errors(path, names, lib):
    """Errors of OpenSTA reading a .lib and finding every cell."""
    tcl = [f"read_liberty {path}"]
    for n in names:
        tcl.append(f"if {{[llength [get_lib_cells {lib}/{n}]] != 1}} "
                   f"{{puts \"MISSING {n}\"}}")
        tcl.append(f"report_lib_cell {lib}/{n}")
    tcl.append("exit")
    with tempfile.TemporaryDirectory() as d:
        script = Path(d) / "read.tcl"
        script.write_text("\n".join(tcl) + "\n")
        p = subprocess.run(["sta", "-no_splash", "-no_init", "-exit",
                            str(script)], capture_output=True, text=True,
                           timeout=120)
    out = p.stdout + p.stderr
    errs = [ln for ln in out.splitlines()
            if re.search(r"error|warning|MISSING", ln, re.I)]
    if p.returncode != 0:
        errs.append(f"sta exit {p.returncode}")
    for n in names:
        if not re.search(rf"Cell {n}\b", out):
            errs.append(f"no report of {n}")
    return errs, out


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_reads_lib(corner):
    errs, out = sta_errors(liberty.lib_path(corner), LIB_CELLS,
                           f"{tech.LIB_NAME}_{corner}")
    assert not errs, (errs, out[-2000:])


def test_sta_planted_malformed_lib(tmp_path):
    text = liberty.lib_path("typ").read_text()
    bad = tmp_path / "bad.lib"
    # drop the "values (" of one table: a syntax error
    bad.write_text(text.replace("values (", "values ", 1))
    errs, _ = sta_errors(bad, LIB_CELLS, f"{tech.LIB_NAME}_typ")
    assert errs


# --------------------------------------------------------------------------
# Index covers the cells' own use

@pytest.mark.parametrize("name", LIB_CELLS)
def test_index_covers_fo1_to_fo4(data, name):
    """FO1..FO4 loads (n x the cell's own largest input pin capacitance) lie
    inside its family's load index (transitions: the next test)."""
    assert liberty.index_faults(data, name) == []


def _with_pin_cap(data, name, corner, cap):
    planted = copy.deepcopy(data)
    arcs = planted["cells"][name]["corners"][corner]["arcs"]
    for a in arcs.values():
        a["input_cap_ff"] = min(a["input_cap_ff"], cap)
    next(iter(arcs.values()))["input_cap_ff"] = cap
    return planted


@pytest.mark.parametrize("name", ["ebcml_buf_1", "ebcml_ckbuf_40"])
@pytest.mark.parametrize("corner", CORNERS)
def test_index_limits_just_past(data, name, corner):
    """One corner of one cell of each family planted at each end of its
    index: FO4 at the top passes, 0.01 fF past it fails; FO1 at the bottom
    passes, 0.01 fF below it fails; the other corners stay as measured."""
    ld = tech.LIB_LOADS_FF[cells.drive(name)]
    for cap, bad in ((ld[-1] / 4, False), (ld[-1] / 4 + 0.0025, True),
                     (ld[0], False), (ld[0] - 0.01, True)):
        faults = liberty.index_faults(_with_pin_cap(data, name, corner, cap), name)
        assert bool(faults) == bad and all(f" {corner}: " in f for f in faults), \
            (cap, faults)


@pytest.mark.parametrize("corner", CORNERS)
def test_lib_cells_use_their_family_index(corner):
    """Read from the committed .lib: every table of a cell names its
    family's template, whose loads are tech.LIB_LOADS_FF's, and its
    outputs' max_capacitance is the top."""
    assert liberty.template_faults(liberty.lib_path(corner).read_text()) == []


def test_planted_template_faults():
    """A fast cell's table on the base template, the fast template's top
    load doubled, one fast output's max_capacitance doubled, the fast
    template gone (garbled input): each fails."""
    text = liberty.lib_path("typ").read_text()
    fast, base = "ebcml_fast_nldm_5x5", "ebcml_nldm_5x5"
    loads = tech.LIB_LOADS_FF["fast"]
    top = _fmt_loads(loads)
    fast_cell = text.index("  cell (ebcml_buf_10) {")
    cap = f"max_capacitance : {loads[-1]};"
    at = text.index(cap, fast_cell)
    plants = [text.replace(f"cell_fall ({fast})", f"cell_fall ({base})", 1),
              text.replace(f'index_2 ("{top}")',
                           f'index_2 ("{_fmt_loads(loads[:-1] + (2 * loads[-1],))}")', 1),
              text[:at] + f"max_capacitance : {2 * loads[-1]};" + text[at + len(cap):],
              re.sub(r"  lu_table_template \(ebcml_fast_nldm_5x5\) \{.*?\n  \}\n", "",
                     text, count=1, flags=re.S)]
    for planted in plants:
        assert planted != text
        assert liberty.template_faults(planted)


def _fmt_loads(xs):
    return ", ".join(f"{x:g}" for x in xs)


@gaps.xfail("lib-transition-index")
def test_index_covers_fo1_to_fo4_transitions(data):
    """The output transitions at FO1..FO4 (mid input transition) lie inside
    the transition index."""
    assert gaps.transitions_outside_index(data) == []


# --------------------------------------------------------------------------
# Re-simulation of one arc per cell

def _resim_arc(n):
    return bench.arcs(n)[-1]    # the lowest (slowest) pair


@pytest.fixture(scope="module")
def fresh():
    bench.ensure_gds()
    nl = bench.extracted_netlists(LIB_CELLS)
    return sim.parallel({n: (lambda n=n: delay.resim(nl, n, _resim_arc(n)))
                         for n in LIB_CELLS})


@pytest.mark.parametrize("name", LIB_CELLS)
def test_resim_within_tolerance(data, fresh, name):
    errs = delay.compare_entry(data, name, _resim_arc(name), "typ",
                                 fresh[name])
    assert not errs, errs


def test_planted_halved_entry_fails(data, fresh):
    i, j = tech.LIB_RESIM_POINT
    for name in LIB_CELLS:
        planted = copy.deepcopy(data)
        a = planted["cells"][name]["corners"]["typ"]["arcs"][_resim_arc(name)]
        a["cell_rise_ps"][i][j] /= 2
        assert delay.compare_entry(planted, name, _resim_arc(name), "typ",
                                     fresh[name]), name


# --------------------------------------------------------------------------
# Latches: clock arc, setup, hold, pulse width (src/ebcml/characterize/latch_timing.py)

def test_latch_tables_shape(data):
    n_tr, n_ct = len(tech.LIB_TRANSITIONS_PS), \
        len(tech.LATCH_CONSTRAINT_TRANSITIONS_PS)
    assert data["constraint_transitions_ps"] == \
        list(tech.LATCH_CONSTRAINT_TRANSITIONS_PS)
    for n in LATCHES:
        for c in CORNERS:
            k = data["cells"][n]["corners"][c]["clock"]
            for key in ("cell_rise_ps", "cell_fall_ps", "rise_transition_ps",
                        "fall_transition_ps"):
                t = np.array(k["ck_arc"][key])
                assert t.shape == (n_tr, len(cells.lib_loads(n))), (n, c, key)
                # delays may be negative (test_table_entries_positive)
                if key.endswith("transition_ps"):
                    assert (t > 0).all(), (n, c, key)
                if key.startswith("cell_"):
                    assert (np.diff(t, axis=1) > 0).all(), (n, c, key)
            assert k["min_pulse_width_high_ps"] > 0
            for stem in bench.arcs(n):
                for key in ("rise_constraint_ps", "fall_constraint_ps"):
                    s = np.array(k["setup"][stem][key])
                    h = np.array(k["hold"][stem][key])
                    assert s.shape == h.shape == (n_ct, n_ct), (n, c, stem)
                    # setup + hold is the capture window: it cannot be
                    # negative (both table ends are the passing ones)
                    assert (s + h >= 0).all(), (n, c, stem, key, s + h)


def test_latch_lib_groups():
    """The .lib declares each latch as a latch on CK_P with its data
    function, and OpenSTA finds setup, hold, width and the clock arc."""
    text = liberty.lib_path("typ").read_text()
    for n in LATCHES:
        block = text[text.index(f"cell ({n})"):]
        block = block[:block.index("\n  cell (") if "\n  cell (" in block
                      else len(block)]
        assert 'enable : "CK_P";' in block
        assert f'data_in : "{liberty.function_of(n)}";' in block
        assert "timing_type : rising_edge;" in block
        for t in ("setup_falling", "hold_falling"):
            assert block.count(f"timing_type : {t};") == 2 * len(bench.arcs(n))
    errs, out = sta_errors(liberty.lib_path("typ"), LATCHES,
                           f"{tech.LIB_NAME}_typ")
    assert not errs
    for word in ("setup", "hold", "width", "Latch D to Q", "Latch En to Q"):
        assert word in out, word


def _pulse_pwl(width_ps):
    """(times, V(CK_P) - V(CK_N)) of pulse_deck's clock source for one
    width, as written to the deck (ps, V), and the full pulse's height."""
    name = "ebcml_dlatch_10"
    hi, lo = bench.pair_levels(name, cells.clock_index(name), "typ")
    ramp = bench.ramp_ps(tech.LATCH_PULSE_TR_PS)
    f0, r1 = tech.LATCH_CK_EDGES_PS[:2]
    text = latch_timing._pair_source(
        "ck", ("ckp", "ckn"),
        [(f0, ramp), (r1, ramp), (r1 + width_ps, ramp)], True, hi, lo)
    (p, n) = [[float(x) for x in line.split("pwl(")[1].rstrip(")").split()]
              for line in text.splitlines()]
    assert p[::2] == n[::2]
    return np.array(p[::2]) * 1e12, np.array(p[1::2]) - np.array(n[1::2]), \
        hi - lo


@pytest.mark.parametrize("frac", [0.0, 0.5, 0.999, 1.0, 2.0])
def test_pulse_pwl_below_the_edge(frac):
    """A pulse narrower than the clock's full ramp (the search's floor, half
    the ramp, just under it, equal, a full pulse): the PWL is strictly
    increasing in time, crosses zero exactly at the pulse's two ends and
    nowhere else after the opening, and peaks at width / ramp of a full
    pulse's height (full height from the ramp on)."""
    ramp = bench.ramp_ps(tech.LATCH_PULSE_TR_PS)
    width = tech.LATCH_PULSE_RANGE_PS[0] if frac == 0.0 else frac * ramp
    assert width < ramp or frac >= 1.0
    t, d, height = _pulse_pwl(width)
    assert (np.diff(t) > 0).all(), t
    r1 = tech.LATCH_CK_EDGES_PS[1]
    after = t > r1 - ramp
    tt, dd = t[after], d[after]
    cross = [tt[i] + (tt[i + 1] - tt[i]) * -dd[i] / (dd[i + 1] - dd[i])
             for i in range(len(tt) - 1) if dd[i] < 0 <= dd[i + 1]
             or dd[i] > 0 >= dd[i + 1]]
    # the PWL's times are written to 6 digits of seconds (0.01 ps here)
    assert np.allclose(cross, [r1, r1 + width], atol=0.02), (cross, width)
    assert dd.max() == pytest.approx(min(width / ramp, 1.0) * height, abs=1e-3)


def test_pulse_pwl_zero_width_refused():
    """No pulse (both crossings at one time) is no PWL the bench makes."""
    with pytest.raises(ValueError):
        _pulse_pwl(0.0)


def _ck_wave(work, tr_ps, delay_ps, swing=0.6):
    """A planted CK->Z run (wave.txt as ck_deck's): the clock of ck_deck at
    transition tr_ps; the output, held low, crosses zero delay_ps after
    each opening crossing of the clock (a 20 ps edge), high, then low."""
    f0, r1, f1, r2 = tech.LATCH_CK_EDGES_PS
    ramp = bench.ramp_ps(tr_ps)
    t = np.arange(0.0, r2 + (r2 - f1), 0.5)
    dck = np.interp(t, [0, f0 - ramp / 2, f0 + ramp / 2, r1 - ramp / 2, r1 + ramp / 2,
                        f1 - ramp / 2, f1 + ramp / 2, r2 - ramp / 2, r2 + ramp / 2],
                    [swing, swing, -swing, -swing, swing, swing, -swing, -swing, swing])
    z1, z2 = r1 + delay_ps, r2 + delay_ps
    dz = np.interp(t, [0, z1 - 10, z1 + 10, z2 - 10, z2 + 10],
                   [-swing, -swing, swing, swing, -swing])
    rows = np.column_stack([t * 1e-12, dz, np.full_like(t, 1e-3), dck, 0 * t])
    np.savetxt(work / "wave.txt", rows, header="time dz0 idd0 dck ick", comments="")
    return work


@pytest.mark.parametrize("delay_ps", [30.0, -24.0, -400.0])
def test_ck_analysis_takes_edges_of_the_open_phase(tmp_path, delay_ps):
    """An output edge 30 ps after the clock's crossing, and one 24 ps
    before it but after the clock's 500 ps ramp began (the fast latches
    at small loads), are recorded as measured; one 400 ps before the
    crossing (before the 417 ps half ramp: data through a closed latch)
    is an error. Rise and fall alike."""
    work = _ck_wave(tmp_path, 500.0, delay_ps)
    if delay_ps < -bench.ramp_ps(500.0) / 2 + 10:
        with pytest.raises(sim.SimError, match="open phase"):
            latch_timing.ck_analyse(work, 1, 1.5, 0.6, 500.0)
        return
    r = latch_timing.ck_analyse(work, 1, 1.5, 0.6, 500.0)
    assert r["cell_rise"][0] * 1e12 == pytest.approx(delay_ps, abs=0.01)
    assert r["cell_fall"][0] * 1e12 == pytest.approx(delay_ps, abs=0.01)


def test_ck_analysis_edge_just_before_the_ramp_fails(tmp_path):
    """The output edge's crossing 0.5 ps before the clock's ramp begins
    (10 ps ramp) fails, 0.5 ps after it passes."""
    half = bench.ramp_ps(10.0) / 2
    bad = _ck_wave(tmp_path, 10.0, -half - 0.5)
    with pytest.raises(sim.SimError, match="open phase"):
        latch_timing.ck_analyse(bad, 1, 1.5, 0.6, 10.0)
    r = latch_timing.ck_analyse(_ck_wave(tmp_path, 10.0, -half + 0.5), 1, 1.5, 0.6, 10.0)
    assert r["cell_rise"][0] * 1e12 == pytest.approx(-half + 0.5, abs=0.01)


@pytest.fixture(scope="module")
def latch_checks(data):
    """From scratch, per latch at typ: the CK->Z table point, and one setup
    and one hold entry (table value and a little beyond it), on the
    extracted cell."""
    bench.ensure_gds()
    nl = bench.extracted_netlists(LATCHES)
    ct = tech.LATCH_CONSTRAINT_TRANSITIONS_PS
    margin = tech.LATCH_VERIFY_MARGIN_STEPS * latch_timing.search_resolution_ps()
    calls = {}
    for n in LATCHES:
        stem = bench.arcs(n)[-1]
        calls["ck", n] = lambda n=n: latch_timing.resim_ck(nl[n], n)
        for kind in ("setup", "hold"):
            table = data["cells"][n]["corners"]["typ"]["clock"][kind][stem]
            value = table["rise_constraint_ps"][1][1]
            for v in (value, value - 20.0):   # the table, and a planted one
                calls[kind, n, v == value] = \
                    lambda n=n, k=kind, v=v, s=stem: \
                    latch_timing.verify_constraint(
                        nl[n], n, "typ", s, k, True, ct[1], ct[1], v, margin)
    return sim.parallel(calls)


@pytest.mark.parametrize("name", LATCHES)
def test_latch_ck_arc_resim_within_tolerance(data, latch_checks, name):
    arc = {"ck": data["cells"][name]["corners"]["typ"]["clock"]["ck_arc"]}
    errs = delay.compare_entry({"cells": {name: {"corners": {"typ": {
        "arcs": arc}}}}}, name, "ck", "typ", latch_checks["ck", name])
    assert not errs, errs


@pytest.mark.parametrize("name", LATCHES)
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_latch_constraint_from_scratch(latch_checks, name, kind):
    """The table's value captures; LATCH_VERIFY_MARGIN_STEPS resolutions
    less does not."""
    assert latch_checks[kind, name, True] == (True, False)


@pytest.mark.parametrize("name", LATCHES)
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_planted_short_constraint_fails(latch_checks, name, kind):
    """A table entry 20 ps too short (optimistic) does not capture."""
    assert latch_checks[kind, name, False][0] is False
