"""The README's cell table, made from reports/datasheet.json (our own
ngspice runs on the extracted cells) and placed between two markers."""
import json

from .. import cells, tech

START, END = "<!-- datasheet-table -->", "<!-- /datasheet-table -->"
README = tech.REPO / "README.md"
DATASHEET_JSON = tech.REPO / "reports" / "datasheet.json"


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
            t, s, f = d["typ"], d["slow"], d["fast"]
            rows.append(f"| `{n}` | {d['area_um2']:.1f} | {t['swing_v']:.3f} / "
                        f"{s['swing_v']:.3f} / {f['swing_v']:.3f} | {t['tail_ua']:.0f} "
                        f"| {t['fo1_ps']:.1f} / {s['fo1_ps']:.1f} | {t['fo4_ps']:.1f} / "
                        f"{s['fo4_ps']:.1f} | {t['toggle_ghz']:.2f} / {s['toggle_ghz']:.2f} |")
        elif n in cells.latch_cells():
            # Latches: delay = CK->Z, toggle = the highest DIV2 clock
            t, s, f = d["typ"], d["slow"], d["fast"]
            rows.append(f"| `{n}` | {d['area_um2']:.1f} | {t['swing_v']:.3f} / "
                        f"{s['swing_v']:.3f} / {f['swing_v']:.3f} | {t['tail_ua']:.0f} "
                        f"| CK->Z {t['ck_q_ps']:.1f} / {s['ck_q_ps']:.1f} | D->Z {t['fo4_ps']:.1f} / "
                        f"{s['fo4_ps']:.1f} | DIV2 {t['toggle_ghz']:.2f} / {s['toggle_ghz']:.2f} |")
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
