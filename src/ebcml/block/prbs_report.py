"""python -m ebcml.block.prbs_report: the PRBS7 demonstrator through the
whole block flow (place, route, merge, kit DRC, kit LVS) and OpenSTA with
the differential clock at the demonstrator's clock rate (the highest typ
clock at which the extracted demonstrator matches the model in ngspice,
reports/prbs7_spice.json). Writes reports/prbs7_block.md and, if signed off,
docs/img/prbs7_block.png."""
import json
import re
import sys

from .. import prbs, tech
from . import flow, picture

REPORT = tech.REPO / "reports" / "prbs7_block.md"
PNG = tech.REPO / "docs" / "img" / "prbs7_block.png"
SPICE_JSON = tech.REPO / "reports" / "prbs7_spice.json"


def clock_period_ns():
    """Period (ns) of the demonstrator's highest matching typ clock."""
    hz = json.loads(SPICE_JSON.read_text())["max_clock_hz"]["typ"]
    if not hz:
        raise ValueError(f"{SPICE_JSON}: no passing typ clock")
    return round(1e9 / hz, 4)


def paths(report_text, n=2):
    """The first n path reports (max then min) of an OpenSTA report, as
    text blocks from 'Startpoint' to 'slack'."""
    blocks = re.findall(r"(Startpoint:.*?slack \([A-Z]+\))", report_text, re.S)
    return blocks[:n]


def markdown(r):
    s = r["sta"]
    ghz = 1 / s["period_ns"]
    L = ["# PRBS7 demonstrator: routed block and static timing", "",
         "Written by `make prbs-block` (src/ebcml/block/prbs_report.py): the",
         "block flow on the structural netlist of src/ebcml/prbs.py, then",
         "OpenSTA with lib/ebcml_typ.lib and the differential clock (CK_P,",
         "and CK_N half a period later) propagated through the clock buffers.",
         f"Clock: {s['period_ns']} ns ({ghz:.3f} GHz), the highest typ clock at",
         "which the extracted demonstrator matches the model in ngspice",
         "(reports/prbs7_spice.json). The trigger dividers are clocked by the",
         "data output, not by CK: their paths are not constrained here.", "",
         "```", flow.summary(r), "```", "",
         "## Worst paths (setup, then hold)", ""]
    for p in paths(s["report"].read_text()):
        L += ["```", p.strip(), "```", ""]
    return "\n".join(L)


def main():
    verilog = tech.BUILD / "prbs7" / f"{prbs.NAME}.v"
    verilog.parent.mkdir(parents=True, exist_ok=True)
    verilog.write_text(prbs.verilog_text())
    r = flow.run(verilog, prbs.NAME, clock=("CK", clock_period_ns()))
    print(flow.summary(r))
    ok = r["route_violations"] == 0 and not r["drc"] and not r["lvs"]
    tmp = REPORT.with_name(REPORT.name + ".tmp")
    tmp.write_text(markdown(r))
    tmp.replace(REPORT)
    if ok:
        picture.render(r["gds"], PNG)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
