"""Comparison with the kit's CMOS cells (src/ebcml/characterize/kit_compare.py, views/comparison.py): the
Liberty reader, the arithmetic, the OpenSTA PRBS7 and the committed
reports/comparison.json."""
import json
import re
import shutil
import subprocess

import pytest

from ebcml import cells, tech
from ebcml.characterize import kit_compare, kit_liberty
from ebcml.views import comparison

import gaps

CASES = tech.REPO / "tests" / "cases"
MINI = CASES / "compare_kit_mini.lib"


def mini(text=None):
    return kit_liberty.Liberty(MINI, text=text)


# --------------------------------------------------------------------------
# Liberty reader on a small file whose answers are worked out by hand

def test_reader_structure():
    lib = mini()
    assert lib.vdd == 1.5 and lib.temp == 25
    assert lib.t_unit == 1e-9 and lib.c_unit == 1e-12 and lib.p_unit == 1e-9
    assert lib.area("mini_buf") == 7.5
    assert lib.leakage("mini_buf") == pytest.approx(2e-9)
    assert lib.pin_cap("mini_buf", "A") == pytest.approx(2e-15)
    arcs = lib.arcs("mini_buf")
    assert list(arcs) == [("Y", "A")]
    a = arcs["Y", "A"]
    assert len(a["delay"]) == 2 and len(a["power"]) == 2
    rise = [t for k, _, t in a["delay"] if k == "cell_rise"][0]
    assert rise.x == [0.01, 0.11] and rise.y == [0.001, 0.011]
    assert rise(0.01, 0.001) == pytest.approx(0.02)       # grid points
    assert rise(0.11, 0.011) == pytest.approx(0.14)
    assert rise(0.06, 0.006) == pytest.approx(0.08)       # centre


def test_kit_figures_by_hand():
    k = kit_compare.kit_figures(mini(), "mini_buf", fanouts=(1,))
    f = k["fo"]["1"]
    # load 2 fF; transition 0.01 + 0.1 * 0.1 = 0.02 ns at any input slew
    assert f["load_ff"] == pytest.approx(2.0)
    assert f["transition_ps"] == pytest.approx(20.0)
    # rise 0.032 ns, fall 0.042 ns (bilinear at 0.02 ns, 2 fF)
    assert f["delay_ps"] == pytest.approx(37.0)
    # internal 4.2 + 2.2 fJ, plus 2 fF x 1.5^2 V^2 = 4.5 fJ
    assert f["energy_fj"] == pytest.approx(10.9)
    assert k["leakage_nw"] == pytest.approx(2.0)
    # CMOS power and crossover with a 100 uW CML cell
    assert kit_compare.cmos_power_uw(k, 1.0, 1) == pytest.approx(0.002 + 10.9)
    assert kit_compare.crossover_ghz(100.0, k, 1) == pytest.approx(
        (100 - 0.002) / 10.9, abs=1e-3)
    assert kit_compare.crossover_ghz(0.001, k, 1) is None     # below leakage


def test_worst_arc_and_default_power():
    """mini_x2: the A arc's worse `when` variant (rise 60, fall 40 ps) is
    the cell's worst arc (B: 30 ps); its energy comes from the default
    internal_power group (1 + 2 fJ), plus 4 fF x 1.5^2 V^2 = 9 fJ."""
    k = kit_compare.kit_figures(mini(), "mini_x2", fanouts=(1,))
    assert k["arc"] == "A->Y"
    assert k["input_cap_ff"] == pytest.approx(4.0)
    assert k["fo"]["1"]["delay_ps"] == pytest.approx(50.0)
    assert k["fo"]["1"]["energy_fj"] == pytest.approx(12.0)


def test_planted_doubled_delay_table_changes_result():
    text = MINI.read_text()
    bad = text.replace('"0.02, 0.12", \\\n            "0.04, 0.14"',
                       '"0.04, 0.24", \\\n            "0.08, 0.28"')
    assert bad != text
    good = kit_compare.kit_figures(mini(), "mini_buf", fanouts=(1,))
    worse = kit_compare.kit_figures(mini(bad), "mini_buf", fanouts=(1,))
    assert worse["fo"]["1"]["delay_ps"] == pytest.approx(
        (2 * 32.0 + 42.0) / 2)
    assert worse != good


def test_missing_cell_names_it():
    with pytest.raises(kit_liberty.KitCellMissing, match="sg13g2_nope_1"):
        kit_compare.kit_figures(mini(), "sg13g2_nope_1")


@pytest.mark.parametrize("edit", [
    ("area : 7.5;", "area : 7.5"),                  # missing ';'
    ("  }\n}\n", "  }\n"),                          # unclosed library
    ('"0.03, 0.13", "0.05, 0.15"', '"0.03, 0.13"'),  # table too short
    ("/* Small", "/ * Small"),                      # broken comment
    ("capacitance : 0.002;", "capacitance 0.002;"),  # no ':'
    ('time_unit : "1ns";', 'time_unit : "1parsec";'),  # unknown unit
])
def test_malformed_liberty_raises(edit):
    text = MINI.read_text()
    assert edit[0] in text
    with pytest.raises(kit_liberty.LibertyError):
        lib = mini(text.replace(edit[0], edit[1], 1))
        kit_compare.kit_figures(lib, "mini_buf")


def test_unmapped_function_raises(monkeypatch):
    monkeypatch.setitem(cells.CELLS, "ebcml_zz_1",
                        dict(cells.CELLS["ebcml_buf_1"]))
    with pytest.raises(KeyError, match="ebcml_zz_1.*'zz'"):
        kit_compare.kit_cells_for()


def test_every_mapped_kit_cell_reads():
    """Every kit cell of the mapping exists and yields figures at typ."""
    lib = kit_compare.load_liberty("typ")
    assert kit_compare.function_of("ebcml_and2_1") == "and2"
    for fn, kits in tech.KIT_CELLS_FOR.items():
        for k in kits:
            f = kit_compare.kit_figures(lib, k)
            assert f["fo"]["1"]["delay_ps"] > 0 and f["area_um2"] > 0, k


def test_pending_cells_listed():
    """A logic cell without datasheet figures is listed as pending (and
    named in the Markdown), never dropped silently."""
    data = json.loads(kit_compare.DATASHEET_JSON.read_text())
    data.pop("ebcml_buf_2")
    libs = {c: kit_compare.load_liberty(c) for c in kit_compare.CORNERS}
    r = kit_compare.compare(data, libs)
    assert "ebcml_buf_2" in r["pending"] and "ebcml_buf_2" not in r["ours"]


def test_corner_mismatch_raises():
    with pytest.raises(kit_liberty.LibertyError, match="corner slow"):
        kit_compare.load_liberty("slow", kit_compare.liberty_path("typ"))


# --------------------------------------------------------------------------
# The reader against OpenSTA on the kit Liberty

def test_interpolation_agrees_with_opensta(tmp_path):
    """One sg13g2_buf_1 with a stated input transition and load: our
    bilinear table look-up equals OpenSTA's arrival time."""
    lib_path = kit_compare.liberty_path("typ")
    lib = kit_liberty.Liberty(lib_path)
    arc = lib.arcs("sg13g2_buf_1")["X", "A"]
    slew, load = 0.05, 0.004                    # ns, pF (between grid)
    want = {k: kit_compare._worst(arc["delay"], k, slew, load)
            for k in ("cell_rise", "cell_fall")}
    (tmp_path / "b.v").write_text(
        "module top (a, x); input a; output x;\n"
        "sg13g2_buf_1 u (.A(a), .X(x));\nendmodule\n")
    (tmp_path / "b.tcl").write_text(
        f"read_liberty {lib_path}\nread_verilog b.v\nlink_design top\n"
        f"set_input_transition {slew} [get_ports a]\n"
        f"set_load {load} [get_ports x]\n"
        "report_checks -rise_to [get_ports x] -digits 6 -unconstrained\n"
        "report_checks -fall_to [get_ports x] -digits 6 -unconstrained\n"
        "exit\n")
    out = subprocess.run([shutil.which("sta"), "-no_init", "-no_splash",
                          "-exit", "b.tcl"], cwd=tmp_path,
                         capture_output=True, text=True).stdout
    got = [float(v) for v in re.findall(r"^\s*([\d.]+)\s+data arrival time",
                                        out, re.M)]
    assert got == pytest.approx([want["cell_rise"], want["cell_fall"]],
                                rel=1e-4), out


# --------------------------------------------------------------------------
# PRBS7

def test_prbs7_netlist_is_maximal_length():
    assert kit_compare.lfsr_period(kit_compare.prbs7_verilog()) == 127


def test_planted_wrong_taps_caught(monkeypatch):
    v = kit_compare.prbs7_verilog(taps=(7, 7))
    assert kit_compare.lfsr_period(v) != 127
    monkeypatch.setattr(tech, "PRBS7_TAPS", (7, 7))
    with pytest.raises(RuntimeError, match="period"):
        kit_compare.prbs7_all()


# --------------------------------------------------------------------------
# The committed report

@pytest.fixture(scope="module")
def fresh():
    return kit_compare.compute()


def test_committed_json_equals_fresh(fresh):
    committed = json.loads(kit_compare.JSON_PATH.read_text())
    assert committed == json.loads(json.dumps(fresh))


def test_planted_doubled_kit_table_changes_report(fresh):
    """The kit's own typ Liberty with sg13g2_buf_1's cell_rise values
    doubled: the comparison must differ from the committed one."""
    text = kit_compare.liberty_path("typ").read_text()
    start = text.index("cell (sg13g2_buf_1)")
    i = text.index("cell_rise", start)
    j = text.index(");", text.index("values", i))
    block = re.sub(r"\d+\.\d+(?:e-?\d+)?",
                   lambda m: repr(2 * float(m[0])),
                   text[text.index("values", i):j])
    bad = text[:text.index("values", i)] + block + text[j:]
    libs = {c: kit_compare.load_liberty(c) for c in kit_compare.CORNERS if c != "typ"}
    libs["typ"] = kit_liberty.Liberty(kit_compare.liberty_path("typ"), text=bad)
    data = json.loads(kit_compare.DATASHEET_JSON.read_text())
    planted = kit_compare.compare(data, libs)
    good = {k: v for k, v in fresh.items() if k != "prbs7_cmos"}
    assert planted != good
    assert (planted["kit"]["typ"]["sg13g2_buf_1"]["fo"]["1"]["delay_ps"]
            > good["kit"]["typ"]["sg13g2_buf_1"]["fo"]["1"]["delay_ps"])


def test_prbs7_figures_sane(fresh):
    p = fresh["prbs7_cmos"]["corners"]
    assert p["slow"]["fmax_ghz"] < p["typ"]["fmax_ghz"] < p["fast"]["fmax_ghz"]
    for c in kit_compare.CORNERS:
        assert p[c]["fmax_ghz"] == pytest.approx(1e3 / p[c]["period_ps"],
                                                 rel=1e-3)


def test_outputs_render(fresh):
    outs = comparison.outputs(fresh)
    png = kit_compare.IMG_DIR / "crossover_buf.png"
    assert 0 < len(outs[png]) <= tech.DATASHEET_PNG_MAX_BYTES
    md = outs[kit_compare.MD_PATH].decode()
    for n in fresh["ours"]:
        assert n in md
    assert "crossover (GHz)" in md and "PRBS7" in md


# --------------------------------------------------------------------------
# D latch: ebcml_dlatch_1 vs the kit's sg13g2_dlhq_1

# A latch for the mini Liberty, answers worked out by hand: the GATE->Q arc
# (50/70 ps, transition 20 ps, internal 3 + 1 fJ) and not the slower D->Q
# arc; load FO1 = the D pin (3 fF), not GATE (5 fF); pin energies from the
# default groups (GATE 10 + 6 fJ, D 2 + 2 fJ; the `when` group is ignored).
MINI_LATCH = """
  cell (mini_lat) {
    area : 20;
    cell_leakage_power : 4;
    pin (Q) {
      direction : "output";
      timing () {
        related_pin : "D";
        timing_type : combinational;
        cell_rise (T2) { values ("0.2, 0.2", "0.2, 0.2"); }
        cell_fall (T2) { values ("0.2, 0.2", "0.2, 0.2"); }
        rise_transition (T2) { values ("0.02, 0.02", "0.02, 0.02"); }
        fall_transition (T2) { values ("0.02, 0.02", "0.02, 0.02"); }
      }
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        cell_rise (T2) { values ("0.05, 0.05", "0.05, 0.05"); }
        cell_fall (T2) { values ("0.07, 0.07", "0.07, 0.07"); }
        rise_transition (T2) { values ("0.02, 0.02", "0.02, 0.02"); }
        fall_transition (T2) { values ("0.02, 0.02", "0.02, 0.02"); }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (P2) { values ("0.003, 0.003", "0.003, 0.003"); }
        fall_power (P2) { values ("0.001, 0.001", "0.001, 0.001"); }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.003;
      internal_power () {
        when : "GATE";
        rise_power (P2) { values ("0.5, 0.5", "0.5, 0.5"); }
        fall_power (P2) { values ("0.5, 0.5", "0.5, 0.5"); }
      }
      internal_power () {
        rise_power (P2) { values ("0.002, 0.002", "0.002, 0.002"); }
        fall_power (P2) { values ("0.002, 0.002", "0.002, 0.002"); }
      }
    }
    pin (GATE) {
      direction : "input";
      clock : true;
      capacitance : 0.005;
      internal_power () {
        rise_power (P2) { values ("0.010, 0.010", "0.010, 0.010"); }
        fall_power (P2) { values ("0.006, 0.006", "0.006, 0.006"); }
      }
    }
  }
"""


def mini_latch_lib():
    text = MINI.read_text().rstrip()
    assert text.endswith("}")
    return mini(text[:-1] + MINI_LATCH + "}\n")


def test_latch_figures_by_hand():
    k = kit_compare.kit_latch_figures(mini_latch_lib(), "mini_lat", fanouts=(1, 4))
    assert k["arc"] == "GATE->Q" and k["area_um2"] == 20
    assert k["input_cap_ff"] == pytest.approx(3.0)
    f1, f4 = k["fo"]["1"], k["fo"]["4"]
    assert f1["load_ff"] == pytest.approx(3.0)
    assert f4["load_ff"] == pytest.approx(12.0)
    assert f1["delay_ps"] == pytest.approx(60.0)
    assert f1["transition_ps"] == pytest.approx(20.0)
    # GATE 16 fJ + (D 4 fJ + Q (4 fJ + 3 fF x 1.5^2 V^2)) / 2
    assert f1["energy_fj"] == pytest.approx(16 + (4 + 4 + 6.75) / 2)
    assert f4["energy_fj"] == pytest.approx(16 + (4 + 4 + 27.0) / 2)
    # crossover with a 100 uW CML latch: (100 - 0.004) / 23.375 GHz
    assert kit_compare.crossover_ghz(100.0, k, 1) == pytest.approx(
        (100 - 0.004) / 23.375, abs=1e-3)


def test_latch_missing_clock_arc_raises():
    text = MINI_LATCH.replace('related_pin : "GATE";\n        timing_type',
                              'related_pin : "D";\n        timing_type')
    base = MINI.read_text().rstrip()[:-1]
    with pytest.raises(kit_liberty.LibertyError, match="GATE->Q"):
        kit_compare.kit_latch_figures(mini(base + text + "}\n"), "mini_lat")


def test_latch_clock_arc_agrees_with_opensta(tmp_path):
    """sg13g2_dlhq_1 GATE->Q at a stated clock transition and load: our
    table look-up equals OpenSTA's arrival time from the latch's GATE."""
    lib_path = kit_compare.liberty_path("typ")
    arc = kit_liberty.Liberty(lib_path).arcs(kit_compare.LATCH_KIT)["Q", "GATE"]
    slew, load = 0.05, 0.004
    want = [kit_compare._worst(arc["delay"], k, slew, load)
            for k in ("cell_rise", "cell_fall")]
    (tmp_path / "l.v").write_text(
        "module top (d, g, q); input d, g; output q;\n"
        f"{kit_compare.LATCH_KIT} u (.D(d), .GATE(g), .Q(q));\nendmodule\n")
    (tmp_path / "l.tcl").write_text(
        f"read_liberty {lib_path}\nread_verilog l.v\nlink_design top\n"
        "create_clock -name g -period 10 [get_ports g]\n"
        f"set_clock_transition {slew} [get_clocks g]\n"
        f"set_load {load} [get_ports q]\n"
        + "".join(f"report_checks -from [get_pins u/GATE] -{d}_to "
                  "[get_ports q] -digits 6 -unconstrained\n"
                  for d in ("rise", "fall")) + "exit\n")
    out = subprocess.run([shutil.which("sta"), "-no_init", "-no_splash",
                          "-exit", "l.tcl"], cwd=tmp_path,
                         capture_output=True, text=True).stdout
    got = [float(v) for v in re.findall(r"^\s*([\d.]+)\s+data arrival time",
                                        out, re.M)]
    assert got == pytest.approx(want, rel=1e-4), out


def test_latch_row_from_kit_liberty_and_our_json(fresh):
    """Each corner's latch row: our CK->Z, VDD x tail and DIV2 clock from
    reports/datasheet.json, the kit's figures from the kit Liberty of that
    corner, the power arithmetic from both."""
    data = json.loads(kit_compare.DATASHEET_JSON.read_text())
    ours = data[kit_compare.LATCH_CELL]
    lt = fresh["latches"][0]
    assert lt["area_um2"] == ours["area_um2"]
    assert [r["corner"] for r in lt["corners"]] == kit_compare.CORNERS
    for r in lt["corners"]:
        c = r["corner"]
        kf = kit_compare.kit_latch_figures(kit_compare.load_liberty(c))
        assert r["kit"] == kf and kf["arc"] == "GATE->Q"
        assert r["ck_q_ps"] == ours[c]["ck_q_ps"]
        assert r["div2_clock_ghz"] == ours[c]["toggle_ghz"]
        p = tech.CORNERS[c][2] * ours[c]["tail_ua"]
        assert r["cml_power_uw"] == pytest.approx(p, abs=0.01)
        assert r["crossover_ghz"] == pytest.approx(
            (p - kf["leakage_nw"] * 1e-3) / kf["fo"]["1"]["energy_fj"],
            abs=2e-3)
    md = comparison.markdown(fresh)
    assert "## D latch" in md and kit_compare.LATCH_KIT in md


def test_planted_latch_faults_change_the_row(fresh):
    """A doubled kit GATE->Q cell_rise table, an edited CK->Z figure and a
    corner missing from our JSON each show in the latch row."""
    text = kit_compare.liberty_path("typ").read_text()
    start = text.index(f"cell ({kit_compare.LATCH_KIT})")
    i = text.index("cell_rise", text.index('related_pin : "GATE"', start))
    v = text.index("values", i)
    j = text.index(");", v)
    bad = text[:v] + re.sub(r"\d+\.\d+(?:e-?\d+)?",
                            lambda m: repr(2 * float(m[0])),
                            text[v:j]) + text[j:]
    libs = {c: kit_compare.load_liberty(c) for c in kit_compare.CORNERS}
    data = json.loads(kit_compare.DATASHEET_JSON.read_text())
    assert kit_compare.compare_latch(data, libs) == json.loads(
        json.dumps(fresh["latches"][0]))
    planted = dict(libs, typ=kit_liberty.Liberty(kit_compare.liberty_path("typ"), text=bad))
    row = kit_compare.compare_latch(data, planted)["corners"][0]
    good = fresh["latches"][0]["corners"][0]
    assert row["kit"]["fo"]["1"]["delay_ps"] > good["kit"]["fo"]["1"][
        "delay_ps"]

    edited = json.loads(json.dumps(data))
    edited[kit_compare.LATCH_CELL]["typ"]["ck_q_ps"] += 10
    del edited[kit_compare.LATCH_CELL]["slow"]
    lt = kit_compare.compare_latch(edited, libs)
    assert lt["corners"][0]["ck_q_ps"] == good["ck_q_ps"] + 10
    slow = lt["corners"][1]
    assert slow["ck_q_ps"] is None and slow["crossover_ghz"] is None
    md = "\n".join(comparison.latch_markdown(lt, 1.0, "1"))
    assert re.search(r"^\| slow \| not measured \|", md, re.M), md


@gaps.xfail("prbs7-vs-cmos")
def test_prbs7_faster_than_cmos_prbs7():
    ours, cmos = gaps.prbs7_gbps(), gaps.cmos_prbs7_gbps()
    assert all(ours[c] > cmos[c] for c in ("typ", "slow")), (ours, cmos)


@gaps.xfail("cml-vs-cmos-delay")
def test_every_cell_twice_as_fast_as_cmos_at_slow():
    ratios = gaps.speed_ratios("slow")
    assert min(ratios.values()) >= 2.0, ratios


# The fast family's buffer against the kit's buffer at matched load (FO1):
# below it at typ and slow is the requirement, twice as fast at slow the goal.
FAST_BUFFER, KIT_BUFFER = "ebcml_buf_10", "sg13g2_buf_1"


def test_fast_buffer_faster_than_kit_buffer():
    for corner in ("typ", "slow"):
        ours, kit = gaps.fo1_ps(corner, FAST_BUFFER, KIT_BUFFER)
        assert ours < kit, (corner, ours, kit)


def test_planted_slow_fast_buffer_fails(monkeypatch):
    """The same check on a comparison whose fast buffer is 60 ps at slow."""
    real = gaps.fo1_ps
    monkeypatch.setattr(gaps, "fo1_ps", lambda c, a, b: (60.0, real(c, a, b)[1]))
    with pytest.raises(AssertionError):
        test_fast_buffer_faster_than_kit_buffer()


def test_fast_buffer_twice_as_fast_as_kit_at_slow():
    ours, kit = gaps.fo1_ps("slow", FAST_BUFFER, KIT_BUFFER)
    assert kit / ours >= 2.0, (ours, kit)


def test_planted_fast_buffer_just_under_twice_fails(monkeypatch):
    """The 2x gate just past its limit: ours at kit / 1.99 fails, at kit /
    2.0 passes."""
    real = gaps.fo1_ps
    kit = real("slow", FAST_BUFFER, KIT_BUFFER)[1]
    monkeypatch.setattr(gaps, "fo1_ps", lambda c, a, b: (kit / 1.99, kit))
    with pytest.raises(AssertionError):
        test_fast_buffer_twice_as_fast_as_kit_at_slow()
    monkeypatch.setattr(gaps, "fo1_ps", lambda c, a, b: (kit / 2.0, kit))
    test_fast_buffer_twice_as_fast_as_kit_at_slow()
