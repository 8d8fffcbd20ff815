"""The cell list: what each cell is, its pins and its logic.

One entry a cell. `family` picks the layout generator; `units` is the tail
width in tail units (tech.TAIL_UNIT_UA each). `pairs` lists differential pin
pairs (P, N); `logic` maps the input pairs' logic values to the output pair's.
"""
from . import tech


class UnknownCell(KeyError):
    def __str__(self):
        return f"unknown cell {self.args[0]!r}; known cells: {', '.join(CELLS)}"


def block_levels(blocks):
    """Series level of every block: 1 for a block whose drains reach only
    the outputs, k + 1 for one that feeds a block of level k."""
    level = {}

    def of(i):
        if i not in level:
            _pin, _src, d_p, d_n = blocks[i]
            fed = [j for j, b in enumerate(blocks) if b[1] in (d_p, d_n)]
            level[i] = 1 + max((of(j) for j in fed), default=0)
        return level[i]
    return [of(i) for i in range(len(blocks))]


def _gate(function, pins, blocks, logic, units=2, cm_shift=0, clock=None,
          wide_3level=True, clock_factor=1, hold_factor=1, drive="base"):
    """A series-gated CML gate. blocks: (input pair stem, source net, drain
    of the P-gate device, drain of the N-gate device), bottom level first;
    the first block sits on the tail node T. A block on stem "Z" is the
    hold pair of a latch: its gates are the cell's own outputs.

    clock: a latch's clock stem; the cell is then transparent (Z = logic
    of the other inputs) while the clock is 1 and holds while it is 0.
    wide_3level: three-level cells get tech.PAIR_W_3LEVEL_FACTOR wider
    pairs (an AND3 output leaks through three off devices); the XOR-latch
    opts out (see its entry). clock_factor: the clock pair this many times
    wider than the other pairs (block_w: every block's device width).
    hold_factor: a latch's hold pair (stem "Z") this fraction of the width
    it would have, in as many fingers, each hold_factor x W_FINGER wide
    (block_wf: every block's finger width).
    drive: the family (tech.FAMILIES) whose operating point and sizing the
    cell takes."""
    fam = tech.FAMILIES[drive]
    levels = block_levels(blocks)
    hold = [hold_factor if pin == "Z" else 1 for pin, *_ in blocks]
    pin_level = {}
    for (pin, *_), lv in zip(blocks, levels):
        assert pin_level.setdefault(pin, lv) == lv, f"{pin} used at two levels"
    pair_w = fam["pair_w_per_unit"] * units * \
        (fam["three_level_factor"] if max(levels) == 3 and wide_3level else 1)
    return {
        "family": "cml", "units": units, "function": function,
        "block_w": [pair_w * fam["level_w_factor"][lv - 1] *
                    (clock_factor if pin == clock else 1) * k
                    for (pin, *_), lv, k in zip(blocks, levels, hold)],
        "block_wf": [tech.W_FINGER * k for k in hold],
        # each switching device's width (um); see tech.PAIR_W_3LEVEL_FACTOR
        "pair_w": pair_w,
        "inputs": [(f"{p}_P", f"{p}_N") for p in pins],
        "outputs": [("Z_P", "Z_N")],
        "blocks": blocks, "logic": logic, "levels": max(levels),
        "input_level": {f"{p}_{s}": pin_level[p] for p in pins for s in "PN"},
        # Loads hang from VL, one rppd (CM_SHIFT_*) below VDD: the outputs
        # sit cm_shift x LEVEL_SHIFT_V lower, ready for an input of level
        # cm_shift + 1.
        "cm_shift": cm_shift,
        "clock": clock,
        "drive": drive,
        # the rppd of each output (two parallel halves in the layout) and
        # the common-mode rppd of a level-shifting cell, (w, l) in um
        "load": (fam["load"][0] * units / 2, fam["load"][1]),
        "cm_rppd": ((fam["cm_shift"][0] * units / 2, fam["cm_shift"][1][cm_shift])
                    if cm_shift else None),
    }


def _buf(units, function="Z = A (CML buffer)", cm_shift=0, drive="base"):
    """A buffer: one pair on the tail; cm_shift: its outputs that many level
    steps down (loads on a common-mode rppd)."""
    return _gate(function, ["A"], [("A", "T", "Z_N", "Z_P")], lambda a: a, units,
                 cm_shift=cm_shift, drive=drive)


CELLS = {
    "ebcml_buf_1": _buf(2),
    "ebcml_buf_2": _buf(4),
    "ebcml_lsbuf_1": _buf(2, "Z = A, outputs one level step (0.20 V) down: "
                          "drives level-2 inputs", cm_shift=1),
    "ebcml_ls2buf_1": _buf(2, "Z = A, outputs two level steps (0.40 V) down: "
                           "drives level-3 inputs", cm_shift=2),
    # Two-output gates: Z_P is the named function, Z_N its complement
    # (AND2 and NAND2 are one cell).
    "ebcml_and2_1": _gate("Z = A & B (Z_N: NAND2)", ["A", "B"],
                          [("B", "T", "n1", "Z_P"), ("A", "n1", "Z_N", "Z_P")],
                          lambda a, b: a and b),
    "ebcml_or2_1": _gate("Z = A | B (Z_N: NOR2)", ["A", "B"],
                         [("B", "T", "Z_N", "n1"), ("A", "n1", "Z_N", "Z_P")],
                         lambda a, b: a or b),
    "ebcml_and3_1": _gate("Z = A & B & C (Z_N: NAND3)", ["A", "B", "C"],
                          [("C", "T", "n2", "Z_P"), ("B", "n2", "n1", "Z_P"),
                           ("A", "n1", "Z_N", "Z_P")],
                          lambda a, b, c: a and b and c),
    "ebcml_ao21_1": _gate("Z = A1 & A2 | B (Z_N: AOI21)", ["A1", "A2", "B"],
                          [("B", "T", "Z_N", "n1"), ("A2", "n1", "n2", "Z_P"),
                           ("A1", "n2", "Z_N", "Z_P")],
                          lambda a1, a2, b: (a1 and a2) or b),
    "ebcml_oa21_1": _gate("Z = (A1 | A2) & B (Z_N: OAI21)", ["A1", "A2", "B"],
                          [("B", "T", "n1", "Z_P"), ("A2", "n1", "Z_N", "n2"),
                           ("A1", "n2", "Z_N", "Z_P")],
                          lambda a1, a2, b: (a1 or a2) and b),
    "ebcml_xor2_1": _gate("Z = A ^ B (Z_N: XNOR2)", ["A", "B"],
                          [("B", "T", "n1", "n2"), ("A", "n1", "Z_P", "Z_N"),
                           ("A", "n2", "Z_N", "Z_P")],
                          lambda a, b: a != b),
    "ebcml_mux2_1": _gate("Z = S ? A1 : A0", ["A0", "A1", "S"],
                          [("S", "T", "n1", "n0"), ("A1", "n1", "Z_N", "Z_P"),
                           ("A0", "n0", "Z_N", "Z_P")],
                          lambda a0, a1, s: a1 if s else a0),
    # Latches: the clock pair on the tail hands the current to the data
    # side (n1, CK=1: transparent) or to the cross-coupled hold pair on
    # the outputs (n0, CK=0: holds). logic: the transparent function of
    # the data inputs (the clock is not an argument).
    "ebcml_dlatch_1": _gate("D latch: Z = D while CK = 1, holds while CK = 0",
                            ["D", "CK"],
                            [("CK", "T", "n1", "n0"), ("D", "n1", "Z_N", "Z_P"),
                             ("Z", "n0", "Z_N", "Z_P")],
                            lambda d: d, clock="CK",
                            clock_factor=tech.LATCH_CLOCK_FACTOR),
    # The paper's XOR-latch: the XOR2 tree on the transparent side, three
    # switching levels (A, B, CK): the stack limit.
    "ebcml_xorlatch_1": _gate("XOR latch: Z = A ^ B while CK = 1, holds "
                              "while CK = 0", ["A", "B", "CK"],
                              # hold pair next to the clock pair: n0 stays
                              # short (six Metal3 tracks, the channel's all)
                              [("CK", "T", "n1", "n0"), ("Z", "n0", "Z_N", "Z_P"),
                               ("B", "n1", "m1", "m2"),
                               ("A", "m1", "Z_P", "Z_N"), ("A", "m2", "Z_N", "Z_P")],
                              lambda a, b: a != b, clock="CK",
                              clock_factor=tech.LATCH_CLOCK_FACTOR,
                              # 8 um pairs, not 16: extracted, the 16 um
                              # cell's transparent phase took ~0.4 ns at typ
                              # and missed a 1 GHz clock at slow (swing 0.07
                              # V); 8 um passes (0.25 / 0.18 V, typ / slow).
                              # Its XOR tree has one off device per path, so
                              # the AND3 leak does not arise.
                              wide_3level=False),
    # The fast family (tech.FAMILIES["fast"]): the suffix is the tail
    # current in 100 uA units (_10: 1 mA, _20: 2 mA, _40: 4 mA).
    "ebcml_buf_10": _buf(10, "Z = A (fast buffer, 1 mA)", drive="fast"),
    "ebcml_buf_20": _buf(20, "Z = A (fast buffer, 2 mA)", drive="fast"),
    "ebcml_lsbuf_10": _buf(10, "Z = A, outputs one fast level step (0.10 V) down: "
                           "drives fast level-2 inputs", cm_shift=1, drive="fast"),
    "ebcml_ls2buf_10": _buf(10, "Z = A, outputs two fast level steps (0.20 V) down: "
                            "drives fast level-3 inputs", cm_shift=2, drive="fast"),
    # Clock buffers: 4 mA, one (ckbuf) or two (ck2buf) steps down; one
    # drives the clock pairs of four ebcml_dlatch_10 (ckbuf) or four
    # ebcml_xorlatch_10 (ck2buf).
    "ebcml_ckbuf_40": _buf(40, "clock buffer: Z = A one fast level step down, "
                           "drives four fast D-latch clock pairs", cm_shift=1, drive="fast"),
    "ebcml_ck2buf_40": _buf(40, "clock buffer: Z = A two fast level steps down, "
                            "drives four fast XOR-latch clock pairs", cm_shift=2, drive="fast"),
    "ebcml_or2_10": _gate("Z = A | B (Z_N: NOR2), fast", ["A", "B"],
                          [("B", "T", "Z_N", "n1"), ("A", "n1", "Z_N", "Z_P")],
                          lambda a, b: a or b, 10, drive="fast"),
    "ebcml_mux2_10": _gate("Z = S ? A1 : A0, fast", ["A0", "A1", "S"],
                           [("S", "T", "n1", "n0"), ("A1", "n1", "Z_N", "Z_P"),
                            ("A0", "n0", "Z_N", "Z_P")],
                           lambda a0, a1, s: a1 if s else a0, 10, drive="fast"),
    "ebcml_dlatch_10": _gate("fast D latch: Z = D while CK = 1, holds while CK = 0",
                             ["D", "CK"],
                             [("CK", "T", "n1", "n0"), ("D", "n1", "Z_N", "Z_P"),
                              ("Z", "n0", "Z_N", "Z_P")],
                             lambda d: d, 10, clock="CK", drive="fast",
                             hold_factor=tech.FAST_DLATCH_HOLD_FACTOR),
    "ebcml_xorlatch_10": _gate("fast XOR latch: Z = A ^ B while CK = 1, holds "
                               "while CK = 0", ["A", "B", "CK"],
                               [("CK", "T", "n1", "n0"), ("Z", "n0", "Z_N", "Z_P"),
                                ("B", "n1", "m1", "m2"),
                                ("A", "m1", "Z_P", "Z_N"), ("A", "m2", "Z_N", "Z_P")],
                               lambda a, b: a != b, 10, clock="CK", drive="fast"),
    "ebcml_csf_1": {
        "family": "follower", "units": 2,      # one 100 uA tail a side
        "function": "clock source follower (the paper's): Z = A one V_GS lower",
        "inputs": [("A_P", "A_N")], "outputs": [("Z_P", "Z_N")],
        "logic": lambda a: a, "levels": 1,
        "input_level": {"A_P": 1, "A_N": 1}, "cm_shift": 0,
    },
    "ebcml_bias": {
        "family": "bias", "units": 1,
        "function": "bias reference: makes VBN for tail units of %.0f uA"
                    % tech.TAIL_UNIT_UA,
        "inputs": [], "outputs": [], "levels": 0,
    },
    # The replica bias (tech.RBIAS_*): VBN that holds the fast family's
    # swing over the corners; a "bias" cell (VBN its output), drawn and
    # checked by its own generator and checks ("replica").
    "ebcml_rbias": {
        "family": "bias", "units": 0, "replica": True,
        "function": "replica bias: makes VBN that holds the fast family's "
                    "%.2f V swing" % tech.FAMILIES["fast"]["swing"],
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


# The cells a family's benches drive and load with (characterize/).
FAMILY_CELLS = {"base": {"buffer": "ebcml_buf_1", "dlatch": "ebcml_dlatch_1",
                         "bias": "ebcml_bias"},
                # the fast tails are 10-40 of the same units, on the VBN of
                # the replica bias, which holds their swing over the corners
                "fast": {"buffer": "ebcml_buf_10", "dlatch": "ebcml_dlatch_10",
                         "bias": "ebcml_rbias"}}


def drive(name):
    """The drive family of a cell (tech.FAMILIES key)."""
    return cell(name).get("drive", "base")


def swing(name):
    """The cell's single-ended swing target (V)."""
    return tech.FAMILIES[drive(name)]["swing"]


def level_step(name):
    """Volts between the CML levels of two series levels of the cell."""
    return tech.FAMILIES[drive(name)]["level_step"]


def lib_loads(name):
    """The Liberty load index (fF on each output pin) of the cell's family."""
    return tech.LIB_LOADS_FF[drive(name)]


def partner(name, role):
    """The cell of `name`'s family that plays `role` in a bench: "buffer"
    (the driver), "dlatch" (latch loads, DIV2 slave), "bias" (VBN)."""
    return FAMILY_CELLS[drive(name)][role]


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
    """Combinational cells with outputs (latches: latch_cells)."""
    return [n for n, c in CELLS.items() if c["outputs"] and not c.get("clock")]


def latch_cells():
    return [n for n, c in CELLS.items() if c.get("clock")]


def lib_cells():
    """Cells in the Liberty: the logic cells and the latches."""
    return logic_cells() + latch_cells()


def family_cells(family):
    return [n for n, c in CELLS.items() if c["family"] == family]


def device_cells():
    """Cells with devices that the datasheet measures: logic, latches, the
    bias and the termination."""
    return lib_cells() + family_cells("bias") + family_cells("term")


def load_cells():
    """Combinational cells with rppd loads (swing = I_tail x R_load applies;
    the latches have their own checks)."""
    return [n for n, c in CELLS.items() if c["family"] == "cml"
            and not c.get("clock")]


def clock_index(name):
    """Index of a latch's clock pair among its inputs (None: no clock)."""
    c = cell(name)
    stems = [p[:-2] for p, _ in c["inputs"]]
    return stems.index(c["clock"]) if c.get("clock") else None


def block_gates(name):
    """{block stem: (P, N) gate nets} of a series-gated cell: an input pair,
    or for stem "Z" (a latch's hold pair) the outputs."""
    c = cell(name)
    return {pair[0][:-2]: pair for pair in c["inputs"]} | {"Z": c["outputs"][0]}


def finger_w(name, gate):
    """Finger width (um) of a cell's switching device whose gate is on net
    `gate`; W_FINGER for a gate on no block's pins (such a device is
    another check's fault)."""
    c, gates = cell(name), block_gates(name)
    return next((wf for (stem, *_), wf in zip(c["blocks"], c["block_wf"])
                 if gate in gates[stem]), tech.W_FINGER)


def data_inputs(name):
    """Input pairs that the logic function takes (all but a latch's clock)."""
    c = cell(name)
    return [pr for pr in c["inputs"] if pr[0][:-2] != c.get("clock")]
