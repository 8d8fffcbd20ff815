"""The cell list: what each cell is, its pins and its logic.

One entry a cell. `family` picks the layout generator; `units` is the tail
width in tail units (tech.TAIL_UNIT_UA each). `pairs` lists differential pin
pairs (P, N); `logic` maps the input pairs' logic values to the output pair's.
"""
from . import tech


class UnknownCell(KeyError):
    def __str__(self):
        return f"unknown cell {self.args[0]!r}; known cells: {', '.join(CELLS)}"


def _buf(units):
    return {
        "family": "buf", "units": units,
        "function": "Z = A (CML buffer)",
        "inputs": [("A_P", "A_N")], "outputs": [("Z_P", "Z_N")],
        "logic": lambda a: a,
        "levels": 1,
    }


CELLS = {
    "ebcml_buf_1": _buf(2),
    "ebcml_buf_2": _buf(4),
    "ebcml_bias": {
        "family": "bias", "units": 1,
        "function": "bias reference: makes VBN for tail units of %.0f uA"
                    % tech.TAIL_UNIT_UA,
        "inputs": [], "outputs": [], "levels": 0,
    },
    "ebcml_term": {
        "family": "term", "units": 0,
        "function": "load termination: rppd from A_P and A_N to VDD",
        "inputs": [("A_P", "A_N")], "outputs": [], "levels": 0,
    },
    "ebcml_tap": {
        "family": "tap", "units": 0, "function": "substrate tap to VSS",
        "inputs": [], "outputs": [], "levels": 0,
    },
    "ebcml_fill": {
        "family": "fill", "units": 0,
        "function": "fill: carries VDD, VSS and VBN rails, no taps",
        "inputs": [], "outputs": [], "levels": 0,
    },
}

SUPPLY_PINS = ("VDD", "VSS")


def cell(name):
    if name not in CELLS:
        raise UnknownCell(name)
    return CELLS[name]


def pins(name):
    """Signal pins in CDL port order, then VBN, VDD, VSS.

    Every cell carries the VBN rail (the template), so every cell has the
    VBN pin, used by its devices or not.
    """
    c = cell(name)
    sig = [p for pair in c["inputs"] + c["outputs"] for p in pair]
    return sig + ["VBN"] + list(SUPPLY_PINS)


def logic_cells():
    return [n for n, c in CELLS.items() if c["outputs"]]
