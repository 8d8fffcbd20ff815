"""Is a cell there in every view? One checker for every "the cell exists"
test (tests/test_release.py: the ECL gate set, the mission's hard cells,
the CML/CMOS converters; tests/test_views_present.py holds its planted
twins).

The views of a cell `name`:

- layout: an entry of cells.CELLS whose family the layout build draws
  (layout/build.GENERATORS);
- cdl: the hand CDL cdl/<name>.cdl holding `.SUBCKT <name>` ... `.ENDS`;
  a cell of the npn13G2 ECL set (named ECL_PREFIX...) other than its
  termination, tap and fill (ECL_PASSIVE, no transistor) must hold an
  npn13G2 device in it;
- lef: `MACRO <name>` ... `END <name>` with a SIZE in lib/ebcml.lef;
- liberty_<corner>: a `cell (<name>)` group in lib/ebcml_<corner>.lib,
  for every corner of tech.CORNERS;
- verilog: `module <name> (` ... `endmodule` in lib/ebcml.v with a
  specify block holding at least one path delay; a cell of cells.CELLS
  without an output has no path, so only its module is asked for;
- datasheet: a table row `| <name> |` in docs/datasheet.md and an entry of
  reports/datasheet.json.

Each source defaults to the committed file; a caller may pass its own (a
text, a Path, or for datasheet_json also a dict) so that planted twins
never touch committed files.
"""
import json
import re
from pathlib import Path

from .. import cells, tech

# The npn13G2 ECL cells are named ebcml_ecl_<function>[_<tail>] (the tail
# current in 100 uA units, as the fast family: _10 is 1 mA).
ECL_PREFIX = f"{tech.PREFIX}ecl_"
# ECL cells with no transistor: their CDL holds no npn13G2.
ECL_PASSIVE = tuple(f"{ECL_PREFIX}{f}" for f in ("term", "tap", "fill"))

CORNERS = tuple(tech.CORNERS)
VIEWS = ("layout", "cdl", "lef") + tuple(f"liberty_{c}" for c in CORNERS) + \
    ("verilog", "datasheet")


def committed_sources():
    """The committed file of each source (paths, views/committed.py; read
    when checked)."""
    from ..characterize import figures
    from ..views import committed
    return {
        "cdl_dir": tech.REPO / "cdl",
        "lef": tech.REPO / committed.LEF,
        "liberty": {c: tech.REPO / f for c, f in zip(tech.CORNERS, committed.LIBERTY)},
        "verilog": tech.REPO / committed.VERILOG,
        "datasheet_md": tech.REPO / committed.DATASHEET,
        "datasheet_json": figures.JSON_PATH,
    }


def _text(src):
    """A source's text: a Path is read ("" if it does not exist), a str
    is the text itself, None is no text."""
    if src is None:
        return ""
    if isinstance(src, Path):
        return src.read_text() if src.is_file() else ""
    return src


def needs_npn(name):
    return name.startswith(ECL_PREFIX) and name not in ECL_PASSIVE


def _generators():
    from ..layout import build
    return set(build.GENERATORS)


def _layout_fault(name, table, generators):
    if name not in table:
        return "no entry in cells.CELLS"
    family = table[name].get("family")
    if family not in generators:
        return f"family {family!r} has no layout generator"
    return None


def _cdl_fault(name, text):
    m = re.search(rf"^\.SUBCKT\s+{re.escape(name)}(\s[^\n]*)?\n(.*?)^\.ENDS\b",
                  text, re.M | re.S | re.I)
    if not m:
        return f"no .SUBCKT {name} ... .ENDS"
    if needs_npn(name):
        devices = [ln for ln in m.group(2).splitlines()
                   if ln.strip() and not ln.lstrip().startswith("*")]
        if not any(re.search(r"(^|\s)npn13G2(\s|$)", ln, re.I) for ln in devices):
            return "an ECL cell, and its CDL holds no npn13G2 device"
    return None


def _lef_fault(name, text):
    m = re.search(rf"^MACRO {re.escape(name)}[ \t]*\n(.*?)^END {re.escape(name)}[ \t]*$",
                  text, re.M | re.S)
    if not m:
        return f"no MACRO {name} ... END {name}"
    if not re.search(r"^\s*SIZE\s", m.group(1), re.M):
        return f"MACRO {name} has no SIZE"
    return None


def _liberty_fault(name, text):
    if not re.search(rf'^\s*cell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text, re.M):
        return f"no cell ({name}) group"
    return None


def _verilog_fault(name, text, table):
    m = re.search(rf"^\s*module\s+{re.escape(name)}\s*\((.*?)^\s*endmodule\b",
                  text, re.M | re.S)
    if not m:
        return f"no module {name}"
    if name in table and not table[name].get("outputs"):
        return None                     # no output: no path to time
    spec = re.search(r"^\s*specify\b(.*?)^\s*endspecify\b", m.group(1), re.M | re.S)
    if not spec:
        return f"module {name} has no specify block"
    if not re.search(r"[*=]>", spec.group(1)):
        return f"the specify block of {name} holds no path delay"
    return None


def _datasheet_fault(name, md, js):
    faults = []
    if not re.search(rf"^\|\s*{re.escape(name)}\s*\|", md, re.M):
        faults.append("no row in docs/datasheet.md")
    if name not in js:
        faults.append("no entry in reports/datasheet.json")
    return "; ".join(faults) or None


def view_faults(name, sources=None, table=None, generators=None):
    """{view: why it is missing} of the views of `name` that are not there
    (empty: every view is). sources: keys of committed_sources() to use
    instead of the committed files, and "cdl" (this cell's CDL text or
    path) instead of cdl_dir/<name>.cdl. table: the cell list instead of
    cells.CELLS; generators: the families the layout build draws instead
    of layout/build.GENERATORS."""
    src = committed_sources()
    src.update(sources or {})
    table = cells.CELLS if table is None else table
    generators = _generators() if generators is None else set(generators)
    cdl = src["cdl"] if "cdl" in src else src["cdl_dir"] / f"{name}.cdl"
    js = src["datasheet_json"]
    if not isinstance(js, dict):
        js = _text(js)
        js = json.loads(js) if js.strip() else {}
    got = {
        "layout": _layout_fault(name, table, generators),
        "cdl": _cdl_fault(name, _text(cdl)),
        "lef": _lef_fault(name, _text(src["lef"])),
        **{f"liberty_{c}": _liberty_fault(name, _text(src["liberty"].get(c)))
           for c in CORNERS},
        "verilog": _verilog_fault(name, _text(src["verilog"]), table),
        "datasheet": _datasheet_fault(name, _text(src["datasheet_md"]), js),
    }
    return {v: got[v] for v in VIEWS if got[v]}


def missing_views(name, sources=None, table=None, generators=None):
    """The names (VIEWS order) of the views of `name` that are not there;
    [] when every view is. Arguments as view_faults."""
    return list(view_faults(name, sources, table, generators))


def label(missing):
    """A cell's view state in words: every view, no view, or what is missing."""
    if not missing:
        return "every view"
    if set(missing) == set(VIEWS):
        return "no view"
    return "missing " + ", ".join(missing)


def describe(names, **kwargs):
    """The view state of `names`, cells of one state together, e.g.
    "ebcml_div2_1, ebcml_ao22_1: no view" (GAPS.md's measured column)."""
    groups = {}
    for n in names:
        groups.setdefault(label(missing_views(n, **kwargs)), []).append(n)
    return "; ".join(f"{', '.join(ns)}: {state}" for state, ns in groups.items())
