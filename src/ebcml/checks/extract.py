"""Magic extraction of a cell's GDS to a SPICE netlist, and readers that let a
test compare the result with the hand CDL (ports, devices, parasitics).

What Magic needs (measured with Magic 8.3):
- `gds read` then `load <cell>`; a missing cell is silently created empty by
  `load`, so the script checks the cell list first. No `flatten` needed (one
  cell a GDS, no hierarchy).
- Ports come from the texts on the pin datatype (x/2) only; the x/25 text
  duplicates are ignored for port names.
- Without `ext2spice subcircuit top on` the top cell is written as bare
  devices with no .subckt line (even though the .ext has ports).
- A Tcl error ends the script with exit code 0, so success is decided by a
  sentinel the script prints last, not by the exit code.
"""
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from .. import cells, tech

GDS_DIR = tech.BUILD / "gds"
OUT_DIR = tech.BUILD / "extract"
DONE = "EBCML-EXTRACT-DONE"
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd")
TIMEOUT_S = 120


class ExtractError(RuntimeError):
    pass


# extresist (Magic 8.3.629) moves every coupling capacitor of a net it
# splits to ground on the net's sub-nodes (rnode C = sum of the net's
# couplings), while ext2spice still writes the coupling capacitors of nets
# that keep their name (ports): measured on buf_1 Z_P, 4.01 fF of ground C
# on top of 0.56 fF ground + 4.01 fF coupling. Internal nets it replaces
# (killnode) lose their own ground C and couplings instead. So extresist
# runs on the .ext without its "cap" lines (R network only, rnode C = 0),
# the full .ext is put back, and each killed net is merged (equiv) into one
# of its sub-nodes: every capacitor of the C-only extraction then appears
# exactly once. No diffusion C is involved: the kit's extraction style has
# no diffusion-to-substrate cap; junctions come from as/ad/ps/pd only.
_RC_TCL = r"""set fp [open @CELL@.ext r]; set full [read $fp]; close $fp
set fp [open @CELL@.ext w]
foreach l [split $full "\n"] {if {![string match "cap *" $l]} {puts $fp $l}}
close $fp
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
set fp [open @CELL@.ext w]; puts -nonewline $fp $full; close $fp
set fp [open @CELL@.res.ext r]; set res [split [read $fp] "\n"]; close $fp
set out {}
foreach l $res {
    if {[regexp {^killnode "(.*)"$} $l -> net]} {
        set base [string trimright $net "#!"]
        foreach m $res {
            if {[regexp {^rnode "([^"]+)"} $m -> sub] &&
                [string first "$base." $sub] == 0} {
                set l "equiv \"$net\" \"$sub\""; break
            }
        }
        if {[string match "killnode *" $l]} {error "no sub-node for $net"}
    }
    lappend out $l
}
set fp [open @CELL@.res.ext w]; puts -nonewline $fp [join $out "\n"]; close $fp
ext2spice extresist on"""


def _script(cell, gds, netlist, rc):
    lines = [
        f"gds read {{{gds}}}",
        f"if {{[lsearch -exact [cellname list allcells] {cell}] < 0}} "
        f"{{error \"cell {cell} not in {gds}\"}}",
        f"load {cell}",
        # extresist works on the selected cell ("Couldn't find def
        # corresponding to box" and no .res.ext without this).
        "select top cell",
        "extract style ngspice()",
        "extract all",
    ]
    if rc:
        lines += [_RC_TCL.replace("@CELL@", cell)]
    # No `ext2spice lvs`: it drops the parasitics we want here.
    lines += ["ext2spice cthresh 0", "ext2spice format ngspice",
              "ext2spice subcircuit top on",
              f"ext2spice -o {{{netlist}}}",
              f"puts {DONE}", "quit -noprompt"]
    return "\n".join(lines) + "\n"


def extract(cell, gds=None, rc=True):
    """Extract `cell` from `gds` (default build/gds/<cell>.gds) with Magic.

    rc=True: R and C parasitics (extresist); rc=False: C only. Returns the
    netlist path, build/extract/<cell>/<run>/<cell>.spice, where <run> is
    "rc" or "c", prefixed with the GDS name when `gds` is given (so a planted
    copy never overwrites the real cell's netlist).
    """
    cells.cell(cell)  # raises UnknownCell
    gds = Path(gds) if gds else GDS_DIR / f"{cell}.gds"
    if not gds.is_file():
        raise ExtractError(f"{cell}: GDS not found: {gds}")
    magic = shutil.which("magic")
    if not magic:
        raise ExtractError("magic not found on PATH")
    tech.kit_file(tech.KIT_MAGICRC)

    run = ("rc" if rc else "c") if gds.parent == GDS_DIR and \
        gds.name == f"{cell}.gds" else f"{gds.stem}-{'rc' if rc else 'c'}"
    run_dir = OUT_DIR / cell / run
    run_dir.mkdir(parents=True, exist_ok=True)
    final = run_dir / f"{cell}.spice"
    # Magic works in a private directory per call: two processes extracting
    # the same cell at once (parallel tests, make targets) must not delete
    # each other's files. Only the finished netlist is moved (atomically)
    # to the shared place; a failed run leaves its work dir for reading.
    work = Path(tempfile.mkdtemp(prefix="run-", dir=run_dir))
    part = work / f"{cell}.spice.part"
    script = work / "extract.tcl"
    script.write_text(_script(cell, gds.resolve(), part.name, rc))
    log = work / "magic.log"
    try:
        proc = subprocess.run(
            [magic, "-dnull", "-noconsole", "-rcfile", str(tech.KIT_MAGICRC),
             script.name], cwd=work, stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
            timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"{cell}: magic timed out after {TIMEOUT_S} s "
                           f"(run dir {work})") from None
    log.write_text(proc.stdout)
    tail = "\n".join(proc.stdout.splitlines()[-15:])
    if proc.returncode != 0 or DONE not in proc.stdout:
        errors = [l for l in proc.stdout.splitlines() if "Error" in l]
        raise ExtractError(f"{cell}: magic failed (exit {proc.returncode}): "
                           f"{'; '.join(errors) or 'no error line'}; "
                           f"log {log}:\n{tail}")
    # extresist can fail quietly (message only, script goes on): then the
    # netlist would be C-only under an RC name.
    if rc and not (work / f"{cell}.res.ext").is_file():
        raise ExtractError(f"{cell}: extresist wrote no {cell}.res.ext "
                           f"(log {log}):\n{tail}")
    text = part.read_text() if part.is_file() else ""
    try:
        subckt_ports(text, cell)
    except LookupError:
        raise ExtractError(f"{cell}: no .subckt {cell} in magic's output "
                           f"(log {log}):\n{tail}") from None
    os.replace(part, final)
    shutil.copy(log, run_dir / "magic.log")
    shutil.rmtree(work, ignore_errors=True)
    return final


# --------------------------------------------------------------------------
# Netlist readers (work on both Magic output and the hand CDL)

def _lines(text):
    """Logical lines: '+' continuations joined, comments dropped."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+") and out:
            out[-1] += " " + s[1:]
        elif s and not s.startswith("*"):
            out.append(s)
    # Magic appends "$ **FLOATING" comments to some capacitors.
    return [l.split("$")[0].split() for l in out]


def subckt_ports(netlist_text, name):
    """Port names of `.subckt name` in their order; LookupError if absent."""
    for tok in _lines(netlist_text):
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == name:
            return [t for t in tok[2:] if "=" not in t]
    raise LookupError(f"no .subckt {name}")


_SI = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
       "meg": 1e6}


def _um(value):
    """SPICE number with an SI suffix (metres) -> um, rounded so that the
    same drawn size from two tools compares equal."""
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", value.lower())
    if not m:
        raise ValueError(f"not a number: {value!r}")
    return round(float(m.group(1)) * _SI.get(m.group(2), 1.0) * 1e6, 6)


def _net(node):
    """Magic's RC sub-node 'VSS.t12' / 'VSS.n3' belongs to net 'VSS'; an
    unnamed net's trailing '#' (a_1392_1122#) is dropped too."""
    return re.sub(r"\.[tn]\d+$", "", node).rstrip("#")


def device_summary(netlist_text):
    """Counts of sg13_lv_nmos, sg13_lv_pmos and rppd devices.

    {"nmos": {"count": n, "w_by_l": {l: total W}}, "pmos": the same,
     "rppd": {"count": n, "by_wl": {(w, l): count}, "body_nets": [...]}}
    Lengths in um; m= multiplies. The rppd body is its third terminal
    (Magic may leave it on its own node; sims add `.option rshunt=1e12`).
    """
    nmos = {"count": 0, "w_by_l": {}}
    pmos = {"count": 0, "w_by_l": {}}
    rppd = {"count": 0, "by_wl": {}, "body_nets": []}
    for tok in _lines(netlist_text):
        if tok[0][0].upper() not in "XMR":
            continue
        model = next((t for t in tok[1:] if t in MODELS), None)
        if model is None:
            continue
        nodes = tok[1:tok.index(model)]
        par = dict(t.split("=", 1) for t in tok if "=" in t)
        mult = int(float(par.get("m", "1")))
        w, l = _um(par["w"]), _um(par["l"])
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            mos = nmos if model == "sg13_lv_nmos" else pmos
            mos["count"] += mult
            mos["w_by_l"][l] = round(mos["w_by_l"].get(l, 0.0) + w * mult, 6)
        else:
            rppd["count"] += mult
            rppd["by_wl"][(w, l)] = rppd["by_wl"].get((w, l), 0) + mult
            rppd["body_nets"] += [_net(nodes[2]) if len(nodes) > 2
                                  else None] * mult
    return {"nmos": nmos, "pmos": pmos, "rppd": rppd}


def port_mismatches(cell, ports):
    """Differences between extracted port names and cells.pins(cell) (order
    is not compared: Magic orders ports by its own index). Empty = equal."""
    want, got = set(cells.pins(cell)), set(ports)
    out = []
    if want - got:
        out.append(f"{cell}: pins missing from extracted ports: "
                   f"{sorted(want - got)}")
    if got - want:
        out.append(f"{cell}: extracted ports that are no pin: "
                   f"{sorted(got - want)}")
    return out


def device_mismatches(extracted, reference):
    """Differences between two device summaries that matter for LVS-like
    equality: same rppd (w, l) multiset, same total nmos (and pmos) W per l. The
    finger count and body nets are not compared. Empty list = equal."""
    out = []
    a, b = extracted["rppd"]["by_wl"], reference["rppd"]["by_wl"]
    if a != b:
        out.append(f"rppd (w, l): count extracted {a} != reference {b}")
    for kind in ("nmos", "pmos"):
        a, b = extracted[kind]["w_by_l"], reference[kind]["w_by_l"]
        if a != b:
            out.append(f"{kind} total W by l: extracted {a} != reference {b}")
    return out


def capacitance_by_net_pair(netlist_text):
    """{(net a, net b): fF} of the plain capacitors, extresist's sub-nodes
    (<net>.t3, <net>.n2) folded into their net: the RC netlist must give
    what the C-only one gives (nothing counted twice, nothing lost)."""
    out = {}
    for tok in _lines(netlist_text):
        if tok[0][0].upper() != "C" or any(t in MODELS for t in tok):
            continue
        m = re.fullmatch(r"([0-9.eE+-]+)([fpan]?)", tok[3].lower())
        a, b = sorted(_net(n) for n in tok[1:3])
        if a != b:
            out[a, b] = out.get((a, b), 0.0) + float(m.group(1)) * _SI.get(m.group(2), 1.0) * 1e15
    return out


def capacitance_faults(rc_text, c_text, tol_ff=0.001):
    """Net pairs whose RC capacitance is not the C-only one."""
    rc, c = capacitance_by_net_pair(rc_text), capacitance_by_net_pair(c_text)
    return [f"{a}-{b}: RC {rc.get((a, b), 0):.3f} fF, C-only {c.get((a, b), 0):.3f} fF"
            for a, b in sorted(set(rc) | set(c))
            if abs(rc.get((a, b), 0) - c.get((a, b), 0)) > tol_ff]


def node_wiring_ff(name, c_text):
    """Capacitance (fF) on each output net and on each switching pair's
    common source node of a CML cell, from its C-only extraction: wiring
    and poly, no junctions (the kit's extraction style has no diffusion
    capacitance; the model adds it from as/ad). A pair's source node is the
    terminal its P-gate and N-gate fingers share (the hold pair's gates are
    Z_P/Z_N)."""
    caps = capacitance_by_net_pair(c_text)

    def on(net):
        return sum(v for k, v in caps.items() if net in k)
    terms = {}
    for tok in _lines(c_text):
        if tok[0][0].upper() in "XM" and "sg13_lv_nmos" in tok:
            d, g, src = (_net(n) for n in tok[1:4])
            terms.setdefault(g, set()).update((d, src))
    out = {"Z_P": on("Z_P"), "Z_N": on("Z_N")}
    for pin in dict.fromkeys(b[0] for b in cells.cell(name).get("blocks", [])):
        shared = terms.get(f"{pin}_P", set()) & terms.get(f"{pin}_N", set())
        for net in sorted(shared - {"Z_P", "Z_N"}):
            out[f"source of {pin} ({net})"] = on(net)
    return out


def parasitic_counts(netlist_text):
    """Number of plain C and R elements (no device model on the line)."""
    counts = {"C": 0, "R": 0}
    for tok in _lines(netlist_text):
        kind = tok[0][0].upper()
        if kind in counts and not any(t in MODELS for t in tok):
            counts[kind] += 1
    return counts
