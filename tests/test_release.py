"""The mission's cells and the next release's items that do not exist yet:
each test holds GAPS.md rows and passes (so that its strict xfail fails
the run) the day its item is there. A cell is there when it has every view
(src/ebcml/checks/views_present.py: layout, hand CDL, LEF, Liberty at each
corner, Verilog with specify, datasheet row); a behaviour is there when the
simulation shows it. Each check that can pass today only on a planted
twin has that twin here, passing and failing."""
import importlib.util
import math
import sys
import tempfile
from pathlib import Path
from types import SimpleNamespace

import pytest

from ebcml import __main__ as cli, prbs, tech
from ebcml.checks import verilog_tb, views_present as vp
from ebcml.views import verilog

import gaps

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import prbs7_model as model  # noqa: E402

# --------------------------------------------------------------------------
# Cells: every view of each.

HARD_CELLS = ["ebcml_div2_1", "ebcml_ao22_1", "ebcml_and4_1", "ebcml_or4_1"]
CONVERTERS = ["ebcml_cmos2cml_1", "ebcml_cml2cmos_1"]

# The npn13G2 ECL gate set of the next release, one GAPS.md row a cell.
# Naming (stated here once): vp.ECL_PREFIX + the function as in the MOS
# library + "_" + the tail current in 100 uA units, as the fast family
# (_10: 1 mA, _20: 2 mA); the support cells carry no suffix. A gate gives
# both polarities on Z_P / Z_N (AND2 and NAND2 are one cell).
E = vp.ECL_PREFIX
ECL_CELLS = {
    "ecl-buf-10": f"{E}buf_10",          # buffer, 1 mA tail
    "ecl-buf-20": f"{E}buf_20",          # buffer, 2 mA tail
    "ecl-and2": f"{E}and2_10",           # AND2 / NAND2
    "ecl-or2": f"{E}or2_10",             # OR2 / NOR2
    "ecl-and3": f"{E}and3_10",           # AND3 / NAND3
    "ecl-ao21": f"{E}ao21_10",           # AO21 / AOI21
    "ecl-oa21": f"{E}oa21_10",           # OA21 / OAI21
    "ecl-ao22": f"{E}ao22_10",           # AO22 / AOI22
    "ecl-and4": f"{E}and4_10",           # AND4 / NAND4
    "ecl-or4": f"{E}or4_10",             # OR4 / NOR4
    "ecl-xor2": f"{E}xor2_10",           # XOR2 / XNOR2
    "ecl-xorlatch": f"{E}xorlatch_10",   # XOR latch (the paper's)
    "ecl-dlatch": f"{E}dlatch_10",       # D latch
    "ecl-mux2": f"{E}mux2_10",           # MUX2
    "ecl-div2": f"{E}div2_10",           # divide by 2
    "ecl-ef": f"{E}ef_10",               # emitter follower (cf. ebcml_csf_1)
    "ecl-bias": f"{E}bias",              # bias reference
    "ecl-term": f"{E}term",              # termination
    "ecl-tap": f"{E}tap",                # substrate tap
    "ecl-fill": f"{E}fill",              # fill
}


def missing(names):
    """{cell: its missing views} of the cells that miss one."""
    return {n: m for n in names for m in [vp.missing_views(n)] if m}


@gaps.xfail("hard-cells")
def test_mission_functions_are_cells():
    assert missing(HARD_CELLS) == {}


@gaps.xfail("cml-cmos-converters")
def test_cml_cmos_converters_exist():
    assert missing(CONVERTERS) == {}


@pytest.mark.parametrize("name", [pytest.param(n, marks=gaps.xfail(row), id=n)
                                  for row, n in ECL_CELLS.items()])
def test_ecl_cell_has_every_view(name):
    assert vp.view_faults(name) == {}


def test_ecl_names_follow_the_naming():
    """One cell a row, named once, every name an ECL name, the CDL of
    every one with a transistor asked for an npn13G2."""
    names = list(ECL_CELLS.values())
    assert len(set(names)) == len(names)
    assert all(n.startswith(vp.ECL_PREFIX) for n in names)
    assert [n for n in names if not vp.needs_npn(n)] == list(vp.ECL_PASSIVE)


# --------------------------------------------------------------------------
# The ECL operating point, stated in tech.py.

ECL_OP = ("ECL_SUPPLY_V", "ECL_SWING_V", "ECL_TAIL_UA", "ECL_CORNERS")


def kit_sections(lib):
    """The .LIB section names of a corner file of the kit's ngspice models."""
    path = tech.kit_file(tech.KIT_NGSPICE / "models" / lib)
    return {ln.split()[1] for ln in path.read_text().splitlines()
            if ln.upper().startswith(".LIB ") and len(ln.split()) > 1}


def ecl_operating_point_faults(t=tech):
    """What is missing or inconsistent in the ECL operating point of `t`
    (tech, or a planted namespace): ECL_SUPPLY_V (V, the typ VCC; VEE = 0
    V), ECL_SWING_V (V single-ended), ECL_TAIL_UA ({drive suffix: uA}),
    ECL_CORNERS ({corner: (HBT section, RES section, VCC, T in C)}, as
    tech.CORNERS)."""
    absent = [n for n in ECL_OP if not hasattr(t, n)]
    if absent:
        return [f"tech.py states no {', '.join(absent)}"]
    supply, swing, tails, corners = (getattr(t, n) for n in ECL_OP)
    faults = []
    if not 0 < swing < supply:
        faults.append(f"swing {swing} V is not between 0 and the supply {supply} V")
    # one Liberty file a corner holds both families: the same corner names
    # and temperatures, the same rppd corner
    if set(corners) != set(tech.CORNERS):
        faults.append(f"ECL corners {sorted(corners)}, not {sorted(tech.CORNERS)}")
    hbt = kit_sections("cornerHBT.lib")
    for c, (h, r, vcc, temp) in corners.items():
        mos = tech.CORNERS.get(c)
        if h not in hbt:
            faults.append(f"{c}: HBT section {h} is not in the kit's cornerHBT.lib")
        if mos and (r, temp) != (mos[1], mos[3]):
            faults.append(f"{c}: ({r}, {temp} C), not the library corner's "
                          f"({mos[1]}, {mos[3]} C)")
        if h.rsplit("_", 1)[-1] != r.rsplit("_", 1)[-1]:
            faults.append(f"{c}: HBT section {h} and rppd section {r} of other corners")
    if "typ" in corners and corners["typ"][2] != supply:
        faults.append(f"typ VCC {corners['typ'][2]} V is not the stated supply {supply} V")
    drives = sorted({int(n.rsplit("_", 1)[1]) for n in ECL_CELLS.values()
                     if n.rsplit("_", 1)[1].isdigit()})
    for d in drives:
        if tails.get(d) != d * tech.TAIL_UNIT_UA:
            faults.append(f"tail of drive _{d}: {tails.get(d)} uA, the name says "
                          f"{d * tech.TAIL_UNIT_UA:g} uA")
    return faults


@gaps.xfail("ecl-supply")
def test_tech_states_the_ecl_operating_point():
    assert ecl_operating_point_faults() == []


PLANTED_OP = dict(
    ECL_SUPPLY_V=3.3, ECL_SWING_V=0.3, ECL_TAIL_UA={10: 1000.0, 20: 2000.0},
    ECL_CORNERS={"typ": ("hbt_typ", "res_typ", 3.3, 25.0),
                 "slow": ("hbt_wcs", "res_wcs", 3.0, 125.0),
                 "fast": ("hbt_bcs", "res_bcs", 3.6, -40.0)})


def test_planted_ecl_operating_point_passes():
    """A complete statement passes the check (a plant: figures for the
    check only, not the design's)."""
    assert ecl_operating_point_faults(SimpleNamespace(**PLANTED_OP)) == []


@pytest.mark.parametrize("change, fault", [
    ({"ECL_CORNERS": None}, "states no ECL_CORNERS"),
    ({"ECL_TAIL_UA": {10: 1000.0, 20: 1500.0}}, "tail of drive _20"),
    ({"ECL_SWING_V": 3.5}, "swing"),
    ({"ECL_CORNERS": dict(PLANTED_OP["ECL_CORNERS"], slow=("hbt_wcs", "res_typ", 3.0, 125.0))},
     "slow: (res_typ"),
    ({"ECL_CORNERS": dict(PLANTED_OP["ECL_CORNERS"], fast=("hbt_fast", "res_bcs", 3.6, -40.0))},
     "not in the kit's cornerHBT.lib"),
    ({"ECL_CORNERS": {"typ": PLANTED_OP["ECL_CORNERS"]["typ"]}}, "ECL corners"),
    ({"ECL_SUPPLY_V": 2.5}, "typ VCC"),
])
def test_planted_ecl_operating_point_fault_fails(change, fault):
    op = {k: v for k, v in {**PLANTED_OP, **change}.items() if v is not None}
    faults = ecl_operating_point_faults(SimpleNamespace(**op))
    assert any(fault in f for f in faults), faults


# --------------------------------------------------------------------------
# The demonstrator's trigger in pattern and eye mode, simulated in Icarus
# over our cell models (lib/ebcml.v), as tests/test_prbs_icarus.py.
#
# Pattern mode (EYE low): Z through the 32:1 divider (five DIV2); a 127-bit
# m-sequence has 32 rising edges, so TRIG has the sequence's period, one
# pulse a period. Eye mode (EYE high): the paper (docs/refs/000_*.txt, Fig.
# 2) feeds the same divider from the eye path, where "an additional 2:1
# frequency divider is introduced ... to achieve a further decrease of the
# trigger output frequency in eye mode"; the eye trigger is clock-related
# (the mission): the half-rate clock, /2, /32 = one pulse every 64 clock
# periods = 128 bits (two bits a clock period), not a multiple of the
# sequence's 127, so the eye sums every bit.

PATTERN_PERIOD_BITS = 127
EYE_PERIOD_BITS = 2 * 2 * 32
MODES = (("pattern mode (EYE low)", 0, PATTERN_PERIOD_BITS),
         ("eye mode (EYE high)", 1, EYE_PERIOD_BITS))
N_BITS = 8 * EYE_PERIOD_BITS
# The dividers start from the models' all-zero power-up and the first 1 of
# Z; TRIG is read once two eye periods have passed after that.
SETTLE_BITS = 2 * EYE_PERIOD_BITS


def half_ps(mod=prbs):
    """One bit, as tests/test_prbs_icarus.py: twice the settling time after
    a clock edge (the models check no setup), rounded up to 0.5 ns."""
    return 500 * math.ceil(2 * mod.settle_ps(cli.typ_delays()) / 500)


def eye_tb(name, half, n_bits, eye, start=1):
    """verilog_tb.prbs_tb with the EYE pair driven to `eye` as well."""
    sample = int(0.9 * half)
    return "\n".join([
        "`timescale 1ps/1fs", "module tb;",
        "  reg CK_P, CK_N, START_P, START_N, EYE_P, EYE_N;",
        "  wire Z_P, Z_N, TRIG_P, TRIG_N; integer k;",
        f"  {name} dut (.CK_P(CK_P), .CK_N(CK_N), .START_P(START_P), .START_N(START_N), "
        ".EYE_P(EYE_P), .EYE_N(EYE_N), .Z_P(Z_P), .Z_N(Z_N), .TRIG_P(TRIG_P), "
        ".TRIG_N(TRIG_N));",
        "  initial begin",
        f"    START_P = {start}; START_N = {1 - start}; EYE_P = {eye}; EYE_N = {1 - eye};",
        f"    for (k = 0; k < {n_bits}; k = k + 1) begin",
        "      CK_P = (k % 2 == 0); CK_N = (k % 2 != 0);",
        f"      #{sample}; $display(\"S %b%b %b%b\", Z_P, Z_N, TRIG_P, TRIG_N);",
        f"      #{half - sample};",
        "    end", "    $finish;", "  end", "endmodule", ""])


NotBuilt = verilog_tb.NotBuilt


def icarus(workdir, text, tb):
    """The samples (Z, TRIG) one a bit of the testbench `tb` over the
    Verilog `text`, or NotBuilt with Icarus' errors."""
    out = verilog_tb.run(workdir, text, None, tb)
    pairs = {"10": 1, "01": 0}
    rows = [ln.split()[1:] for ln in out.splitlines() if ln.startswith("S ")]
    return [pairs.get(z, "x") for z, _ in rows], [pairs.get(t, "x") for _, t in rows]


def trig_period(z, trig):
    """(period of TRIG in bits, pulses a period) once settled, or a fault
    text."""
    if 1 not in z:
        return "Z never left the all-zero state"
    settled = trig[z.index(1) + SETTLE_BITS:]
    if len(settled) < 4 * EYE_PERIOD_BITS:
        return f"only {len(settled)} bits simulated after settling"
    if "x" in settled:
        return "TRIG has x after settling"
    try:
        p = model.period(settled)
    except ValueError:
        return "TRIG has no period"
    return p, model.rising_edges(settled[:p])


def mode_faults(mode, z, trig, want):
    if len(z) != N_BITS:
        return [f"{mode}: {len(z)} samples, not {N_BITS}"]
    got = trig_period(z, trig)
    if isinstance(got, str):
        return [f"{mode}: {got}"]
    faults = []
    zp = model.period(z[z.index(1):])
    if zp != PATTERN_PERIOD_BITS:
        faults.append(f"{mode}: Z period {zp} bits, not the sequence's {PATTERN_PERIOD_BITS}")
    p, pulses = got
    if p != want:
        faults.append(f"{mode}: TRIG period {p} bits, not {want}")
    elif pulses != 1:
        faults.append(f"{mode}: {pulses} TRIG pulses a period, not 1")
    return faults


def trigger_faults(workdir, text, name=prbs.NAME, half=None):
    """TRIG of the demonstrator `name` (Verilog `text`, models included)
    in both modes against PATTERN_PERIOD_BITS and EYE_PERIOD_BITS."""
    half = half or half_ps()
    faults = []
    for mode, eye, want in MODES:
        d = workdir / f"eye{eye}"
        d.mkdir(exist_ok=True)
        try:
            z, trig = icarus(d, text, eye_tb(name, half, N_BITS, eye))
        except NotBuilt as e:
            faults.append(f"{mode}: no demonstrator with an EYE input: {e}")
            continue
        faults += mode_faults(mode, z, trig, want)
    return faults


def models_and(demonstrator_text):
    return cli.VERILOG_PATH.read_text() + "\n" + demonstrator_text


@gaps.xfail("eye-trigger")
def test_prbs7_trigger_in_pattern_and_eye_mode(tmp_path):
    assert trigger_faults(tmp_path, models_and(prbs.verilog_text())) == []


def trigger_measured():
    """GAPS.md's measured entry of the eye-trigger row: TRIG's period in
    each mode, or why Icarus builds no demonstrator with an EYE input and
    then the period of the trigger there is (verilog_tb.prbs_tb: CK and
    START only)."""
    text = models_and(prbs.verilog_text())
    with tempfile.TemporaryDirectory() as tmp:
        tmp = Path(tmp)
        parts = []
        for mode, eye, _want in MODES:
            (tmp / f"eye{eye}").mkdir()
            try:
                got = trig_period(*icarus(tmp / f"eye{eye}", text,
                                          eye_tb(prbs.NAME, half_ps(), N_BITS, eye)))
            except NotBuilt as e:
                why = ("no EYE input (Icarus: EYE_P is not a port)"
                       if "EYE_P'' is not a port" in str(e) else f"not built (Icarus: {e})")
                break
            parts.append(f"{mode.split(' (')[0]}: " + (got if isinstance(got, str) else
                                                         f"TRIG period {got[0]} bits"))
        else:
            return "; ".join(parts)
        got = trig_period(*icarus(tmp, text, verilog_tb.prbs_tb(prbs.NAME, half_ps(), N_BITS)))
        return f"{why}; TRIG period " + (got if isinstance(got, str) else
                                         f"{got[0]} bits") + " (pattern only)"


def planted_eye(eye_path):
    """The demonstrator with an EYE input, planted: a mux (S = EYE) picks
    Z (pattern) or the eye path into the divider's first buffer (TS1).
    eye_path: "div2" (the paper's: CK through a buffer and a DIV2), "ck"
    (no extra /2), "z" (EYE ignored: Z on both mux inputs)."""
    insts = [(i, c, dict(conn, A="tsel") if i == "TS1" else conn)
             for i, c, conn in prbs.instances()]
    assert any(i == "TS1" and conn["A"] == "Z" for i, _, conn in prbs.instances())
    insts += [("EYEB", "ebcml_lsbuf_1", {"A": "CK", "Z": "cke"}),
              ("EYEM", "ebcml_dlatch_1", {"D": "~cke2", "CK": "~cke", "Z": "eyem"}),
              ("EYES", "ebcml_dlatch_1", {"D": "eyem", "CK": "cke", "Z": "cke2"}),
              ("EYESEL", "ebcml_mux2_1",
               {"A0": "Z", "A1": {"div2": "cke2", "ck": "cke", "z": "Z"}[eye_path],
                "S": "EYE", "Z": "tsel"})]
    spec = dict(prbs.spec(insts), inputs=list(prbs.INPUT_LEVEL) + ["EYE"])
    return models_and(verilog.composition(prbs.NAME, spec))


def test_planted_eye_select_passes(tmp_path):
    """The check passes a demonstrator that has the paper's eye path."""
    assert trigger_faults(tmp_path, planted_eye("div2")) == []


@pytest.mark.parametrize("eye_path, fault", [
    ("ck", f"eye mode (EYE high): TRIG period 64 bits, not {EYE_PERIOD_BITS}"),
    ("z", f"eye mode (EYE high): TRIG period 127 bits, not {EYE_PERIOD_BITS}"),
])
def test_planted_wrong_eye_path_fails(tmp_path, eye_path, fault):
    assert trigger_faults(tmp_path, planted_eye(eye_path)) == [fault]


def test_planted_trigger_of_four_dividers_fails(tmp_path):
    """The divider of four DIV2, not five (TS5 takes t3, DIV4 is left
    over): in pattern mode 16 rising edges of Z a pulse, two pulses in the
    127-bit period; in eye mode a 64-bit period."""
    good = planted_eye("div2")
    text = good.replace("ebcml_lsbuf_1 TS5 (.A_P(t4_P), .A_N(t4_N)",
                        "ebcml_lsbuf_1 TS5 (.A_P(t3_P), .A_N(t3_N)")
    assert text != good
    assert trigger_faults(tmp_path, text) == [
        "pattern mode (EYE low): 2 TRIG pulses a period, not 1",
        f"eye mode (EYE high): TRIG period 64 bits, not {EYE_PERIOD_BITS}"]


# --------------------------------------------------------------------------
# The PRBS7 demonstrator of ECL cells: a module with prbs.py's interface
# (NAME, instances(), check(), settle_ps(), verilog_text()), every instance
# a cell of the ECL gate set with every view, the netlist well formed, and
# in Icarus the same sequence and trigger in both modes.

ECL_DEMONSTRATOR = "ebcml.prbs_ecl"


def ecl_demonstrator_static_faults(mod):
    used = sorted({c for _, c, _ in mod.instances()})
    ecl = set(ECL_CELLS.values())
    faults = [f"{mod.NAME}: {c} is not a cell of the ECL gate set" for c in used if c not in ecl]
    faults += [f"{c}: {vp.label(m)}" for c in used if c in ecl
               for m in [vp.missing_views(c)] if m]
    return faults + mod.check()


def ecl_demonstrator_faults(mod, workdir):
    return ecl_demonstrator_static_faults(mod) + trigger_faults(
        workdir, models_and(mod.verilog_text()), mod.NAME, half_ps(mod))


def ecl_demonstrator_measured():
    if importlib.util.find_spec(ECL_DEMONSTRATOR) is None:
        return f"none ({ECL_DEMONSTRATOR} does not exist)"
    faults = ecl_demonstrator_static_faults(importlib.import_module(ECL_DEMONSTRATOR))
    return f"{len(faults)} faults, first: {faults[0]}" if faults else "built"


@gaps.xfail("ecl-prbs7")
def test_ecl_prbs7_demonstrator(tmp_path):
    assert importlib.util.find_spec(ECL_DEMONSTRATOR), \
        f"no ECL PRBS7 demonstrator: {ECL_DEMONSTRATOR} does not exist"
    assert ecl_demonstrator_faults(importlib.import_module(ECL_DEMONSTRATOR), tmp_path) == []


def test_planted_cml_demonstrator_is_not_ecl(tmp_path):
    """The MOS demonstrator in place of the ECL one: its cells are not ECL
    cells."""
    faults = ecl_demonstrator_faults(prbs, tmp_path)
    assert f"{prbs.NAME}: ebcml_xorlatch_1 is not a cell of the ECL gate set" in faults
