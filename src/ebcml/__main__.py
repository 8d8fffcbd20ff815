"""python -m ebcml COMMAND: the library's flows.

  build        draw every cell (build/gds) and write every view (LEF,
               Verilog, Liberty, datasheet and comparison pages, headroom
               report) into build/views/; the committed files stay as they are
  update-views the same, then write each view over the committed one (lib/,
               docs/, reports/): after a change of a writer, a cell or a
               committed JSON
  datasheet    simulate the extracted cells: reports/datasheet.json,
               docs/datasheet.md (--markdown-only: re-write the page from the
               committed JSON), the README table, docs/comparison.md,
               reports/headroom.md
  liberty      NLDM tables of every arc at typ/slow/fast from the extracted
               cells (reports/liberty_tables.json), then lib/ebcml_<corner>.lib
  (datasheet and liberty take --cells A,B: measure those cells only and
  merge their entries into the committed JSON, e.g. for new cells)
  mc           Monte Carlo offset of every logic cell and latch
               (SAMPLES, default 200; reports/mc.json, reports/mc.md)
  compare      the kit's CMOS cells beside ours (docs/comparison.md)
  prbs-sweep   the PRBS7 demonstrator in ngspice: highest clock at typ and
               slow (reports/prbs7_spice.*, docs/img/prbs7_*.png)
  prbs-eye     the eye at the sweep's highest typ clock (reports/prbs7_eye.json)
  picture      PNG of one built cell (default ebcml_buf_1) into docs/img/"""
import json
import os
import time

from . import cells, tech
from .views import committed
from .views.committed import typ_delays  # noqa: F401  (the Verilog's delays; tests use it)
from .views.files import write_all, write_text_atomic

LEF_PATH = tech.REPO / committed.LEF
VERILOG_PATH = tech.REPO / committed.VERILOG


def build(root=committed.BUILD_DIR):
    """Every cell drawn, every view written under root (build/views/, or
    the repository itself for update-views)."""
    from .layout import build as layout_build
    t = time.time()
    lib, _ = layout_build.build_all()
    paths = committed.write(lib, root)
    where = "the repository" if root == tech.REPO else root.relative_to(tech.REPO)
    print(f"built {len(cells.CELLS)} cells; wrote {len(paths)} views into {where} "
          f"in {time.time() - t:.1f} s")


def picture(cell="ebcml_buf_1", out=None):
    from .views import picture as pic
    out = out or tech.REPO / "docs" / "img" / f"{cell}.png"
    pic.render(cell, out)
    print(f"wrote {out}")


def wrote(outputs):
    for p, b in outputs.items():
        print(f"wrote {p.relative_to(tech.REPO)} ({len(b)} bytes)")


def with_partners(names):
    """The cells and the ones their benches drive and load with."""
    return sorted({m for n in names for m in [n] + [cells.partner(n, r) for r in
                                                     ("buffer", "dlatch", "bias")]})


def datasheet(jobs=None, markdown_only=False, names=None):
    """reports/datasheet.json and docs/datasheet.md with its plots; names:
    measure those cells only, their entries merged into the JSON."""
    from .characterize import bench, figures
    from .views import datasheet as page
    if markdown_only:
        write_text_atomic(page.MD_PATH, committed.datasheet_text())
        print(f"wrote {page.MD_PATH.relative_to(tech.REPO)}")
        return
    t0 = time.time()
    bench.ensure_gds()
    print("extracting (Magic RC) ...", flush=True)
    netlists = bench.extracted_netlists(with_partners(names) if names else None)
    refs = page.reference_figures()
    data, extra = figures.measure(netlists, jobs, names=names)
    run = {"wall_s": round(time.time() - t0), "cores": os.cpu_count()}
    if names:
        # merged: every other cell keeps its committed entry, the page its
        # generating run's time and the waveform of its own run
        data, run = {**figures.load(), **data}, committed.runs().get("datasheet")
        data = {n: data[n] for n in cells.CELLS if n in data}
    outputs = {figures.JSON_PATH: (json.dumps(data, indent=2) + "\n").encode(),
               **({} if names else committed.run_output("datasheet", **run)),
               page.MD_PATH: page.markdown(data, refs, run).encode(),
               page.TAIL_PNG: page.tail_png(data),
               **page.cell_pictures()}
    if extra:
        outputs[page.WAVE_PNG] = page.waveform_png(extra)
    write_all(outputs)
    wrote(outputs)
    print(f"datasheet done in {time.time() - t0:.1f} s")


def headroom():
    """reports/headroom.md: at slow, each family's stacked levels (at its
    buffer's size) and its three-level latches."""
    write_text_atomic(tech.REPO / committed.HEADROOM, committed.headroom_text())


def compare():
    from .characterize import kit_compare
    from .views import comparison
    t0 = time.time()
    res = kit_compare.compute()
    wall = round(time.time() - t0, 1)
    outs = {**comparison.outputs(res, wall), **committed.run_output("comparison", wall_s=wall)}
    write_all(outs)
    wrote(outs)
    print(f"comparison done in {time.time() - t0:.1f} s")


def liberty(names=None):
    """The NLDM tables; names: of those cells only, merged into the JSON."""
    from .characterize import bench, liberty_tables
    from .views import liberty as lib
    t0 = time.time()
    if names and not set(names) & set(cells.lib_cells()):
        # support cells only (bias, term, tap, fill): their section of the
        # tables, seconds instead of the whole run
        for p in liberty_tables.update_support():
            print(f"wrote {p}")
        return
    measured = names or cells.lib_cells()
    print(f"liberty: extracting {len(measured)} cells", flush=True)
    netlists = bench.extracted_netlists(with_partners(measured))
    print(f"[{time.time() - t0:6.1f} s] extracted", flush=True)
    data = liberty_tables.measure(netlists, measured)
    if names:
        old = json.loads(lib.JSON_PATH.read_text())
        merged = {**old["cells"], **data["cells"]}
        data = {**old, **{k: v for k, v in data.items() if k != "cells"},
                "cells": {n: merged[n] for n in cells.lib_cells() if n in merged}}
    write_text_atomic(lib.JSON_PATH, json.dumps(data, indent=1) + "\n")
    for p in lib.write_libs(data):
        print(f"wrote {p}")
    print(f"liberty: {time.time() - t0:.1f} s total", flush=True)


def mc(samples):
    """Every logic cell and latch, `samples` samples, in parallel; writes
    reports/mc.json and reports/mc.md (both or neither); exit 1 after
    writing if a check fails."""
    from .characterize import composed, montecarlo, sim
    from .views import mc as report
    t0 = time.time()
    names = cells.logic_cells() + cells.latch_cells()
    workers = sim.workers()
    print(f"extracting {len(names)} cells (Magic RC) ...", flush=True)
    netlists = composed.extracted(names)
    results = montecarlo.run_cells(netlists, samples, workers=workers,
                                   progress=lambda m: print(m, flush=True))
    wall = time.time() - t0
    write_all({montecarlo.JSON_PATH: (json.dumps(montecarlo.to_json(results), indent=2)
                                      + "\n").encode(),
               montecarlo.MD_PATH: report.markdown(results, wall, samples, workers).encode()})
    bad = []
    for name, r in results.items():
        for pair, s in r["pairs"].items():
            print(f"{name} {pair}: sigma {s['sigma_mv']:.2f} mV, mean "
                  f"{s['mean_mv']:+.2f} mV, swing {s['swing_v'] * 1e3:.0f} "
                  f"mV, margin {s['margin']:.2f}")
            bad += [f"{name} {pair}: {e}" for e in s["errors"]]
    print(f"wrote {montecarlo.JSON_PATH.relative_to(tech.REPO)}, "
          f"{montecarlo.MD_PATH.relative_to(tech.REPO)}; {wall:.1f} s")
    if bad:
        print("\n".join(bad))
        return 1
    return 0


def prbs_sweep():
    from .characterize import demonstrator as demo
    from .views import prbs7
    result = demo.sweep()
    prbs7.write_report(result)
    if "typ" in result["waves"]:
        f = result["max_hz"]["typ"]
        prbs7.plot_wave(result["waves"]["typ"], f, demo.IMG / "prbs7_wave.png")
        prbs7.plot_eye(result["waves"]["typ"], f, demo.IMG / "prbs7_eye.png", "typ")
    print(f"wrote {demo.REPORT}, {demo.REPORT_JSON}")


def prbs_eye():
    from .characterize import demonstrator as demo
    from .views import prbs7
    out, wave = demo.eye_top()
    prbs7.plot_eye(wave, out["f_clk"], demo.IMG / demo.EYE_TOP_PNG, out["corner"],
                   note=f", Z {demo._verdict(out['z_ok'])}")
    write_text_atomic(demo.EYE_JSON, json.dumps(out, indent=1) + "\n")
    print(f"{out['corner']} {out['f_clk'] / 1e9:.3f} GHz: Z "
          f"{demo._verdict(out['z_ok'])}; wrote {demo.EYE_JSON}, {demo.IMG / demo.EYE_TOP_PNG}")


COMMANDS = ["build", "update-views", "datasheet", "liberty", "mc", "compare", "prbs-sweep", "prbs-eye", "picture"]


def main(argv):
    from . import cli
    ap = cli.parser("python -m ebcml", __doc__)
    ap.add_argument("command", choices=COMMANDS)
    ap.add_argument("arg", nargs="?", help="picture: the cell; mc: the samples")
    ap.add_argument("--markdown-only", action="store_true", help="datasheet only")
    ap.add_argument("--jobs", type=int, help="datasheet: parallel ngspice runs")
    ap.add_argument("--cells", help="datasheet, liberty: only these cells (A,B), "
                                    "merged into the committed JSON")
    args = ap.parse_args(argv)
    names = None
    if args.cells:
        if args.command not in ("datasheet", "liberty"):
            raise cli.Usage("--cells goes with datasheet and liberty")
        names = args.cells.split(",")
        for n in names:
            cells.cell(n)                   # an unknown cell: one line
    if args.arg and args.command not in ("picture", "mc"):
        raise cli.Usage(f"{args.command} takes no argument (got {args.arg!r}): "
                        "it works on every cell")
    if (args.markdown_only or args.jobs) and args.command != "datasheet":
        raise cli.Usage("--markdown-only and --jobs go with datasheet")
    if args.command == "build":
        build()
    elif args.command == "update-views":
        build(tech.REPO)
    elif args.command == "datasheet":
        from .views import readme_table
        datasheet(args.jobs, args.markdown_only, names)
        if not args.markdown_only:
            readme_table.update()
            compare()
            headroom()
    elif args.command == "liberty":
        liberty(names)
    elif args.command == "mc":
        if args.arg is not None and not args.arg.isdigit():
            raise cli.Usage(f"mc takes a number of samples (got {args.arg!r})")
        rc = mc(int(args.arg or tech.MC_SAMPLES))
        if not rc:
            datasheet(markdown_only=True)   # the page shows the MC figures
        return rc
    elif args.command == "compare":
        compare()
    elif args.command == "prbs-sweep":
        prbs_sweep()
    elif args.command == "prbs-eye":
        prbs_eye()
    else:
        cells.cell(args.arg or "ebcml_buf_1")     # an unknown cell: one line
        picture(*filter(None, [args.arg]))


if __name__ == "__main__":
    from .cli import run
    run("python -m ebcml", main)
