"""OpenSTA on the routed netlist with our Liberty. Differential pins are
plain pins. Clocks:
- clock_ports given (a top-level pair, e.g. ("CK_P", "CK_N")): the
  differential clock, one clock on the P port and its complement on the N
  port (same period, half a period later), propagated through the clock
  buffers (their Liberty arcs: Z_P follows A_P and falls with A_N). The latches' CK_P pins see both; a
  latch wired to the swapped pair is thus clocked by the complement.
- else no clock: paths are reported unconstrained."""
import re
import subprocess
from pathlib import Path

from . import pnr


def script(verilog, top, instances, period_ns, clock_ports=None, sdc=()):
    lines = [f"read_liberty {pnr.LIBERTY}", f"read_verilog {verilog}",
             f"link_design {top}"]
    if clock_ports:
        t = period_ns
        p, n = clock_ports
        lines += [f"create_clock -name ck -period {t} [get_ports {p}]",
                  f"create_clock -name ck_n -period {t} -waveform "
                  f"{{{t / 2} {t}}} [get_ports {n}]",
                  "set_propagated_clock [all_clocks]", *sdc,
                  "report_checks -path_delay max -digits 3",
                  "report_checks -path_delay min -digits 3",
                  "report_worst_slack -max -digits 3",
                  "report_worst_slack -min -digits 3",
                  "report_check_types -min_pulse_width -digits 3"]
    # the worst path from the primary inputs (into a latch D pin, or to an
    # output): the last report, read for arrival_ns
    lines.append("report_checks -unconstrained -from [all_inputs -no_clocks] -digits 3")
    return "\n".join(lines) + "\n"


def run(verilog, top, instances, out_dir, period_ns=0.2, clock_ports=None,
        sdc=(), name="sta"):
    """Returns {"arrival_ns": worst unconstrained arrival, "black_boxes":
    masters with no Liberty cell, "report": path}; with clock_ports also
    "setup_slack_ns" and "hold_slack_ns" (worst) and "period_ns". sdc: more
    constraint lines (after the clocks); files <name>.tcl / <name>.rpt."""
    out = Path(out_dir)
    tcl = out / f"{name}.tcl"
    tcl.write_text(script(Path(verilog).resolve(), top, instances, period_ns,
                          clock_ports, sdc))
    report = out / f"{name}.rpt"
    with open(report, "w") as fh:
        rc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)],
                            stdout=fh, stderr=subprocess.STDOUT, cwd=out).returncode
    text = report.read_text()
    arrivals = re.findall(r"([\d.]+)\s+data arrival time", text)
    if rc != 0 or not arrivals:
        raise pnr.FlowError(f"OpenSTA reported no path (exit {rc}); see {report}")
    # A path through cells without Liberty (black boxes) has no delay at
    # all: that is no timing, not a fast block.
    if float(arrivals[-1]) <= 0:
        raise pnr.FlowError(f"no cell delay on the worst path; see {report}")
    in_liberty = set(re.findall(r"^\s*cell \((\w+)\)", pnr.LIBERTY.read_text(), re.M))
    boxes = sorted({m for m, _ in instances.values()} - in_liberty)
    r = {"arrival_ns": float(arrivals[-1]), "black_boxes": boxes, "report": report}
    if clock_ports:
        slacks = dict(re.findall(r"^worst slack (max|min) (-?[\d.]+)", text, re.M))
        if set(slacks) != {"max", "min"}:
            raise pnr.FlowError(f"OpenSTA reported no worst slack; see {report}")
        r.update(setup_slack_ns=float(slacks["max"]),
                 hold_slack_ns=float(slacks["min"]), period_ns=period_ns)
    return r
