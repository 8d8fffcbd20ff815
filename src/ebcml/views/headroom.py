"""reports/headroom.md: the headroom table of the stacked levels
(characterize.dc.headroom) and of the XOR-latch's transparent state
(characterize.dc.transparent_headroom)."""
from .. import tech
from ..characterize.bench import need_v


def stack_markdown(rows):
    """The table of dc.headroom rows (one family, one corner)."""
    r0 = rows[0]
    family = "" if r0["drive"] == "base" else f", {r0['drive']} family"
    lines = [f"# Headroom of stacked levels ({r0['corner']}, scheme "
             f"{r0['scheme']}, steps {(r0['shifts'], r0['step'])}){family}", "",
             f"V(T) must be >= {tech.MIN_TAIL_STACK_V:.2f} V. Levels "
             "numbered from the top (1 = at the loads); CS = common source.",
             "",
             "| depth | input high L1..Ld (V) | V(CS) L1..Ld (V) | V(T) (V) "
             "| V_DS MT1 (V) | V_DS MT2 (V) | I tail (uA) | steered "
             "| margin (V) | ok |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        lines.append(
            f"| {r['depth']} | {' / '.join(f'{x:.3f}' for x in r['input_high'])}"
            f" | {' / '.join(f'{x:.3f}' for x in r['v_cs'])} | {r['v_t']:.3f}"
            f" | {r['vds_t1']:.3f} | {r['vds_t2']:.3f} | "
            f"{r['tail_current'] * 1e6:.1f} | {r['steered']:.0%} | "
            f"{r['margin']:+.3f} | "
            f"{'yes' if r['ok'] else 'NO'} |")
    return "\n".join(lines) + "\n"


def headroom_markdown(rows, name="ebcml_xorlatch_1", corner="slow"):
    """A section for reports/headroom.md from transparent_headroom rows."""
    L = ["", f"## {name}, transparent (clock at 1), {corner}, hand CDL", "",
         f"V(T) must be >= {tech.MIN_TAIL_STACK_V:.2f} V.", "",
         "| data inputs | V(T) (V) | V(TS) (V) | I tail (uA) | Z diff (V) | ok |",
         "|---|---|---|---|---|---|"]
    for r in rows:
        ok = r["vt"] >= tech.MIN_TAIL_STACK_V and abs(r["dz"]) >= need_v(name)
        L.append(f"| {', '.join(str(int(v)) for v in r['combo'])} | {r['vt']:.3f} | "
                 f"{r['vts']:.3f} | {r['itail'] * 1e6:.1f} | {r['dz']:+.3f} | "
                 f"{'yes' if ok else 'NO'} |")
    return "\n".join(L) + "\n"
