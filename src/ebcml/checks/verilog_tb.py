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


BAD_PAIRS = (("00", "{p} = 0; {n} = 0;"), ("11", "{p} = 1; {n} = 1;"),
             ("x0", "{p} = 1'bx; {n} = 0;"))


def _check(cond, msg, shown=""):
    """Wait 1 ns (far over any typ delay), then count a failure if cond;
    shown: wires printed after the message."""
    fmt, args = (" %b%b", f", {shown}") if shown else ("", "")
    return (f"    #1000; if ({cond}) begin errors = errors + 1; "
            f"$display(\"FAIL {msg}{fmt}\"{args}); end")


def _end():
    return ["    if (errors == 0) $display(\"PASS\");", "    $finish;", "  end",
            "endmodule", ""]


def latch_tb(name):
    """A testbench for a latch cell: transparent (Z follows the logic of
    every data combination while CK = 1), hold (the value at the falling
    clock edge stays while the data go through every combination and while
    a data pair is bad: the hold pair does not look at the data), x on a
    non-complementary clock pair (always) and data pair (while
    transparent), and valid again once the pairs are."""
    c = cells.cell(name)
    data = cells.data_inputs(name)
    ckp, ckn = f"{c['clock']}_P", f"{c['clock']}_N"
    (zp, zn), = c["outputs"]
    regs = [p for pair in c["inputs"] for p in pair]
    lines = ["`timescale 1ps/1fs", "module tb;", f"  reg {', '.join(regs)};",
             f"  wire {zp}, {zn}; integer errors = 0;",
             f"  {name} dut ({', '.join(f'.{p}({p})' for p in regs + [zp, zn])});",
             "  initial begin"]

    def put(values):
        return " ".join(f"{p} = {v}; {n} = {1 - v};" for (p, n), v in zip(data, values))

    def want(values, text):
        w = int(bool(c["logic"](*map(bool, values))))
        return _check(f"{zp} !== {w} || {zn} !== {1 - w}", text, f"{zp}, {zn}")

    is_x = f"{zp} !== 1'bx || {zn} !== 1'bx"
    combos = list(itertools.product((0, 1), repeat=len(data)))
    transparent, hold = f"{ckp} = 1; {ckn} = 0;", f"{ckp} = 0; {ckn} = 1;"
    lines.append(f"    {transparent}")
    for values in combos:
        lines.append(f"    {put(values)}")
        lines.append(want(values, f"transparent {values}"))
    for held in combos:
        lines.append(f"    {transparent} {put(held)}")
        lines.append(f"    #1000; {hold}")
        for values in combos:
            lines.append(f"    {put(values)}")
            lines.append(want(held, f"hold {held} under {values}"))
        for p, n in data:
            lines.append(f"    {p} = 1; {n} = 1;")
            lines.append(want(held, f"hold {held} under bad {p}"))
            lines.append(f"    {put(held)}")
    last = combos[-1]
    for label, bad in BAD_PAIRS:
        lines.append(f"    {transparent} {put(last)} #1000; {bad.format(p=ckp, n=ckn)}")
        lines.append(_check(is_x, f"no x on clock pair {label}"))
        lines.append(f"    {transparent}")
        lines.append(want(last, f"not valid again after clock pair {label}"))
    for p, n in data:
        for label, bad in BAD_PAIRS:
            lines.append(f"    {bad.format(p=p, n=n)}")
            lines.append(_check(is_x, f"no x on {p}/{n} {label} while transparent"))
            lines.append(f"    {put(last)}")
            lines.append(want(last, f"not valid again after {p}/{n} {label}"))
    return "\n".join(lines + _end())


def div2_tb(name, edges=8):
    """A testbench for a divide-by-2 composition (CK in, Z out): after the
    k-th rising clock edge Z is k mod 2 (the latches power up at 0), and a
    falling edge leaves Z alone."""
    lines = ["`timescale 1ps/1fs", "module tb;", "  reg CK_P, CK_N;",
             "  wire Z_P, Z_N; integer errors = 0;",
             f"  {name} dut (.CK_P(CK_P), .CK_N(CK_N), .Z_P(Z_P), .Z_N(Z_N));",
             "  initial begin", "    CK_P = 0; CK_N = 1; #1000;"]
    for k in range(1, edges + 1):
        w = k % 2
        for edge, level in (("rising", "CK_P = 1; CK_N = 0;"),
                            ("falling", "CK_P = 0; CK_N = 1;")):
            lines.append(f"    {level}")
            lines.append(_check(f"Z_P !== {w} || Z_N !== {1 - w}",
                                f"after {edge} edge {k}", "Z_P, Z_N"))
    return "\n".join(lines + _end())


def testbench(name):
    """The testbench that fits a cell or composition."""
    if name in COMPOSITIONS:
        return div2_tb(name) if COMPOSITIONS[name].get("sequential") else truth_table_tb(name)
    return latch_tb(name) if cells.cell(name).get("clock") else truth_table_tb(name)


class NotBuilt(RuntimeError):
    """Icarus did not compile the models with the testbench (its errors)."""


def run(workdir, model_text, name, tb_text=None):
    """Compile model + testbench (by default testbench(name)) with Icarus
    and return what vvp printed; NotBuilt with the compiler's errors."""
    import shutil
    import subprocess
    if not shutil.which("iverilog"):
        raise RuntimeError("iverilog not on PATH")
    (workdir / "lib.v").write_text(model_text)
    (workdir / "tb.v").write_text(tb_text or testbench(name))
    exe = workdir / "sim"
    r = subprocess.run(["iverilog", "-gspecify", "-o", str(exe), str(workdir / "lib.v"),
                        str(workdir / "tb.v")], capture_output=True, text=True)
    if r.returncode:
        errors = [ln.split("error:", 1)[1].strip() for ln in (r.stdout + r.stderr).splitlines()
                  if "error:" in ln]
        raise NotBuilt("; ".join(errors) or r.stderr.strip())
    return subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True).stdout


def prbs_tb(name, half_ps, n_half, start=1):
    """A clock testbench for the PRBS generator (CK, START in; Z, TRIG
    out): CK = 1 in the even half periods from time 0, START held at start,
    Z and TRIG printed once per bit (half period), 90 % into it, after
    everything has settled (the caller picks half_ps for that)."""
    sample = int(0.9 * half_ps)
    return "\n".join([
        "`timescale 1ps/1fs", "module tb;", "  reg CK_P, CK_N, START_P, START_N;",
        "  wire Z_P, Z_N, TRIG_P, TRIG_N; integer k;",
        f"  {name} dut (.CK_P(CK_P), .CK_N(CK_N), .START_P(START_P), "
        ".START_N(START_N), .Z_P(Z_P), .Z_N(Z_N), .TRIG_P(TRIG_P), .TRIG_N(TRIG_N));",
        "  initial begin",
        f"    START_P = {start}; START_N = {1 - start};",
        f"    for (k = 0; k < {n_half}; k = k + 1) begin",
        "      CK_P = (k % 2 == 0); CK_N = (k % 2 != 0);",
        f"      #{sample}; $display(\"S %b%b %b%b\", Z_P, Z_N, TRIG_P, TRIG_N);",
        f"      #{half_ps - sample};",
        "    end", "    $finish;", "  end", "endmodule", ""])
