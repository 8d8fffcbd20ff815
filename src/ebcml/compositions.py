"""Documented compositions: wide gates built as two-level trees of our own
cells (no new layout; a user places the cells). Each is a list of instances
(cell, {cell pin stem: net stem}); every net is a differential pair
<stem>_P/<stem>_N. A level-2 input of a cell is fed through ebcml_lsbuf_1
(outputs one level step, tech.LEVEL_SHIFT_V, down) when it comes from another
cell's output, so every pair sees the levels it is built for. A net stem
"~n" is n inverted (its P and N swapped, free in CML). A composition with
"sequential" has no truth table ("logic"); its test is its own.
"""
from . import cells


def _tree(gate, a, b, c, d):
    """gate(gate(a, b), gate(c, d)); b and d are level-2 inputs."""
    return [("u1", gate, {"A": a, "B": b, "Z": "n1"}),
            ("u2", gate, {"A": c, "B": d, "Z": "n2"}),
            ("u3", "ebcml_lsbuf_1", {"A": "n2", "Z": "n2s"}),
            ("u4", gate, {"A": "n1", "B": "n2s", "Z": "Z"})]


COMPOSITIONS = {
    "ebcml_and4_c": {
        "function": "Z = A & B & C & D (Z_N: NAND4)",
        "inputs": ["A", "B", "C", "D"],
        "instances": _tree("ebcml_and2_1", "A", "B", "C", "D"),
        "logic": lambda a, b, c, d: a and b and c and d,
        "input_level": {"A": 1, "B": 2, "C": 1, "D": 2},
    },
    "ebcml_or4_c": {
        "function": "Z = A | B | C | D (Z_N: NOR4, the all-zero detector)",
        "inputs": ["A", "B", "C", "D"],
        "instances": _tree("ebcml_or2_1", "A", "B", "C", "D"),
        "logic": lambda a, b, c, d: a or b or c or d,
        "input_level": {"A": 1, "B": 2, "C": 1, "D": 2},
    },
    "ebcml_ao22_c": {
        "function": "Z = A1 & A2 | B1 & B2 (Z_N: AOI22)",
        "inputs": ["A1", "A2", "B1", "B2"],
        "instances": [("u1", "ebcml_and2_1", {"A": "A1", "B": "A2", "Z": "n1"}),
                      ("u2", "ebcml_and2_1", {"A": "B1", "B": "B2", "Z": "n2"}),
                      ("u3", "ebcml_lsbuf_1", {"A": "n2", "Z": "n2s"}),
                      ("u4", "ebcml_or2_1", {"A": "n1", "B": "n2s", "Z": "Z"})],
        "logic": lambda a1, a2, b1, b2: (a1 and a2) or (b1 and b2),
        "input_level": {"A1": 1, "A2": 2, "B1": 1, "B2": 2},
    },
    "ebcml_div2_c": {
        "function": "Z toggles on each rising edge of CK (divide by 2): a "
                    "master-slave flip-flop fed back inverted",
        "inputs": ["CK"],
        # master transparent while CK = 0 (its clock pair swapped), slave
        # while CK = 1: Z takes the master's ~Z at the rising edge.
        "instances": [("m", "ebcml_dlatch_1", {"D": "~Z", "CK": "~CK", "Z": "m"}),
                      ("s", "ebcml_dlatch_1", {"D": "m", "CK": "CK", "Z": "Z"})],
        "sequential": True,
        "input_level": {"CK": 2},
    },
}


def check(name, comp=None):
    """Faults of a composition (or of comp, any such instance list with its
    "input_level", e.g. prbs.py): unknown cells, unconnected pins, a level-2
    or level-3 cell input fed by an unshifted internal net."""
    comp = comp or COMPOSITIONS[name]
    faults = []
    # Level steps of every internal net: its driver's common-mode shift.
    steps = {conn["Z"]: cells.CELLS.get(cell, {}).get("cm_shift", 0)
             for _, cell, conn in comp["instances"] if "Z" in conn}
    for inst, cell, conn in comp["instances"]:
        if cell not in cells.CELLS:
            faults.append(f"{name}.{inst}: unknown cell {cell}")
            continue
        c = cells.CELLS[cell]
        stems = {p[:-2] for pair in c["inputs"] + c["outputs"] for p in pair}
        if set(conn) != stems:
            faults.append(f"{name}.{inst}: pins {sorted(conn)} != {sorted(stems)}")
        for stem, net in conn.items():
            net = net.lstrip("~")  # an inversion does not move the levels
            level = c["input_level"].get(f"{stem}_P")
            if not level:
                continue
            if net in comp["input_level"]:
                if comp["input_level"][net] != level:
                    faults.append(f"{name}.{inst}.{stem}: composition input {net} "
                                  f"is level {comp['input_level'][net]}, pin is level {level}")
            elif steps.get(net, 0) != level - 1:
                faults.append(f"{name}.{inst}.{stem}: level-{level} pin on net {net}, "
                              f"which is shifted {steps.get(net, 0)} steps, not {level - 1}")
    return faults
