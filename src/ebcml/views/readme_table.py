"""The README's cell table, made from reports/datasheet.json (our own
ngspice runs on the extracted cells) and placed between two markers."""
import json

from .. import cells, tech

START, END = "<!-- datasheet-table -->", "<!-- /datasheet-table -->"
README = tech.REPO / "README.md"
DATASHEET_JSON = tech.REPO / "reports" / "datasheet.json"


def _row(name, d, delay1, delay2, toggle_label):
    """A measured cell's row; delay1/delay2: (label, key) of the two delay
    columns (typ / slow)."""
    t, s, f = d["typ"], d["slow"], d["fast"]
    delays = " | ".join(f"{label}{t[k]:.1f} / {s[k]:.1f}" for label, k in (delay1, delay2))
    return (f"| `{name}` | {d['area_um2']:.1f} | {t['swing_v']:.3f} / "
            f"{s['swing_v']:.3f} / {f['swing_v']:.3f} | {t['tail_ua']:.0f} "
            f"| {delays} | {toggle_label}{t['toggle_ghz']:.2f} / {s['toggle_ghz']:.2f} |")


def table(data):
    rows = ["Measured on the Magic RC-extracted cells (`make datasheet`; "
            "details in `docs/datasheet.md`). Swing is single-ended; toggle "
            "rate is the highest input square-wave frequency with >= 50 % of "
            "the DC swing.", "",
            "| cell | area (um2) | swing typ/slow/fast (V) | tail typ (uA) "
            "| FO1 typ/slow (ps) | FO4 typ/slow (ps) | toggle typ/slow (GHz) |",
            "|---|---|---|---|---|---|---|"]
    for n in cells.CELLS:
        d = data[n]
        if n in cells.logic_cells():
            rows.append(_row(n, d, ("", "fo1_ps"), ("", "fo4_ps"), ""))
        elif n in cells.latch_cells():
            # Latches: delay = CK->Z, toggle = the highest DIV2 clock
            rows.append(_row(n, d, ("CK->Z ", "ck_q_ps"), ("D->Z ", "fo4_ps"), "DIV2 "))
        else:
            rows.append(f"| `{n}` | {d['area_um2']:.1f} | - | - | - | - | - |")
    return "\n".join(rows)


def render(readme_text, data):
    head, rest = readme_text.split(START, 1)
    _, tail = rest.split(END, 1)
    return f"{head}{START}\n{table(data)}\n{END}{tail}"


def update():
    data = json.loads(DATASHEET_JSON.read_text())
    text = render(README.read_text(), data)
    tmp = README.with_name("README.md.tmp")
    tmp.write_text(text)
    tmp.replace(README)
