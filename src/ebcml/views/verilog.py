"""Verilog behavioural models with `specify` paths.

A differential pair is valid only when its two wires are complementary;
otherwise (both 0, both 1, x or z) every output pair goes x. The logic is
written as a sum of products of the P inputs from the cell's truth table,
so every logic cell of cells.py gets its model from the same code; a
latch (cells.py "clock") gets the same sum of products as its transparent
function.
"""
from itertools import product

from .. import cells

# The supply and bias ports of a cell model exist only with USE_POWER_PINS
# defined (the usual guard of open cell libraries, e.g. sky130's; the kit's
# own sg13g2_stdcell.v has no power ports at all): logic simulation and the
# netlists of today connect signal pins only and stay as they are.
POWER_GUARD = "USE_POWER_PINS"


def _header(name, signal_pins):
    """The module line and port declarations of the supply and bias pins
    (cells.pins: VBN, VDD, VSS after the signal pins), guarded. inout: they
    are rails, not logic (the bias cell makes VBN: its Liberty says so)."""
    power = cells.pins(name)[len(signal_pins):]
    sig = ", ".join(signal_pins)
    return [f"module {name} ({sig}", f"`ifdef {POWER_GUARD}",
            f"  {', ' if sig else ''}{', '.join(power)}", "`endif", "  );",
            f"`ifdef {POWER_GUARD}", f"  inout {', '.join(power)};",
            "`endif"]


def _sop(inputs, logic):
    terms = []
    for values in product((0, 1), repeat=len(inputs)):
        if logic(*map(bool, values)):
            terms.append(" & ".join(
                (p if v else f"~{p}") for (p, _), v in zip(inputs, values)) or "1'b1")
    return " | ".join(f"({t})" for t in terms) if terms else "1'b0"


def module(name, delays_ps):
    """delays_ps: {"rise": ps, "fall": ps} at typ from our own ngspice runs
    (a latch also "ck_q": ps, clock to output)."""
    c = cells.cell(name)
    if c.get("clock"):
        return latch_module(name, delays_ps)
    ins, outs = c["inputs"], c["outputs"]
    pins = [p for pair in ins + outs for p in pair]
    lines = [f"// {name}: {c['function']}", "`timescale 1ps/1fs",
             *_header(name, pins)]
    for p, n in ins:
        lines.append(f"  input {p}, {n};")
    for p, n in outs:
        lines.append(f"  output {p}, {n};")
    if outs:
        ok = " & ".join(f"(({p} ^ {n}) === 1'b1)" for p, n in ins) or "1'b1"
        lines.append(f"  wire valid = {ok};")
        lines.append(f"  wire f = {_sop(ins, c['logic'])};")
        (zp, zn), = outs
        lines.append(f"  assign {zp} = valid ? f : 1'bx;")
        lines.append(f"  assign {zn} = valid ? ~f : 1'bx;")
        rise, fall = delays_ps["rise"], delays_ps["fall"]
        lines.append("  specify")
        lines.append(f"    specparam t_rise = {rise:.1f}, t_fall = {fall:.1f};")
        for p, n in ins:
            for i in (p, n):
                for o in (zp, zn):
                    lines.append(f"    ({i} *> {o}) = (t_rise, t_fall);")
        lines.append("  endspecify")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def latch_module(name, delays_ps):
    """A level-sensitive latch: the state follows the data function while
    the clock pair is 1 and holds while it is 0. A clock pair that is not
    complementary makes the outputs x (and, as it cannot be 1, never writes
    the state); a bad data pair while transparent writes x into the state.
    A bad data pair while holding changes nothing: the hold pair does not
    look at the data (cells.py)."""
    c = cells.cell(name)
    ck_p, ck_n = f"{c['clock']}_P", f"{c['clock']}_N"
    data = cells.data_inputs(name)
    (zp, zn), = c["outputs"]
    pins = [p for pair in c["inputs"] + c["outputs"] for p in pair]
    lines = [f"// {name}: {c['function']}", "`timescale 1ps/1fs",
             *_header(name, pins)]
    lines += [f"  input {p}, {n};" for p, n in c["inputs"]]
    lines.append(f"  output {zp}, {zn};")
    lines.append(f"  wire ck_ok = (({ck_p} ^ {ck_n}) === 1'b1);")
    lines.append("  wire d_ok = " + " & ".join(
        f"(({p} ^ {n}) === 1'b1)" for p, n in data) + ";")
    lines.append(f"  wire f = {_sop(data, c['logic'])};")
    lines.append("  // Power-up state 0: the model starts in the all-zero lock of an")
    lines.append("  // LFSR, the worst case for a PRBS (its start logic must leave it).")
    lines.append("  reg q = 1'b0;")
    lines.append(f"  always @* if (ck_ok && {ck_p} === 1'b1) q = d_ok ? f : 1'bx;")
    lines.append(f"  assign {zp} = ck_ok ? q : 1'bx;")
    lines.append(f"  assign {zn} = ck_ok ? ~q : 1'bx;")
    d, ck_q = delays_ps["rise"], delays_ps["ck_q"]
    lines.append("  specify")
    lines.append(f"    specparam t_d_z = {d:.1f}, t_ck_z = {ck_q:.1f};")
    for p, n in c["inputs"]:
        t = "t_ck_z" if p == ck_p else "t_d_z"
        for i in (p, n):
            for o in (zp, zn):
                lines.append(f"    ({i} *> {o}) = ({t}, {t});")
    lines.append("  endspecify")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def library(names, delays):
    return "\n".join(module(n, delays.get(n, {})) for n in names)


def pair(net):
    """The (P, N) wires of a net stem; "~stem" is the stem inverted, which
    costs nothing in CML: its P and N swapped."""
    if net.startswith("~"):
        return f"{net[1:]}_N", f"{net[1:]}_P"
    return f"{net}_P", f"{net}_N"


def composition(name, comp):
    """A structural module of our cells (compositions.py; prbs.py), output
    pairs comp["outputs"] (default Z)."""
    stems, outs = comp["inputs"], comp.get("outputs", ["Z"])
    ins = [f"{s}_{pn}" for s in stems for pn in "PN"]
    out_pins = [f"{s}_{pn}" for s in outs for pn in "PN"]
    lines = [f"// {name}: {comp['function']} (composition of our cells)",
             f"module {name} ({', '.join(ins + out_pins)});",
             f"  input {', '.join(ins)};", f"  output {', '.join(out_pins)};"]
    internal = sorted({n.lstrip("~") for _, _, conn in comp["instances"]
                       for n in conn.values()} - set(stems) - set(outs))
    if internal:
        lines.append("  wire " + ", ".join(f"{n}_P, {n}_N" for n in internal) + ";")
    for inst, cell, conn in comp["instances"]:
        ports = ", ".join(f".{k}_{pn}({w})" for k, v in conn.items()
                          for pn, w in zip("PN", pair(v)))
        lines.append(f"  {cell} {inst} ({ports});")
    lines += ["endmodule", ""]
    return "\n".join(lines)
