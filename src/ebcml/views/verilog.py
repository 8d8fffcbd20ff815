"""Verilog behavioural models with `specify` paths.

A differential pair is valid only when its two wires are complementary;
otherwise (both 0, both 1, x or z) every output pair goes x. The logic is
written as a sum of products of the P inputs from the cell's truth table,
so every logic cell of cells.py gets its model from the same code.
"""
from itertools import product

from .. import cells


def _sop(inputs, logic):
    terms = []
    for values in product((0, 1), repeat=len(inputs)):
        if logic(*map(bool, values)):
            terms.append(" & ".join(
                (p if v else f"~{p}") for (p, _), v in zip(inputs, values)) or "1'b1")
    return " | ".join(f"({t})" for t in terms) if terms else "1'b0"


def module(name, delays_ps):
    """delays_ps: {"rise": ps, "fall": ps} at typ from our own ngspice runs."""
    c = cells.cell(name)
    ins, outs = c["inputs"], c["outputs"]
    pins = [p for pair in ins + outs for p in pair]
    lines = [f"// {name}: {c['function']}", "`timescale 1ps/1fs",
             f"module {name} ({', '.join(pins)});"]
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


def library(names, delays):
    return "\n".join(module(n, delays.get(n, {})) for n in names)


def composition(name, comp):
    """A structural module of our cells (compositions.py)."""
    stems = comp["inputs"]
    pins = [f"{s}_{pn}" for s in stems for pn in "PN"] + ["Z_P", "Z_N"]
    lines = [f"// {name}: {comp['function']} (composition of our cells)",
             f"module {name} ({', '.join(pins)});",
             f"  input {', '.join(pins[:-2])};", "  output Z_P, Z_N;"]
    internal = sorted({n for _, _, conn in comp["instances"] for n in conn.values()}
                      - set(stems) - {"Z"})
    if internal:
        lines.append("  wire " + ", ".join(f"{n}_P, {n}_N" for n in internal) + ";")
    for inst, cell, conn in comp["instances"]:
        ports = ", ".join(f".{k}_{pn}({v}_{pn})" for k, v in conn.items() for pn in "PN")
        lines.append(f"  {cell} {inst} ({ports});")
    lines += ["endmodule", ""]
    return "\n".join(lines)
