"""Every committed view, regenerated from the layout and the committed
measurements: the LEF, the Verilog models, the Liberty of each corner (from
reports/liberty_tables.json), the datasheet and comparison pages (from
their JSON), the headroom report (a few DC runs of the hand CDL at slow)
and the fast cells' wiring report (their C-only extraction).

`make` writes them into build/views/ (same relative paths as in the repo);
`make test` compares the committed files with such a regeneration byte by
byte and never writes the committed ones; `make update-views` does."""
import hashlib
import json

from .. import cells, tech
from .files import write_all

BUILD_DIR = tech.BUILD / "views"
LEF = f"lib/{tech.LIB_NAME}.lef"
VERILOG = f"lib/{tech.LIB_NAME}.v"
LIBERTY = tuple(f"lib/{tech.LIB_NAME}_{c}.lib" for c in tech.CORNERS)
DATASHEET = "docs/datasheet.md"
COMPARISON = "docs/comparison.md"
HEADROOM = "reports/headroom.md"
WIRING = "reports/wiring.md"
VIEWS = (LEF, VERILOG, *LIBERTY, DATASHEET, COMPARISON, HEADROOM, WIRING)
# Where the committed views live: make test must leave them as they are.
COMMITTED_DIRS = ("lib", "docs", "reports")
RUNS_JSON = tech.REPO / "reports" / "runs.json"


def typ_delays():
    """Verilog specify delays: typ FO1 delay of each logic cell and latch
    (D -> Z; a latch also ck_q, CK -> Z) from the committed datasheet
    (reports/datasheet.json, written by `make datasheet` from our own
    ngspice runs on the extracted cells)."""
    from ..characterize import figures
    if not figures.JSON_PATH.exists():
        raise RuntimeError(f"{figures.JSON_PATH} missing: run `make datasheet` first")
    data = figures.load()
    out = {}
    for n in cells.logic_cells() + cells.latch_cells():
        if n not in data:
            raise RuntimeError(f"{figures.JSON_PATH} has no entry for {n}: run `make datasheet`")
        d = data[n]["typ"]["fo1_ps"]
        out[n] = {"rise": d, "fall": d}
        if n in cells.latch_cells():
            # a latch's clock-to-output delay, measured apart from D -> Z
            if "ck_q_ps" not in data[n]["typ"]:
                raise RuntimeError(f"{figures.JSON_PATH}: latch {n} has no typ "
                                   "ck_q_ps (clock to Z): run `make datasheet`")
            out[n]["ck_q"] = data[n]["typ"]["ck_q_ps"]
    return out


def lef_text(layout):
    from . import lef
    return lef.library(layout, list(cells.CELLS))


def verilog_text():
    from ..compositions import COMPOSITIONS
    from . import verilog
    return (verilog.library(list(cells.CELLS), typ_delays()) + "\n" +
            "\n".join(verilog.composition(n, c) for n, c in COMPOSITIONS.items()))


def runs():
    """{"datasheet": {"wall_s", "cores"}, "comparison": {"wall_s"}}: the
    generating runs' times, stated on the pages (reports/runs.json)."""
    return json.loads(RUNS_JSON.read_text()) if RUNS_JSON.exists() else {}


def run_output(page, **fields):
    """{reports/runs.json: bytes} with the generating run of `page`, for
    the writer's write_all beside the page it states."""
    return {RUNS_JSON: (json.dumps({**runs(), page: fields}, indent=1,
                                   sort_keys=True) + "\n").encode()}


def datasheet_text():
    from ..characterize import figures
    from . import datasheet as page
    return page.markdown(figures.load(), page.reference_figures(), runs().get("datasheet"))


def comparison_text():
    from ..characterize import kit_compare
    from . import comparison
    res = json.loads(kit_compare.JSON_PATH.read_text())
    return comparison.markdown(res, runs().get("comparison", {}).get("wall_s"))


def headroom_text():
    """At slow, each family's stacked levels (at its buffer's size) and its
    three-level latches in the transparent state (hand CDL)."""
    from ..characterize import dc
    from . import headroom as report
    families = []
    for drive, roles in cells.FAMILY_CELLS.items():
        units = cells.cell(roles["buffer"])["units"]
        families.append(report.stack_markdown(dc.headroom("slow", drive=drive, units=units))
                        + "".join(report.headroom_markdown(dc.transparent_headroom(n), n)
                                  for n in cells.latch_cells()
                                  if cells.drive(n) == drive and cells.cell(n)["levels"] == 3))
    return "\n".join(families)


def wiring_text():
    """The fast cells' wiring per net (C-only extraction of build/gds)."""
    from . import wiring
    return wiring.markdown(wiring.measure())


def render(layout):
    """{relative path: text} of every view (layout: every cell drawn)."""
    from . import liberty
    tables = json.loads(liberty.JSON_PATH.read_text())
    out = {LEF: lef_text(layout), VERILOG: verilog_text()}
    out.update({rel: liberty.liberty_text(tables, c) for rel, c in zip(LIBERTY, tech.CORNERS)})
    out.update({DATASHEET: datasheet_text(), COMPARISON: comparison_text(),
                HEADROOM: headroom_text(), WIRING: wiring_text()})
    assert set(out) == set(VIEWS)
    return out


def write(layout, root=BUILD_DIR):
    """Every view under root (all or none); returns the paths."""
    outputs = {root / rel: text.encode() for rel, text in render(layout).items()}
    write_all(outputs)
    return list(outputs)


def stale(committed_root, regenerated_root, rels=VIEWS):
    """["<view>: <where it differs>"] of each committed view that is not
    byte for byte its regeneration (or is missing)."""
    out = []
    for rel in rels:
        a, b = committed_root / rel, regenerated_root / rel
        if not a.exists():
            out.append(f"{rel}: not committed")
            continue
        old, new = a.read_bytes(), b.read_bytes()
        if old == new:
            continue
        lo, ln = old.splitlines(), new.splitlines()
        i = next((i for i, (x, y) in enumerate(zip(lo, ln)) if x != y), min(len(lo), len(ln)))
        got = lo[i].decode(errors="replace") if i < len(lo) else "<end of file>"
        want = ln[i].decode(errors="replace") if i < len(ln) else "<end of file>"
        out.append(f"{rel}: line {i + 1} is {got.strip()!r}, the regeneration has "
                   f"{want.strip()!r} (`make update-views` after a real change)")
    return out


def snapshot(root=tech.REPO, dirs=COMMITTED_DIRS):
    """{relative path: sha256} of every file under the committed view dirs."""
    out = {}
    for d in dirs:
        for p in sorted((root / d).rglob("*")):
            if p.is_file():
                out[str(p.relative_to(root))] = hashlib.sha256(p.read_bytes()).hexdigest()
    return out


def written(before, after):
    """Files added, removed or changed between two snapshots."""
    return sorted(k for k in set(before) | set(after) if before.get(k) != after.get(k))
