"""ngspice characterisation of the cells, and planted faults every check
must catch. Planted netlists are edited copies of the CDL, written to
tmp_path (the CDLs themselves are never touched)."""
import re

import pytest

from ebcml import cells, tech
from ebcml.characterize import bench, dc as dc_benches, delay, sim, toggle as toggle_benches

LOGIC = cells.logic_cells()
LOADED = cells.load_cells()       # swing = I x R applies to these


def cdl(name):
    return (bench.CDL_DIR / f"{name}.cdl").read_text()


def rppd_on(name, net):
    """Names of the rppd devices of a cell's CDL with a terminal on `net`
    (a load may be drawn as parallel halves)."""
    out = []
    for line in cdl(name).splitlines():
        tok = line.split()
        if tok and tok[0][0] in "Rr" and "rppd" in tok and net in tok[1:3]:
            out.append(tok[0])
    assert out, (name, net)
    return out


def planted(tmp_path, name, *edits):
    """A copy of a cell's CDL with device lines edited. Each edit is
    (device, nodes, params): the line's first nodes replaced by `nodes`
    (None: kept) and the `params` dict set. Lines are found by device name,
    so the edit survives unrelated changes of the CDL."""
    lines = cdl(name).splitlines()
    for device, nodes, params in edits:
        hits = [i for i, l in enumerate(lines) if l.split()[:1] == [device]]
        assert len(hits) == 1, device
        tok = lines[hits[0]].split()
        if nodes:
            tok[1:1 + len(nodes)] = nodes
        for key, value in params.items():
            k = next(i for i, t in enumerate(tok) if t.startswith(key + "="))
            tok[k] = f"{key}={value}"
        lines[hits[0]] = " ".join(tok)
    path = tmp_path / f"{name}_planted.cdl"
    path.write_text("\n".join(lines) + "\n")
    return path.read_text()


# --------------------------------------------------------------------------
# Runner

def test_unknown_corner_is_named():
    with pytest.raises(ValueError, match=r"'tt'.*typ, slow, fast"):
        sim.corner("tt")


def test_cdl_to_spice_devices():
    text = ("R1 a b 12.5\nR$2 a b rppd w=1u l=2u\nRL a b VSS rppd w=1u\n"
            "M$1 a\n+ b c d sg13_lv_nmos w=1u\nX0 a b c d sg13_lv_nmos w=1u\n"
            "X1 a b / foo\nC1 a b 1f\n")
    out = sim.cdl_to_spice(text).splitlines()
    assert out == ["R1 a b 12.5", "XR$2 a b 0 rppd w=1u l=2u",
                   "XRL a b VSS rppd w=1u",
                   "XM$1 a b c d sg13_lv_nmos w=1u",
                   "X0 a b c d sg13_lv_nmos w=1u", "X1 a b foo", "C1 a b 1f"]


def test_missing_ngspice(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(sim.SimError, match="ngspice not found"):
        dc_benches.bias_dc("typ")


def test_ngspice_error_has_log_tail():
    bad = "Vx a 0 1\nXbad a 0 no_such_model\n"
    with pytest.raises(sim.SimError, match="ngspice failed"):
        sim.run(sim.deck("typ", bad, "op\n" + sim.echo("x", "v(a)")), "bad")


def test_parallel_stops_at_the_first_failure():
    """One worker, the first call fails: sim.parallel raises it and drops
    the calls not yet started (of 200 quick ones, some never run)."""
    ran = []

    def fail():
        raise sim.SimError("planted failure")

    def work(i):
        sum(range(20000))
        ran.append(i)
    calls = {0: fail, **{i: (lambda i=i: work(i)) for i in range(1, 201)}}
    with pytest.raises(sim.SimError, match="planted failure"):
        sim.parallel(calls, n_workers=1)
    assert len(ran) < 200, len(ran)


def test_port_order_read_from_subckt(tmp_path):
    """An 'extracted' netlist with other port order and X device lines gives
    the same operating point: pins are mapped by name."""
    text = cdl("ebcml_buf_1")
    text = text.replace(".SUBCKT ebcml_buf_1 A_P A_N Z_P Z_N VBN VDD VSS",
                        ".subckt ebcml_buf_1 VSS Z_N VDD A_N VBN Z_P A_P")
    text = re.sub(r"^M", "X", text, flags=re.M)
    ref = dc_benches.dc_logic("ebcml_buf_1", "typ")
    got = dc_benches.dc_logic("ebcml_buf_1", "typ", netlist_text=text)
    assert not got["errors"]
    for a, b in zip(ref["rows"], got["rows"]):
        assert a["diff"] == pytest.approx(b["diff"], abs=1e-6)


def test_unmapped_port_is_an_error():
    with pytest.raises(ValueError, match="port XYZ"):
        sim.instance("d", "c", ["A", "XYZ"], {"A": "a"})


# --------------------------------------------------------------------------
# Logic cells (the runs of one kind in parallel, in module fixtures)

@pytest.fixture(scope="module")
def dc():
    calls = {}
    for n in LOGIC:
        for c in ("typ", "slow"):
            calls["dc", n, c] = lambda n=n, c=c: dc_benches.dc_logic(n, c)
        if n in LOADED:
            calls["ir", n] = lambda n=n: dc_benches.swing_vs_IR(n, "typ")
    return sim.parallel(calls)


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("name", LOGIC)
def test_dc_logic_and_swing(dc, name, corner):
    r = dc["dc", name, corner]
    assert not r["errors"], r["errors"]
    assert len(r["rows"]) == 2 ** len(cells.CELLS[name]["inputs"])


@pytest.mark.parametrize("name", LOADED)
def test_swing_vs_IR_typ(dc, name):
    r = dc["ir", name]
    assert not r["errors"], r["errors"]


@pytest.fixture(scope="module")
def delays():
    return delay.delays(LOGIC)


@pytest.mark.parametrize("name", LOGIC)
def test_delay_sane(delays, name):
    # Not a limit: every arc's bench must find two edges that follow the
    # input and load must cost time.
    for arc in bench.arcs(name):
        for corner in ("typ", "slow", "fast"):
            fo1 = delays[name, arc, corner, 1][2]
            fo4 = delays[name, arc, corner, 4][2]
            assert 0 < fo1 < fo4 < 1e-9, (arc, corner, fo1, fo4)


@pytest.fixture(scope="module")
def toggle(dc, delays):
    """Toggle rate on each cell's worst typ FO1 arc, at typ and slow."""
    calls = {}
    for n in LOGIC:
        arc = delay.worst_arc(delays, n, "typ")[0]
        for c in ("typ", "slow"):
            rows = dc["dc", n, c]["rows"]
            sw = min(min(r["swing"]) for r in rows)
            calls[n, c] = lambda n=n, c=c, arc=arc, sw=sw: toggle_benches.toggle_rate(
                n, c, arc=arc, dc_swing=sw)
    return sim.parallel(calls)


@pytest.mark.parametrize("name", LOGIC)
def test_toggle_rate_typ_slow(toggle, name):
    for corner in ("typ", "slow"):
        assert toggle[name, corner] > 1e9, corner


def test_toggle_criterion_fails_with_heavy_load(tmp_path):
    """Planted: 200 fF on each output; the good cell passes at 5 GHz, the
    loaded one must not."""
    name = "ebcml_buf_1"
    dc_swing = min(min(r["swing"]) for r in dc_benches.dc_logic(name)["rows"])
    heavy = cdl(name).replace(".ENDS", "CZP Z_P VSS 200f\nCZN Z_N VSS 200f"
                                       "\n.ENDS")
    assert toggle_benches.toggle_passes(name, "typ", 5e9, dc_swing)
    assert not toggle_benches.toggle_passes(name, "typ", 5e9, dc_swing, heavy)


# --------------------------------------------------------------------------
# Input levels, arcs and the bench of multi-input cells

def _sources(deck):
    """{net: [volts]} of the DC sources `V... net 0 value` of a deck."""
    out = {}
    for line in deck.splitlines():
        tok = line.split()
        if len(tok) == 4 and tok[0][0] in "Vv" and tok[2] == "0":
            try:
                out.setdefault(tok[1], []).append(float(tok[3]))
            except ValueError:
                pass
    return out


def test_pair_levels_and_shifts():
    assert [bench.pair_level("ebcml_and3_1", k) for k in range(3)] == [1, 2, 3]
    assert bench.pair_shift("ebcml_and3_1", 0) == 0
    for k in (1, 2):    # one step a level (the library's scheme)
        assert bench.pair_shift("ebcml_and3_1", k) == pytest.approx(k * tech.LEVEL_SHIFT_V)
    assert bench.pair_shift("ebcml_and3_1", 2, "triode") == pytest.approx(0.40)


def test_bench_levels_and_driver_supply():
    """and2, arc B (level 2): the driver's supply and source sit one shift
    down, the static A (level 1) at CML levels; arc A: the other way."""
    v, sw, sh = sim.vdd("typ"), tech.SWING_TARGET, tech.LEVEL_SHIFT_V
    deck_b = _sources(delay.delay_deck("ebcml_and2_1", "typ", 1, arc="B"))
    assert deck_b["vdd_drv"] == [pytest.approx(v - sh)]
    assert deck_b["vdd"] == [pytest.approx(v)]
    # A held at 1 (sensitising for B): A_P high, A_N low, CML levels.
    assert deck_b["dut_s0p"] == [pytest.approx(v)]
    assert deck_b["dut_s0n"] == [pytest.approx(v - sw)]
    deck_a = _sources(delay.delay_deck("ebcml_and2_1", "typ", 1, arc="A"))
    assert deck_a["vdd_drv"] == [pytest.approx(v)]
    assert deck_a["dut_s1p"] == [pytest.approx(v - sh)]
    assert deck_a["dut_s1n"] == [pytest.approx(v - sw - sh)]


class _Captured(Exception):
    pass


def _captured_deck(monkeypatch, fn, *args, **kw):
    """The deck text `fn` hands to sim.run (the run itself is skipped)."""
    def fake_run(deck_text, job, **_):
        raise _Captured(deck_text)
    monkeypatch.setattr(sim, "run", fake_run)
    with pytest.raises(_Captured) as exc:
        fn(*args, **kw)
    return exc.value.args[0]


@pytest.mark.parametrize("fn", [dc_benches.dc_logic, dc_benches.load_resistance])
def test_dc_benches_drive_shifted_levels(monkeypatch, fn):
    """and3: A (level 1) at CML levels, B (level 2) one step down, C
    (level 3) two steps down, in every copy of the DC benches."""
    v, sw, sh = sim.vdd("typ"), tech.SWING_TARGET, tech.LEVEL_SHIFT_V
    src = _sources(_captured_deck(monkeypatch, fn, "ebcml_and3_1", "typ"))
    levels = {0: set(), 1: set(), 2: set()}
    for net, vals in src.items():
        m = re.fullmatch(r"i(?:\d+_)?(\d)[pn]", net)
        if m:
            levels[int(m.group(1))].update(round(x, 6) for x in vals)
    assert levels[0] <= {round(v, 6), round(v - sw, 6)} and levels[0]
    for j in (1, 2):
        assert levels[j] <= {round(v - j * sh, 6), round(v - sw - j * sh, 6)}
        assert levels[j]


def test_sensitizing_combinations():
    assert bench.sensitizing("ebcml_and2_1", "A") == {"B": True}
    assert bench.sensitizing("ebcml_or2_1", "A") == {"B": False}
    assert bench.sensitizing("ebcml_mux2_1", "S") == {"A0": False, "A1": True}
    assert bench.sensitizing("ebcml_ao21_1", "A2") == {"A1": True, "B": False}


def test_dut_netlist_needs_driver_netlist():
    with pytest.raises(ValueError, match="driver"):
        delay.delay_deck("ebcml_and2_1", "typ", 1, cdl("ebcml_and2_1"))


def test_planted_non_sensitising_statics_fail_delay():
    """and2 arc A with B held at 0: the output cannot follow; the bench
    must raise, not report a delay."""
    deck = delay.delay_deck("ebcml_and2_1", "typ", 1, arc="A",
                         statics=[False, False])
    with pytest.raises(sim.SimError, match="crossings"):
        delay.delay_from_run(sim.run(deck, "planted-statics"))


def test_planted_and2_B_drains_swapped_fail_logic(tmp_path):
    """The level-2 (B) pair's drains swapped: B=1 now pulls Z_P low, B=0
    steers the tail to the A pair, so Z = A & !B. The two rows with A=1
    are wrong and must be flagged (A=0 rows are right by accident)."""
    text = planted(tmp_path, "ebcml_and2_1", ("MBP", ["Z_P"], {}),
                   ("MBN", ["n1"], {}))
    r = dc_benches.dc_logic("ebcml_and2_1", "typ", text)
    wrong = {row["inputs"] for row in r["rows"]
             if (row["diff"][0] > 0) != bool(row["expect"][0])}
    assert wrong == {(True, False), (True, True)}
    flagged = [e for e in r["errors"] if "differential" in e]
    assert len(flagged) == 2 and all("(True, " in e for e in flagged), \
        r["errors"]


def test_planted_wide_steps_fail_and3():
    """Level 3 driven two 0.40 V steps down: the tail of the three-level
    AND3 is starved and the check must say so at typ."""
    r = dc_benches.dc_logic("ebcml_and3_1", "typ", scheme="wide_steps")
    assert len(r["errors"]) == 8 and all("bias units" in e
                                         for e in r["errors"]), r["errors"]


# --------------------------------------------------------------------------
# Planted faults in the buffer

def test_swapped_outputs_fail_logic(tmp_path):
    # Pins map by name, so the swap is inside: the pair drives the other
    # load (renaming ports on the .subckt line would change nothing).
    text = planted(tmp_path, "ebcml_buf_1", ("M1P", ["Z_P"], {}),
                   ("M1N", ["Z_N"], {}))
    r = dc_benches.dc_logic("ebcml_buf_1", "typ", text)
    assert len(r["errors"]) == 2


def test_long_load_resistor_fails_swing_vs_IR(tmp_path):
    # Every rppd of the Z_P load three times as long.
    text = planted(tmp_path, "ebcml_buf_1",
                   *[(d, None, {"l": "16.8u"})
                     for d in rppd_on("ebcml_buf_1", "Z_P")])
    r = dc_benches.swing_vs_IR("ebcml_buf_1", "typ", text)
    assert any("loads Z_P" in e for e in r["errors"])
    assert any("swings differ" in e for e in r["errors"])


def test_narrow_tail_fails_mirror(tmp_path):
    # 12u instead of 16u: the swing still passes, only the mirror check sees it.
    text = planted(tmp_path, "ebcml_buf_1", ("MT1", None, {"w": "12u"}),
                   ("MT2", None, {"w": "12u"}))
    r = dc_benches.dc_logic("ebcml_buf_1", "typ", text)
    assert r["errors"] and all("bias units" in e for e in r["errors"])


# --------------------------------------------------------------------------
# Headroom

@pytest.fixture(scope="module")
def headroom_rows():
    return dc_benches.headroom("slow")


@pytest.mark.parametrize("depth", [1, 2, 3])
def test_headroom_table(headroom_rows, depth):
    row = next(r for r in headroom_rows if r["depth"] == depth)
    assert row["ok"], (f"depth {depth}: V(T) {row['v_t']:.3f} V < "
                       f"{tech.MIN_TAIL_STACK_V} V at slow")


@pytest.fixture(scope="module")
def fast_headroom_rows():
    units = cells.cell(cells.FAMILY_CELLS["fast"]["buffer"])["units"]
    return dc_benches.headroom("slow", drive="fast", units=units)


@pytest.mark.parametrize("depth", [1, 2, 3])
def test_fast_family_headroom(fast_headroom_rows, depth):
    """The fast family's level plan (0.6 V swing, 0.10 V steps, 1 mA stacks)
    at slow: the tail keeps MIN_TAIL_STACK_V and every pair steers."""
    row = next(r for r in fast_headroom_rows if r["depth"] == depth)
    assert row["ok"] and row["steered"] >= 0.95, row


def test_fast_headroom_fails_on_wide_steps():
    """Planted: 0.40 V steps in the fast family's three-level stack."""
    units = cells.cell(cells.FAMILY_CELLS["fast"]["buffer"])["units"]
    row, = dc_benches.headroom("slow", depths=(3,), scheme="wide_steps", drive="fast",
                               units=units)
    assert not (row["ok"] and row["steered"] >= 0.95), row


def test_headroom_check_fails_on_wide_steps():
    """Planted: 0.40 V steps (two at level 3) starve the tail."""
    rows = dc_benches.headroom("slow", depths=(3,), scheme="wide_steps")
    assert not rows[0]["ok"] and rows[0]["margin"] < 0


# --------------------------------------------------------------------------
# Cells without logic

@pytest.mark.parametrize("corner", list(tech.CORNERS))
@pytest.mark.parametrize("name", cells.family_cells("bias"))
def test_bias_dc(name, corner):
    r = dc_benches.bias_dc(corner, name=name)
    assert not r["errors"], r["errors"]


def test_bias_check_fails_on_missing_segment(tmp_path):
    text = planted(tmp_path, "ebcml_bias", ("RB2", None, {"l": "0.5u"}))
    assert dc_benches.bias_dc("typ", text)["errors"]


@pytest.mark.parametrize("corner", list(tech.CORNERS))
def test_term_dc(corner):
    r = dc_benches.term_dc(corner)
    assert not r["errors"], r["errors"]


def test_term_check_fails_on_wrong_resistor(tmp_path):
    # 11 % longer: just past the typ window and the P/N match.
    text = planted(tmp_path, "ebcml_term",
                   *[(d, None, {"l": "6.2u"})
                     for d in rppd_on("ebcml_term", "A_N")])
    errors = dc_benches.term_dc("typ", text)["errors"]
    assert errors and all("A_N" in e for e in errors)
