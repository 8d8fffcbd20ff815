"""The tables of reports/liberty_tables.json: the NLDM tables of every arc
(delay.measure) and, for the latches, their clock tables (latch_timing);
the "support" section holds what the support cells' Liberty needs beyond
the datasheet: the termination's pin capacitance (measure_support)."""
import json
import math

from .. import cells, tech
from . import bench, delay, latch_timing, sim

TERM = "ebcml_term"


def measure(netlists, names=None, corners=None, quiet=False):
    """The table dict (JSON content) for `names` at `corners`, with the
    support section (a few seconds: one extraction, an AC run a corner)."""
    names = list(names or cells.lib_cells())
    corners = list(corners or tech.CORNERS)
    data = delay.measure(netlists, names, corners, quiet)
    latches = [n for n in names if cells.clock_index(n) is not None]
    if latches:
        data["constraint_transitions_ps"] = list(
            tech.LATCH_CONSTRAINT_TRANSITIONS_PS)
        clocked = latch_timing.measure(netlists, latches, corners, quiet)
        for n in latches:
            for c in corners:
                data["cells"][n]["corners"][c]["clock"] = clocked[n][c]
    data["support"] = measure_support(corners)
    return data


def term_cap_ff(corner, c_text):
    """{pin: fF} of the termination's A_P and A_N at a corner: the imaginary
    part of the pin's admittance / omega in an AC run of the C-only
    extracted cell with the kit's rppd model. The pair is driven
    differentially (A_N in antiphase), as every input pair of the library
    is, so the A_P-A_N coupling counts twice (Miller), like the logic
    cells' input capacitance; both pins sit at the middle of the swing.
    C-only: the pin capacitance is all the capacitance on the net (with RC,
    the part behind the contact resistance looked ~2 % smaller)."""
    text, ports = bench.cell_netlist(TERM, c_text)
    v, swing = sim.vdd(corner), cells.swing(TERM)
    mid = v - swing / 2
    omega = 2 * math.pi * tech.TERM_CAP_FREQ_HZ
    body = "\n".join([
        f"Vvdd vdd 0 {v}", f"Vap ap 0 dc {mid} ac 1 0",
        f"Van an 0 dc {mid} ac 1 180",
        # VBN only passes through the cell (no device on it): AC ground.
        sim.instance("term", TERM, ports, {"A_P": "ap", "A_N": "an",
                                           "VBN": "0", "VDD": "vdd",
                                           "VSS": "0"})])
    # current into the pin / its AC voltage (A_N's is -1)
    ctl = (f"ac lin 1 {tech.TERM_CAP_FREQ_HZ} {tech.TERM_CAP_FREQ_HZ}\n"
           + sim.echo("A_P", f"imag(-i(vap))/{omega}")
           + sim.echo("A_N", f"imag(i(van))/{omega}"))
    res, _ = sim.run(sim.deck(corner, body, ctl, [text], "term cap"),
                     f"termcap-{corner}")
    return {pin: round(res[pin] * 1e15, 4) for pin in ("A_P", "A_N")}


def measure_support(corners=None, c_text=None):
    """The "support" section: {TERM: {"frequency_hz": the AC bench's,
    "input_cap_ff": {corner: {pin: fF}}}}
    from a fresh C-only extraction (or c_text). The bias cell's current and
    VBN and every support cell's area are the datasheet's
    (reports/datasheet.json): the Liberty writer reads them there."""
    from ..checks import extract
    bench.ensure_gds()
    if c_text is None:
        c_text = extract.extract(TERM, rc=False).read_text()
    corners = list(corners or tech.CORNERS)
    caps = sim.parallel({c: (lambda c=c: term_cap_ff(c, c_text))
                         for c in corners})
    return {TERM: {"frequency_hz": tech.TERM_CAP_FREQ_HZ,
                   "input_cap_ff": {c: caps[c] for c in corners}}}


def update_support():
    """Measure the support section only and merge it into the committed
    tables (reports/liberty_tables.json), then rewrite the .lib files: the
    support cells without the whole `python -m ebcml liberty` run."""
    from ..views import liberty
    from ..views.files import write_text_atomic
    data = json.loads(liberty.JSON_PATH.read_text())
    data["support"] = measure_support()
    write_text_atomic(liberty.JSON_PATH, json.dumps(data, indent=1) + "\n")
    return liberty.write_libs(data)
