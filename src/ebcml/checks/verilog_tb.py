"""Icarus testbenches for the Verilog models."""
import itertools

from .. import cells
from ..compositions import COMPOSITIONS


def truth_table_tb(name):
    """A testbench for a cell or a composition: every valid input
    combination checked against the truth table, then each pair made
    non-complementary (00, 11, x): the outputs must go x."""
    if name in COMPOSITIONS:
        comp = COMPOSITIONS[name]
        ins = [(f"{s}_P", f"{s}_N") for s in comp["inputs"]]
        zp, zn = "Z_P", "Z_N"
        logic = comp["logic"]
    else:
        c = cells.cell(name)
        ins, (zp, zn) = c["inputs"], c["outputs"][0]
        logic = c["logic"]
    regs = [p for pair in ins for p in pair]
    lines = ["`timescale 1ps/1fs", "module tb;", f"  reg {', '.join(regs)};",
             f"  wire {zp}, {zn}; integer errors = 0;",
             f"  {name} dut ({', '.join(f'.{p}({p})' for p in regs + [zp, zn])});",
             "  initial begin"]
    for values in itertools.product((0, 1), repeat=len(ins)):
        want = int(bool(logic(*map(bool, values))))
        for (p, n), v in zip(ins, values):
            lines.append(f"    {p} = {v}; {n} = {1 - v};")
        lines.append(f"    #1000; if ({zp} !== {want} || {zn} !== {1 - want}) begin "
                     f"errors = errors + 1; $display(\"FAIL {values} %b%b\", {zp}, {zn}); end")
    for (p, n) in ins:
        for bad in ("0; {n} = 0", "1; {n} = 1", "1'bx; {n} = 0"):
            lines.append(f"    {p} = {bad.format(n=n)};")
            lines.append(f"    #1000; if ({zp} !== 1'bx || {zn} !== 1'bx) begin "
                         f"errors = errors + 1; $display(\"FAIL no x on {p} {bad[:4]}\"); end")
            lines.append(f"    {p} = 1; {n} = 0;")
    lines += ["    if (errors == 0) $display(\"PASS\");", "    $finish;", "  end",
              "endmodule", ""]
    return "\n".join(lines)


def run(workdir, model_text, name):
    """Compile model + testbench with Icarus and return what vvp printed."""
    import shutil
    import subprocess
    if not shutil.which("iverilog"):
        raise RuntimeError("iverilog not on PATH")
    (workdir / "lib.v").write_text(model_text)
    (workdir / "tb.v").write_text(truth_table_tb(name))
    exe = workdir / "sim"
    subprocess.run(["iverilog", "-gspecify", "-o", str(exe), str(workdir / "lib.v"),
                    str(workdir / "tb.v")], check=True)
    return subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True).stdout
