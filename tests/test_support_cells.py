"""The support cells (ebcml_bias, ebcml_rbias, ebcml_term, ebcml_tap, ebcml_fill) in the
Liberty and the Verilog: OpenSTA and OpenROAD link a netlist of them with
no black box and no missing Liberty cell; their Liberty figures are the
measured ones (area: the GDS prBoundary; the bias cells' power: VDD x their
current, re-measured; the termination's pin capacitance: a fresh
extraction and AC run); the Verilog models carry VDD, VSS and VBN under
USE_POWER_PINS and nothing more without it. Each check with a planted
fault in a copy that it must catch."""
import re
import subprocess

import pytest

from ebcml import cells, tech
from ebcml.block import pnr
from ebcml.characterize import bench, dc, figures, liberty_tables
from ebcml.checks import extract as ex
from ebcml.views import committed, liberty, verilog

CORNERS = list(tech.CORNERS)
SUPPORT = liberty.support_cells()
TERM = liberty_tables.TERM

# A netlist of every support cell and one logic cell driving the
# termination: what a user block holds besides its logic.
NETLIST = """module top (a_p, a_n, z_p, z_n);
  input a_p, a_n;
  output z_p, z_n;
  ebcml_bias u_bias ();
  ebcml_rbias u_rbias ();
  ebcml_tap u_tap ();
  ebcml_fill u_fill ();
  ebcml_buf_1 u_buf (.A_P(a_p), .A_N(a_n), .Z_P(z_p), .Z_N(z_n));
  ebcml_term u_term (.A_P(z_p), .A_N(z_n));
endmodule
"""
MASTERS = sorted(set(re.findall(r"^\s+(ebcml_\w+) u_", NETLIST, re.M)))


def test_support_cells_are_the_cells_without_logic():
    assert SUPPORT == ["ebcml_bias", "ebcml_rbias", "ebcml_term", "ebcml_tap", "ebcml_fill"]
    assert set(MASTERS) >= set(SUPPORT)


def cell_block(text, name):
    """The `cell (name) { ... }` group of a Liberty text ("" if absent)."""
    m = re.search(rf"^  cell \({name}\) {{\n.*?^  }}\n", text, re.M | re.S)
    return m.group(0) if m else ""


def without_cell(text, name):
    return in_cell(text, name, cell_block(text, name), "")


def in_cell(text, name, old, new):
    """`text` with `old` replaced by `new` inside cell `name` only."""
    block = cell_block(text, name)
    assert block and old in block, (name, old)
    return text.replace(block, block.replace(old, new))


def _run(cmd, tcl_text, tmp_path):
    script = tmp_path / "run.tcl"
    script.write_text(tcl_text)
    p = subprocess.run(cmd + [str(script)], capture_output=True, text=True,
                       cwd=tmp_path, timeout=300)
    return p.returncode, p.stdout + p.stderr


# --------------------------------------------------------------------------
# OpenSTA and OpenROAD link the support cells

def sta_faults(lib, tmp_path):
    """OpenSTA reading `lib` and NETLIST: every warning or error line
    (OpenSTA says "Creating black box" for a master with no Liberty cell),
    and every master that is not a cell of the library."""
    (tmp_path / "top.v").write_text(NETLIST)
    name = re.search(r"^library \((\w+)\)", lib.read_text(), re.M).group(1)
    tcl = [f"read_liberty {lib}", "read_verilog top.v", "link_design top"]
    tcl += [f'if {{[llength [get_lib_cells {name}/{m}]] != 1}} {{puts "MISSING {m}"}}'
            for m in MASTERS]
    tcl += ["report_checks -unconstrained", "exit"]
    rc, out = _run(["sta", "-no_init", "-no_splash", "-exit"], "\n".join(tcl) + "\n", tmp_path)
    faults = [ln for ln in out.splitlines()
              if re.search(r"warning|error|black box|MISSING", ln, re.I)]
    return faults + ([f"sta exit {rc}"] if rc else [])


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_links_support_cells(corner, tmp_path):
    assert sta_faults(liberty.lib_path(corner), tmp_path) == []


def test_planted_lib_without_tap_is_a_black_box(tmp_path):
    lib = tmp_path / "planted.lib"
    lib.write_text(without_cell(liberty.lib_path("typ").read_text(), "ebcml_tap"))
    faults = sta_faults(lib, tmp_path)
    assert any("black box" in f and "u_tap" in f for f in faults), faults
    assert "MISSING ebcml_tap" in faults


def openroad_faults(lib, tmp_path):
    """OpenROAD reading the tech and cell LEF, `lib` and NETLIST: every
    warning or error line (ORD-2011: a LEF master with no Liberty cell)."""
    (tmp_path / "top.v").write_text(NETLIST)
    tcl = [f"read_lef {pnr.TECH_LEF}", f"read_lef {pnr.CELL_LEF}",
           f"read_liberty {lib}", "read_verilog top.v", "link_design top", "exit"]
    rc, out = _run(["openroad", "-no_init", "-no_splash", "-exit"], "\n".join(tcl) + "\n",
                   tmp_path)
    faults = [ln for ln in out.splitlines() if re.search(r"warning|error", ln, re.I)]
    return faults + ([f"openroad exit {rc}"] if rc else [])


@pytest.mark.parametrize("corner", CORNERS)
def test_openroad_links_support_cells(corner, tmp_path):
    tech.kit_file(pnr.TECH_LEF)
    assert openroad_faults(liberty.lib_path(corner), tmp_path) == []


def test_planted_lib_without_bias_has_no_liberty_cell(tmp_path):
    lib = tmp_path / "planted.lib"
    lib.write_text(without_cell(liberty.lib_path("typ").read_text(), "ebcml_bias"))
    faults = openroad_faults(lib, tmp_path)
    assert any("ORD-2011" in f and "ebcml_bias" in f for f in faults), faults


# --------------------------------------------------------------------------
# The groups: pg_pins, pins, no arcs

def group_faults(text):
    """Each support cell: VDD/VSS/VBN pg_pins (VBN an output of the bias
    cells only), its signal pins as inputs with a capacitance and no
    function, no timing group."""
    out = []
    for n in SUPPORT:
        block = cell_block(text, n)
        pgs = re.findall(r"pg_pin \((\w+)\) \{\n(.*?)\}", block, re.S)
        if sorted(p for p, _ in pgs) != ["VBN", "VDD", "VSS"]:
            out.append(f"{n}: pg_pins {[p for p, _ in pgs]}")
        vbn_out = any(p == "VBN" and "direction : output;" in b for p, b in pgs)
        if vbn_out != (cells.cell(n)["family"] == "bias"):
            out.append(f"{n}: VBN direction output is {vbn_out}")
        pins = re.findall(r"\n    pin \((\w+)\) \{\n(.*?)\n    \}", block, re.S)
        want = [p for pair in cells.cell(n)["inputs"] for p in pair]
        if [p for p, _ in pins] != want:
            out.append(f"{n}: pins {[p for p, _ in pins]}, want {want}")
        for p, b in pins:
            if "direction : input;" not in b or "capacitance :" not in b or "function" in b:
                out.append(f"{n}: pin {p} is not an input with capacitance only")
        if "timing ()" in block or "internal_power ()" in block:
            out.append(f"{n}: has arcs")
    return out


@pytest.mark.parametrize("corner", CORNERS)
def test_support_groups(corner):
    assert group_faults(liberty.lib_path(corner).read_text()) == []


def test_planted_bias_vbn_as_input_fails():
    text = liberty.lib_path("typ").read_text()
    planted = in_cell(text, "ebcml_bias", "      direction : output;\n", "")
    assert any("ebcml_bias: VBN direction" in f for f in group_faults(planted))


# --------------------------------------------------------------------------
# Figures: the measured ones

def figure(text, name, attr, pin=None):
    """A number of a cell (or of its pin) in a Liberty text."""
    block = cell_block(text, name)
    if pin:
        block = re.search(rf"pin \({pin}\) \{{.*?\}}", block, re.S).group(0)
    return float(re.search(rf"\b{attr} : ([-\d.eE+]+);", block).group(1))


def area_faults(text, areas):
    """Liberty area vs the GDS prBoundary (the datasheet rounds it to
    3 decimals: that is the tolerance)."""
    return [f"{n}: Liberty {figure(text, n, 'area')} um2, GDS {a:.4f} um2"
            for n, a in areas.items() if abs(figure(text, n, "area") - a) > 5e-4]


@pytest.fixture(scope="module")
def gds_areas(library):
    return {n: bench.area_um2(n) for n in SUPPORT}


@pytest.mark.parametrize("corner", CORNERS)
def test_area_is_the_gds_boundary(gds_areas, corner):
    assert area_faults(liberty.lib_path(corner).read_text(), gds_areas) == []


def test_planted_tap_area_doubled_fails(gds_areas):
    text = liberty.lib_path("typ").read_text()
    a = figure(text, "ebcml_tap", "area")
    planted = in_cell(text, "ebcml_tap", f"area : {a:g};", f"area : {2 * a:g};")
    assert any(f.startswith("ebcml_tap") for f in area_faults(planted, gds_areas))


@pytest.mark.parametrize("delta, fails", [(6e-4, True), (-6e-4, True),
                                          (4e-4, False), (-4e-4, False)])
def test_area_gate_just_past_its_limit(delta, fails):
    """5e-4 um2 either way: just past fails, just inside passes."""
    text = liberty.lib_path("typ").read_text()
    areas = {"ebcml_tap": figure(text, "ebcml_tap", "area") + delta}
    assert bool(area_faults(text, areas)) == fails


BIAS = cells.family_cells("bias")


@pytest.fixture(scope="module")
def bias_current_a(library):
    """Each bias cell's supply current (A) per corner, afresh on its RC
    extraction (as the datasheet measures it)."""
    texts = {n: ex.extract(n).read_text() for n in BIAS}
    return {n: {c: dc.bias_dc(c, texts[n], n)["current"] for c in CORNERS} for n in BIAS}


def bias_power_faults(text, corner, current_a, name="ebcml_bias"):
    """cell_leakage_power (nW) of a bias cell vs VDD x the current: the
    datasheet's figure to its rounding, a fresh run within
    tech.DATASHEET_RECHECK_TOL."""
    got = figure(text, name, "cell_leakage_power")
    vdd = tech.CORNERS[corner][2]
    committed_nw = vdd * figures.load()[name][corner]["current_ua"] * 1e3
    fresh_nw = vdd * current_a * 1e9
    out = []
    if abs(got - committed_nw) > 0.1:
        out.append(f"{corner}: {got} nW, datasheet VDD x I {committed_nw:.1f} nW")
    if abs(got / fresh_nw - 1) > tech.DATASHEET_RECHECK_TOL:
        out.append(f"{corner}: {got} nW, fresh VDD x I {fresh_nw:.1f} nW")
    return out


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", BIAS)
def test_bias_power_is_vdd_times_current(bias_current_a, name, corner):
    text = liberty.lib_path(corner).read_text()
    assert bias_power_faults(text, corner, bias_current_a[name][corner], name) == []


def test_planted_bias_power_doubled_fails(bias_current_a):
    text = liberty.lib_path("typ").read_text()
    p = figure(text, "ebcml_bias", "cell_leakage_power")
    planted = in_cell(text, "ebcml_bias", f"cell_leakage_power : {p};",
                      f"cell_leakage_power : {2 * p};")
    faults = bias_power_faults(planted, "typ", bias_current_a["ebcml_bias"]["typ"])
    assert any("datasheet" in f for f in faults) and any("fresh" in f for f in faults)


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("off, fails", [(0.005, True), (-0.005, False)])
def test_bias_power_gate_just_past_its_limit(side, off, fails):
    """The fresh current tech.DATASHEET_RECHECK_TOL +- 0.005 away from
    the Liberty's power (above and below); the committed figure 0.11 nW
    off fails, 0.09 nW passes."""
    text = liberty.lib_path("typ").read_text()
    p, vdd = figure(text, "ebcml_bias", "cell_leakage_power"), tech.CORNERS["typ"][2]
    current = p / (1 + side * (tech.DATASHEET_RECHECK_TOL + off)) / (vdd * 1e9)
    faults = bias_power_faults(text, "typ", current)
    assert [f for f in faults if "fresh" in f] == (faults if fails else [])
    assert bool(faults) == fails
    for d, bad in ((0.11, True), (0.09, False)):
        planted = in_cell(text, "ebcml_bias", f"cell_leakage_power : {p};",
                          f"cell_leakage_power : {p + side * d:.2f};")
        got = bias_power_faults(planted, "typ", p / (vdd * 1e9))
        assert bool([f for f in got if "datasheet" in f]) == bad, (d, got)


@pytest.mark.parametrize("name", ["ebcml_term", "ebcml_tap", "ebcml_fill"])
def test_no_static_power_but_the_bias(name):
    """The termination's current is its driver's tail (in the driver's
    figure); tap and fill have no devices."""
    for c in CORNERS:
        assert figure(liberty.lib_path(c).read_text(), name, "cell_leakage_power") == 0


@pytest.fixture(scope="module")
def term_c_text(library):
    """A fresh Magic C-only extraction of the termination."""
    return ex.extract(TERM, rc=False).read_text()


@pytest.fixture(scope="module")
def term_fresh(term_c_text):
    """{corner: {pin: fF}} of the AC bench on the fresh extraction."""
    return liberty_tables.measure_support(CORNERS, term_c_text)[TERM]["input_cap_ff"]


def term_cap_faults(text, corner, fresh):
    """Liberty pin capacitance vs a fresh measurement, within
    tech.LIB_RESIM_TOL (a table entry vs its re-simulation)."""
    out = []
    for pin, ff in fresh.items():
        got = figure(text, TERM, "capacitance", pin)
        if abs(got / ff - 1) > tech.LIB_RESIM_TOL:
            out.append(f"{corner} {pin}: Liberty {got} fF, fresh {ff} fF")
    return out


@pytest.mark.parametrize("corner", CORNERS)
def test_term_cap_is_a_fresh_measurement(term_fresh, corner):
    text = liberty.lib_path(corner).read_text()
    assert term_cap_faults(text, corner, term_fresh[corner]) == []


def scaled_term_cap(text, pin, factor):
    pin_block = re.search(rf"pin \({pin}\) \{{.*?\}}", cell_block(text, TERM), re.S).group(0)
    c = figure(text, TERM, "capacitance", pin)
    return in_cell(text, TERM, pin_block, pin_block.replace(
        f"capacitance : {c:g};", f"capacitance : {c * factor:.4f};"))


def test_planted_term_cap_doubled_fails(term_fresh):
    planted = scaled_term_cap(liberty.lib_path("typ").read_text(), "A_P", 2)
    assert any("A_P" in f for f in term_cap_faults(planted, "typ", term_fresh["typ"]))


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("off, fails", [(0.005, True), (-0.005, False)])
def test_term_cap_gate_just_past_its_limit(side, off, fails):
    """A fresh capacitance tech.LIB_RESIM_TOL +- 0.005 away from the
    Liberty's, above and below, on each pin."""
    text = liberty.lib_path("typ").read_text()
    for pin in ("A_P", "A_N"):
        got = figure(text, TERM, "capacitance", pin)
        fresh = {pin: got / (1 + side * (tech.LIB_RESIM_TOL + off))}
        assert bool(term_cap_faults(text, "typ", fresh)) == fails, (pin, fresh)


def wiring_ff(c_text, pin, partner):
    """The extracted capacitance on `pin`'s net, the coupling to its partner
    pin counted twice (the pair swings in antiphase): a floor under the
    pin capacitance that needs no simulation (the rppd model's own
    capacitance comes on top)."""
    caps = ex.capacitance_by_net_pair(c_text)
    return sum(v * (2 if partner in k else 1) for k, v in caps.items() if pin in k)


def term_floor_faults(text, c_text):
    out = []
    for pin, partner in (("A_P", "A_N"), ("A_N", "A_P")):
        got, floor = figure(text, TERM, "capacitance", pin), wiring_ff(c_text, pin, partner)
        if got < floor:
            out.append(f"{pin}: Liberty {got} fF below the extracted wiring {floor:.3f} fF")
    return out


@pytest.mark.parametrize("corner", CORNERS)
def test_term_cap_above_extracted_wiring(term_c_text, corner):
    assert term_floor_faults(liberty.lib_path(corner).read_text(), term_c_text) == []


def test_planted_term_cap_halved_fails(term_c_text):
    planted = scaled_term_cap(liberty.lib_path("typ").read_text(), "A_N", 0.5)
    assert any(f.startswith("A_N") for f in term_floor_faults(planted, term_c_text))


@pytest.mark.parametrize("factor, fails", [(0.995, True), (1.005, False)])
def test_term_floor_just_past_its_limit(term_c_text, factor, fails):
    """The pin capacitance 0.5 % below its extracted floor fails, 0.5 %
    above passes."""
    text = liberty.lib_path("typ").read_text()
    floor = wiring_ff(term_c_text, "A_N", "A_P")
    planted = scaled_term_cap(text, "A_N", floor * factor / figure(text, TERM, "capacitance", "A_N"))
    assert bool(term_floor_faults(planted, term_c_text)) == fails


def test_liberty_figures_are_the_tables():
    """The writer puts the support section's capacitance and the
    datasheet's area in the Liberty unchanged."""
    import json
    data = json.loads(liberty.JSON_PATH.read_text())
    ds = figures.load()
    for c in CORNERS:
        text = liberty.lib_path(c).read_text()
        for n in SUPPORT:
            assert figure(text, n, "area") == ds[n]["area_um2"]
        for pin, ff in data["support"][TERM]["input_cap_ff"][c].items():
            assert figure(text, TERM, "capacitance", pin) == ff


# --------------------------------------------------------------------------
# Verilog: power pins under USE_POWER_PINS

POWER = ("VBN", "VDD", "VSS")


def signal_pins(name):
    return [p for p in cells.pins(name) if p not in POWER]


def _icarus(tmp_path, lib_text, tb, define):
    (tmp_path / "lib.v").write_text(lib_text)
    (tmp_path / "tb.v").write_text(tb)
    cmd = ["iverilog", "-gspecify", "-o", str(tmp_path / "sim")]
    cmd += [f"-D{verilog.POWER_GUARD}"] if define else []
    p = subprocess.run(cmd + [str(tmp_path / "lib.v"), str(tmp_path / "tb.v")],
                       capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


def tb_text(names, pins_of):
    lines = ["`timescale 1ps/1fs", "module tb;"]
    nets = sorted({p for n in names for p in pins_of(n)})
    lines.append(f"  wire {', '.join(nets)};")
    for i, n in enumerate(names):
        lines.append(f"  {n} u{i} ({', '.join(f'.{p}({p})' for p in pins_of(n))});")
    return "\n".join(lines + ["endmodule", ""])


def powered_faults(tmp_path, lib_text):
    """With USE_POWER_PINS every cell's model takes all its pins (signal,
    VBN, VDD, VSS) by name: one compile, no error, no warning."""
    rc, out = _icarus(tmp_path, lib_text, tb_text(list(cells.CELLS), cells.pins), True)
    return [ln for ln in out.splitlines() if ln.strip()] + ([f"iverilog exit {rc}"] if rc else [])


def unpowered_faults(tmp_path, lib_text):
    """Without USE_POWER_PINS every model takes its signal pins (one
    compile) and no power pin: naming VDD fails for each cell."""
    rc, out = _icarus(tmp_path, lib_text, tb_text(list(cells.CELLS), signal_pins), False)
    faults = [ln for ln in out.splitlines() if ln.strip()] + ([f"iverilog exit {rc}"] if rc else [])
    for n in cells.CELLS:
        rc, _ = _icarus(tmp_path, lib_text, tb_text([n], lambda n: signal_pins(n) + ["VDD"]),
                        False)
        if rc == 0:
            faults.append(f"{n}: takes VDD without {verilog.POWER_GUARD}")
    return faults


@pytest.fixture(scope="module")
def models():
    return (tech.REPO / committed.VERILOG).read_text()


def test_verilog_power_pins(tmp_path, models):
    assert powered_faults(tmp_path, models) == []


def test_verilog_without_power_pins_as_before(tmp_path, models):
    assert unpowered_faults(tmp_path, models) == []


def _module(text, name):
    start = text.index(f"module {name} ")
    return start, text.index("endmodule", start)


def test_planted_tap_without_power_ports_fails(tmp_path, models):
    start, end = _module(models, "ebcml_tap")
    body = models[start:end]
    planted_body = re.sub(r"`ifdef USE_POWER_PINS\n.*?`endif\n", "", body, flags=re.S)
    assert planted_body != body
    faults = powered_faults(tmp_path, models[:start] + planted_body + models[end:])
    assert any("VDD" in f or "VBN" in f for f in faults), faults


def test_planted_unguarded_power_ports_fail(tmp_path, models):
    """ebcml_buf_1's power ports without the guard: present always."""
    start, end = _module(models, "ebcml_buf_1")
    body = models[start:end]
    planted_body = re.sub(r"`(ifdef USE_POWER_PINS|endif)\n", "", body)
    assert planted_body != body
    faults = unpowered_faults(tmp_path, models[:start] + planted_body + models[end:])
    assert any(f.startswith("ebcml_buf_1:") for f in faults), faults
