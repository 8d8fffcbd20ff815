"""The Liberty writer: lib/ebcml_<corner>.lib from
reports/liberty_tables.json only (characterize.liberty_tables measures it),
so the files regenerate cheaply; VBN's voltage, the support cells' areas
and the bias cell's current from the datasheet (reports/datasheet.json)."""
import itertools
import json
import re

from .. import cells, tech
from ..characterize import bench, figures
from .files import write_text_atomic

JSON_PATH = tech.REPO / "reports" / "liberty_tables.json"
LIB_DIR = tech.REPO / "lib"
CONSTRAINT_TEMPLATE = "ebcml_constraint_3x3"


def _family_template(kind, family):
    return f"ebcml_{kind}_5x5" if family == "base" else f"ebcml_{family}_{kind}_5x5"


def template(name):
    """The NLDM table template of a cell: its drive family's load index."""
    return _family_template("nldm", cells.drive(name))


def energy_template(name):
    """The internal-energy table template of a cell (its family's loads)."""
    return _family_template("energy", cells.drive(name))


def _index_template(group, name, variable_1, trs, loads):
    return [f"  {group} ({name}) {{", f"    variable_1 : {variable_1};",
            "    variable_2 : total_output_net_capacitance;",
            f'    index_1 ("{_fmt(trs)}");', f'    index_2 ("{_fmt(loads)}");',
            "  }"]


def bias_vbn(corner):
    """VBN (V) the bias cell makes at a corner: its extracted DC operating
    point in the datasheet (`make datasheet`)."""
    return figures.load()["ebcml_bias"][corner]["vbn_v"]


def support_cells():
    """The cells with no logic (bias, termination, tap, fill): in the
    Liberty with area, pg_pins and pins but no arcs, so that OpenSTA and
    OpenROAD know them (no black box)."""
    return [n for n in cells.CELLS if n not in cells.lib_cells()]


def support_figures(data, corner):
    """{cell: {"area_um2", "leakage_nw", "pin_cap_ff": {pin: fF}}} at a
    corner, every figure measured: the area (GDS prBoundary) and the bias
    cell's current from the datasheet (reports/datasheet.json), the
    termination's pin capacitance from the tables' support section
    (characterize/liberty_tables.measure_support). The bias cell's static
    power is VDD x its supply current; the termination carries the
    driver's tail current (the driver's own leakage figure), the tap and
    the fill have no devices: 0."""
    ds = figures.load()
    vdd = data["corners"][corner]["vdd"]
    out = {}
    for n in support_cells():
        if n not in ds:
            raise RuntimeError(f"{figures.JSON_PATH} has no entry for {n}: run "
                               f"`python -m ebcml datasheet --cells {n}`")
        f = {"area_um2": ds[n]["area_um2"], "leakage_nw": 0, "pin_cap_ff": {}}
        if cells.cell(n)["family"] == "bias":
            # uA x V = uW; the library's leakage unit is nW
            f["leakage_nw"] = round(ds[n][corner]["current_ua"] * vdd * 1e3, 1)
        for p in (p for pair in cells.cell(n)["inputs"] for p in pair):
            f["pin_cap_ff"][p] = data["support"][n]["input_cap_ff"][corner][p]
        out[n] = f
    return out


def index_faults(data, name):
    """The cell's FO1 and FO4 loads (1 and 4 x its largest data input pin,
    each corner) that lie outside its family's load index (the tables'
    loads_ff): a list of lines, empty when the index covers them."""
    ld = data["loads_ff"][cells.drive(name)]
    out = []
    for c, cc in data["cells"][name]["corners"].items():
        cin = max(a["input_cap_ff"] for a in cc["arcs"].values())
        if cin < ld[0]:
            out.append(f"{name} {c}: FO1 {cin:g} fF below the index's "
                       f"{ld[0]:g} fF")
        if 4 * cin > ld[-1]:
            out.append(f"{name} {c}: FO4 {4 * cin:g} fF past the index's "
                       f"{ld[-1]:g} fF")
    return out


def template_faults(text):
    """Lines where a .lib's cells do not use their family's load index:
    each NLDM and energy table of a cell names template(cell) /
    energy_template(cell), whose index_2 is tech.LIB_LOADS_FF of the
    cell's family, and each output's max_capacitance is its top."""
    idx = {m[0]: [float(x) for x in m[1].split(",")] for m in re.findall(
        r"(?:lu_table|power_lut)_template \((\w+)\) \{[^}]*?index_2 \(\"([^\"]*)\"\)",
        text)}
    out = []
    for name, body in re.findall(r"\n  cell \((\w+)\) \{(.*?)\n  \}", text, re.S):
        if name not in cells.lib_cells():
            continue
        want = list(tech.LIB_LOADS_FF[cells.drive(name)])
        used = set(re.findall(r"(?:cell_rise|cell_fall|rise_transition|"
                              r"fall_transition|rise_power|fall_power) \((\w+)\)", body))
        if used != {template(name), energy_template(name)}:
            out.append(f"{name}: tables name {sorted(used)}")
        for t in used:
            if idx.get(t) != want:
                out.append(f"{name}: template {t} loads {idx.get(t)}, "
                           f"its family's index {want}")
        caps = {float(x) for x in re.findall(r"max_capacitance : ([\d.]+);", body)}
        if caps != {want[-1]}:
            out.append(f"{name}: max_capacitance {sorted(caps)}, index top {want[-1]}")
    return out


def lib_path(corner):
    return LIB_DIR / f"{tech.LIB_NAME}_{corner}.lib"


# --------------------------------------------------------------------------
# Liberty writer

def timing_sense(name, arc):
    """'positive_unate' / 'negative_unate' / 'non_unate' of Z_P vs the P pin
    of `arc`, from the logic over all values of the other inputs."""
    stems = bench.arcs(name)
    idx = stems.index(arc)
    logic = cells.cell(name)["logic"]
    ups = set()
    for combo in itertools.product((False, True), repeat=len(stems)):
        lo, hi = list(combo), list(combo)
        lo[idx], hi[idx] = False, True
        a, b = bool(logic(*lo)), bool(logic(*hi))
        if a != b:
            ups.add(b)
    if ups == {True}:
        return "positive_unate"
    if ups == {False}:
        return "negative_unate"
    return "non_unate"


_FLIP = {"positive_unate": "negative_unate",
         "negative_unate": "positive_unate", "non_unate": "non_unate"}


def function_of(name):
    """Boolean function of Z_P over the P input pins (sum of products)."""
    stems = bench.arcs(name)
    logic = cells.cell(name)["logic"]
    terms = []
    for combo in itertools.product((False, True), repeat=len(stems)):
        if logic(*combo):
            terms.append("(" + " & ".join(
                (f"{s}_P" if v else f"!{s}_P")
                for s, v in zip(stems, combo)) + ")")
    return " | ".join(terms) if terms else "0"


def _fmt(xs):
    return ", ".join(f"{x:.6g}" for x in xs)


def _table(kind, rows, ind, template, scale=1e-3):
    """A table of values x scale (default: ps written as ns)."""
    vals = (",\\\n" + ind + "  ").join(
        '"' + _fmt([x * scale for x in r]) + '"' for r in rows)
    return [f"{ind}{kind} ({template}) {{",
            f"{ind}  values ({vals});", f"{ind}}}"]


def liberty_text(data, corner):
    cd = data["corners"][corner]
    v, temp = cd["vdd"], cd["temperature"]
    lo, hi = (int(round(x * 100)) for x in data["slew_thresholds"])
    trs = [x / 1000 for x in data["transitions_ps"]]
    L = [f"/* {tech.LIB_NAME}_{corner}: EBCML MOS current-mode logic, IHP "
         f"SG13G2, corner {corner} ({v} V, {temp} C).",
         "   Generated by src/ebcml/views/liberty.py from reports/liberty_tables.json"
         " (ngspice on the Magic RC-extracted cells).",
         "   Differential pins: every signal is a pair X_P/X_N. Delays are",
         "   measured from the input DIFFERENTIAL zero crossing (V(A_P)-V(A_N)"
         " = 0) to the output differential zero crossing; the 50 % thresholds"
         " below stand for these crossings.",
         f"   Transitions are {lo}-{hi} % of the differential swing. Input "
         "transition index: ideal differential ramps. Load index: the same",
         "   capacitance on EACH pin of the output pair (Z_P and Z_N), one",
         "   index per drive family (its own FO1..FO4): ebcml_nldm_5x5 for",
         "   the base cells, ebcml_fast_nldm_5x5 for the fast cells (_10, _20,",
         "   _40); max_capacitance: the top of the cell's index.",
         "   Input capacitance: charge drawn by one input pin over a swing"
         " edge (Miller included) / swing.",
         "   cell_leakage_power: VDD x the tail (supply) current, static.",
         "   internal_power: energy (fJ = 1 fF x 1 V^2) of one differential",
         "   edge, VDD x the supply charge beyond the settled static current",
         "   (characterize/energy.py); on Z_P only, related to the P pin of the",
         "   switching pair (a pair's two pins switch together). A CML cell",
         "   steers a constant current: these are small and of either sign.",
         "   Latches: transparent while CK_P is above CK_N. The clock arc",
         "   (rising_edge), setup_falling, hold_falling and",
         "   min_pulse_width_high refer to CK_P (CK_N is its complement and",
         "   carries no arc); see src/ebcml/characterize/latch_timing.py for the",
         "   capture criterion and the search resolution.",
         "   Support cells (no logic, no arcs; dont_use, placed by hand):",
         "   area: the GDS prBoundary (reports/datasheet.json).",
         "   ebcml_bias and ebcml_rbias (the replica bias) make VBN: pg_pin",
         "   VBN with direction output (the other cells' VBN pg_pins take",
         "   it; a block uses one of them); cell_leakage_power = VDD x",
         "   its supply current, the extracted DC operating point in",
         "   reports/datasheet.json. ebcml_term: A_P, A_N inputs with",
         "   capacitance and no function: Im(Y)/omega of the pin in an AC run",
         "   (characterize/liberty_tables.py, "
         f"{data['support']['ebcml_term']['frequency_hz'] / 1e9:g} GHz) of the Magic C-only",
         "   extracted cell with the kit's rppd model, the pair driven",
         "   differentially (A_P-A_N coupling counted twice, as for every",
         "   input pair); its resistance to VDD is not in the Liberty (see",
         "   the datasheet); its current is the driver's tail, counted in the",
         "   driver's leakage, so 0 here. ebcml_tap (substrate ties to VSS)",
         "   and ebcml_fill: rails only, no devices, leakage 0. */",
         f"library ({tech.LIB_NAME}_{corner}) {{",
         "  technology (cmos);", "  delay_model : table_lookup;",
         '  time_unit : "1ns";', '  voltage_unit : "1V";',
         '  current_unit : "1uA";', '  pulling_resistance_unit : "1kohm";',
         '  leakage_power_unit : "1nW";', "  capacitive_load_unit (1, ff);",
         "  nom_process : 1;", f"  nom_voltage : {v};",
         f"  nom_temperature : {temp};",
         f"  operating_conditions ({corner}) {{",
         f"    process : 1;", f"    voltage : {v};",
         f"    temperature : {temp};", "  }",
         f"  default_operating_conditions : {corner};",
         f"  voltage_map (VDD, {v});", "  voltage_map (VSS, 0);",
         # VBN is a bias, not a supply: its voltage is what the bias cell
         # makes at this corner. pg_type internal_power (below) is what
         # OpenROAD's PDN needs for a secondary net.
         f"  voltage_map (VBN, {bias_vbn(corner)});",
         "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
         "  output_threshold_pct_rise : 50;",
         "  output_threshold_pct_fall : 50;",
         f"  slew_lower_threshold_pct_rise : {lo};",
         f"  slew_upper_threshold_pct_rise : {hi};",
         f"  slew_lower_threshold_pct_fall : {lo};",
         f"  slew_upper_threshold_pct_fall : {hi};",
         "  slew_derate_from_library : 1;",
         "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;",
         "  default_inout_pin_cap : 0;", "  default_fanout_load : 1;",
         "  default_max_transition : %g;" % trs[-1],
         "  default_leakage_power_density : 0;",
         "  default_cell_leakage_power : 0;"]
    families = sorted({cells.drive(n) for n in data["cells"]},
                      key=list(tech.FAMILIES).index)
    for f in families:
        L += _index_template("lu_table_template", _family_template("nldm", f),
                             "input_net_transition", trs, data["loads_ff"][f])
    if any("clock" in cell["corners"][corner]
           for cell in data["cells"].values()):
        ctr = [x / 1000 for x in data["constraint_transitions_ps"]]
        L += [f"  lu_table_template ({CONSTRAINT_TEMPLATE}) {{",
              "    variable_1 : constrained_pin_transition;",
              "    variable_2 : related_pin_transition;",
              f'    index_1 ("{_fmt(ctr)}");', f'    index_2 ("{_fmt(ctr)}");',
              "  }"]
    for f in families:
        L += _index_template("power_lut_template", _family_template("energy", f),
                             "input_transition_time", trs, data["loads_ff"][f])
    for name, cell in data["cells"].items():
        L += _cell_lines(name, cell, corner, data)
    for name, fig in support_figures(data, corner).items():
        L += _support_lines(name, fig)
    L.append("}")
    return "\n".join(L) + "\n"


def _input_pin(pin, cap, extra=()):
    return [f"    pin ({pin}) {{", "      direction : input;",
            "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
            f"      capacitance : {cap};", *extra, "    }"]


def _arc_lines(related, sense, ttype, a, side, tpl):
    """A timing group of output side P or N (Z_N rises when Z_P falls)."""
    swap = side == "N"
    L = ["      timing () {", f'        related_pin : "{related}";']
    if sense:
        L.append(f"        timing_sense : {sense};")
    L.append(f"        timing_type : {ttype};")
    for kind, key, other in (("cell_rise", "cell_rise_ps", "cell_fall_ps"),
                             ("cell_fall", "cell_fall_ps", "cell_rise_ps"),
                             ("rise_transition", "rise_transition_ps",
                              "fall_transition_ps"),
                             ("fall_transition", "fall_transition_ps",
                              "rise_transition_ps")):
        L += _table(kind, a[other if swap else key], "        ", tpl)
    return L + ["      }"]


def _energy_lines(related, a, tpl):
    """Internal energy (fJ) of a differential edge, on Z_P only: both pins
    of a pair switch together, so one pin carries the pair's energy."""
    L = ["      internal_power () {", f'        related_pin : "{related}";']
    for kind, key in (("rise_power", "rise_energy_fj"),
                      ("fall_power", "fall_energy_fj")):
        L += _table(kind, a[key], "        ", tpl, scale=1)
    return L + ["      }"]


def _constraint_lines(stem, side, clock, kind, tables):
    """setup_falling / hold_falling of pin stem_side against clock (the
    latch closes at the falling edge of CK_P). Data N rises when P falls."""
    rise, fall = "rise_constraint_ps", "fall_constraint_ps"
    if side == "N":
        rise, fall = fall, rise
    L = ["      timing () {", f'        related_pin : "{clock}_P";',
         f"        timing_type : {kind}_falling;"]
    L += _table("rise_constraint", tables[rise], "        ",
                CONSTRAINT_TEMPLATE)
    L += _table("fall_constraint", tables[fall], "        ",
                CONSTRAINT_TEMPLATE)
    return L + ["      }"]


def _pg_lines(vbn_out=False):
    """VDD, VSS and the bias net VBN of every cell; vbn_out: the cell makes
    VBN (the bias cell): Liberty's output supply pin (direction output,
    pg_type internal_power), which OpenSTA 3.1 and OpenROAD read without a
    word (neither models the direction: both list VBN as power)."""
    L = []
    for pg, typ in (("VDD", "primary_power"), ("VSS", "primary_ground"),
                    ("VBN", "internal_power")):
        L += [f"    pg_pin ({pg}) {{", f"      voltage_name : {pg};",
              f"      pg_type : {typ};"]
        if pg == "VBN" and vbn_out:
            L.append("      direction : output;")
        L.append("    }")
    return L


def _support_lines(name, fig):
    """A support cell: area, static power, pg_pins, input pins with their
    capacitance and no function (the termination), no arcs. dont_use and
    dont_touch as the kit marks its fill cells: no tool maps logic to
    them or removes them for driving nothing."""
    family = cells.cell(name)["family"]
    L = [f"  cell ({name}) {{", f"    area : {fig['area_um2']};",
         f"    cell_leakage_power : {fig['leakage_nw']};",
         "    dont_touch : true;", "    dont_use : true;"]
    if family == "fill":
        L.append("    is_filler_cell : true;")
    L += _pg_lines(vbn_out=family == "bias")
    for pin, cap in fig["pin_cap_ff"].items():
        L += _input_pin(pin, cap)
    L.append("  }")
    return L


def _cell_lines(name, cell, corner, data):
    cc = cell["corners"][corner]
    clocked = cc.get("clock")
    ck = cells.cell(name).get("clock")
    L = [f"  cell ({name}) {{", f"    area : {cell['area_um2']};",
         f"    cell_leakage_power : {cc['leakage_power_nw']};"]
    L += _pg_lines()
    fn = function_of(name)
    if clocked:
        # Transparent while CK_P is above CK_N; Z follows fn of the data.
        L += ["    latch (IQ, IQN) {", f'      enable : "{ck}_P";',
              f'      data_in : "{fn}";', "    }"]
        mpw = clocked["min_pulse_width_high_ps"] / 1000
        L += _input_pin(f"{ck}_P", clocked["ck_arc"]["input_cap_ff"],
                        ["      clock : true;",
                         f"      min_pulse_width_high : {mpw:.6g};"])
        L += _input_pin(f"{ck}_N", clocked["ck_arc"]["input_cap_ff"])
    for stem, a in cc["arcs"].items():
        for side in "PN":
            extra = []
            if clocked:
                for kind in ("setup", "hold"):
                    extra += _constraint_lines(stem, side, ck, kind,
                                               clocked[kind][stem])
            L += _input_pin(f"{stem}_{side}", a["input_cap_ff"], extra)
    for side in "PN":
        if clocked:
            func = "IQ" if side == "P" else "IQN"
        else:
            func = fn if side == "P" else "!(" + fn + ")"
        L += [f"    pin (Z_{side}) {{", "      direction : output;",
              f'      function : "{func}";',
              "      related_power_pin : VDD;",
              "      related_ground_pin : VSS;",
              f"      max_capacitance : {data['loads_ff'][cells.drive(name)][-1]};"]
        for stem, a in cc["arcs"].items():
            sense = timing_sense(name, stem)
            # A latch's data arcs only from the P pin, which the latch group
            # names (OpenSTA: "Latch D to Q"); an N-pin arc would be a plain
            # combinational arc through the latch and close loops in a
            # latch ring (the PRBS). The N pin switches with the P pin.
            for in_side in ("P" if clocked else "PN"):
                s = sense
                if (side == "N") != (in_side == "N"):
                    s = _FLIP[s]
                L += _arc_lines(f"{stem}_{in_side}", s, "combinational", a,
                                side, template(name))
            if side == "P":
                L += _energy_lines(f"{stem}_P", a, energy_template(name))
        if clocked:
            # Z opens to the data at the rising edge of CK_P.
            L += _arc_lines(f"{ck}_P", None, "rising_edge", clocked["ck_arc"],
                            side, template(name))
            if side == "P":
                L += _energy_lines(f"{ck}_P", clocked["ck_arc"],
                                   energy_template(name))
        L.append("    }")
    L.append("  }")
    return L


def write_libs(data=None):
    data = data or json.loads(JSON_PATH.read_text())
    paths = []
    for c in data["corners"]:
        write_text_atomic(lib_path(c), liberty_text(data, c))
        paths.append(lib_path(c))
    return paths
