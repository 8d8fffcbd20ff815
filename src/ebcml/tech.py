"""Technology, operating point and cell template: the one place for constants.

Lengths are in micrometres unless a name ends in _NM (integer nanometres,
the layout database unit). Every other module imports from here.
"""
import os
from pathlib import Path

# --------------------------------------------------------------------------
# Paths
REPO = Path(__file__).resolve().parents[2]
BUILD = REPO / "build"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
KIT_KLAYOUT = KIT / "libs.tech" / "klayout"
KIT_NGSPICE = KIT / "libs.tech" / "ngspice"
KIT_MAGICRC = KIT / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
# The kit's run_drc.py / run_lvs.py need a Python with klayout, pandas, docopt.
KIT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


class NoKit(FileNotFoundError):
    """The IHP SG13G2 kit, or a file of it a check needs, is not here."""


def kit_file(path):
    """path, if it exists; else NoKit with a message that says `nokit`
    (a test that needs the kit fails with it, it never passes silently)."""
    if not Path(path).exists():
        raise NoKit(f"nokit: {path} not found (the IHP SG13G2 kit under "
                    f"PDK_ROOT={PDK_ROOT}, or its OpenROAD platform under FLOW_HOME)")
    return Path(path)


# One kit DRC/LVS deck run longer than this is taken as hung, killed and run
# once more (checks/kit.py). The longest normal run (a layout DRC) took
# 110 s on six busy cores.
KIT_DECK_TIMEOUT_S = 900

LIB_NAME = "ebcml"
PREFIX = "ebcml_"

# --------------------------------------------------------------------------
# Operating point: the kit's own 1.5 V corner set, so that comparisons with
# the kit's Liberty files are like for like.
VDD_NOM = 1.50
CORNERS = {
    #  name: (MOS section, RES section, VDD, temperature in C)
    "typ": ("mos_tt", "res_typ", 1.50, 25.0),
    "slow": ("mos_ss", "res_wcs", 1.35, 125.0),
    "fast": ("mos_ff", "res_bcs", 1.65, -40.0),
}
MAX_SERIES_LEVELS = 3          # switching levels above the two-device tail
# Input levels of the stacked pairs: a pair at series level k (1 = at the
# loads) takes CML levels shifted down by (k - 1) x LEVEL_SHIFT_V. Measured
# (build/reports/headroom.md, tests/test_sim.py): 0.20 V steps leave the
# three-level tail 0.3 V at slow and switch every pair fully; 0.40 V steps
# starve the tail at slow; levels 2 and 3 on one 0.40 V shift (the lowest
# pair as a triode switch) lost 10-20 % of the current in the off devices
# and left the tail below the bias copy at slow (with the first sizing:
# 4 um pairs, 4 um x 0.13 um tail). A body-grounded NMOS
# follower shifts ~0.75 V at slow: the shifts come from a common-mode rppd
# (ebcml_lsbuf_1: one step, ebcml_ls2buf_1: two).
LEVEL_SHIFT_V = 0.20

# Electrical design targets.
SWING_TARGET = 0.30            # V single-ended (0.60 Vpp differential)
SWING_TOLERANCE = 0.15         # |swing / (I_tail * R_load) - 1| allowed
# Why 15 %: I_tail*R_load ignores the finite pair switching (the off side
# still carries a little current) and the rppd voltage coefficient.
TAIL_UNIT_UA = 100.0           # tail current per "unit" of tail width
# Minimum voltage across the two-device tail stack (node T to VSS) at slow (the
# headroom table states it; below ~0.1 V the tail leaves saturation and the
# current collapses (~0.1 V a device), see ../shared/TOOLCHAIN.md).
MIN_TAIL_STACK_V = 0.20

# --------------------------------------------------------------------------
# Device sizing (per 100 uA tail unit). Widths in um, lengths in um.
L_MIN = 0.13
W_FINGER = 2.0                 # MOS finger width (a fast D latch's hold pair: below)
PAIR_W_PER_UNIT = 4.0          # each switching device of a pair
# Three-level cells: pairs twice as wide. With 4 um the three off devices on
# one output of AND3 leaked 20 % of the current at typ (swing 0.24 V for
# I x R 0.31 V); 8 um lowers the on devices' overdrive, so the 0.30 V swing
# turns the off devices off.
PAIR_W_3LEVEL_FACTOR = 2
# Latches: the clock pair this many times wider than the data and hold
# pairs (the paper: data pairs 3/5 of the clock pair). Measured, extracted,
# slow: with equal widths a D-latch DIV2 whose clock swung 0.18 V collapsed
# to a zero output (the clock pair half-steered, the D pair fought the hold
# pair), and the PRBS7's second DIV2 (clocked by a DIV2 output through
# ebcml_lsbuf_1, ~0.16-0.20 V) did so; a wider pair steers fully at a lower
# swing.
LATCH_CLOCK_FACTOR = 2
# The fast D latch's hold pair: as many fingers as its data pair, each this
# fraction of W_FINGER wide (ebcml_dlatch_10: 6 um against 8 um). Why
# (extracted ebcml_dlatch_10, its devices rescaled in the RC netlist, DIV2
# of two such latches, scratch runs): its divider failed on output swing,
# not on timing (12 GHz typ: 0.268 V, need 0.300 V); the hold pair's gates
# and drains sit on the outputs. Hold pair x0.75: DIV2 11.58 -> 12.45 GHz
# typ, 9.47 GHz slow unchanged; x0.5: 11.75 typ, and at slow the divider
# did not divide at 1 GHz (the hold pair no longer holds); the clock pair
# x1.5 or the data pair x1.25 made it slower. The pre-layout study's rule
# (hold pair = data pair) was set without wiring. Drawn so (`python -m
# ebcml datasheet --cells ebcml_dlatch_10,ebcml_xorlatch_10`,
# reports/datasheet.json): DIV2 12.27 GHz typ, 9.33 slow; CK->Z 45.6 ->
# 40.2 ps typ.
FAST_DLATCH_HOLD_FACTOR = 0.75
# Why 4 um: at 2 um (the 200 uA buffer of TOOLCHAIN.md) a three-level stack
# left the tail 0.17 V at slow; the lower current density of 4 um gives the
# pairs a smaller V_GS and the tail the headroom (build/reports/headroom.md).
TAIL_W_PER_UNIT = 8.0          # each of the two stacked tail devices
TAIL_L = 0.30
TAIL_FINGER_W = 4.0            # tail fingers are 4 um wide
# Why 8 um x 0.30 um: with 4 um x 0.13 um the three-level cells' tail, left
# ~0.3 V at slow, carried 0.889 x the bias copy's current (channel-length
# modulation against the diode-connected copy at V_GS); L = 0.30 um brings
# it to 0.93 (the check allows 10 %), at a wider tail for the same W/L.
# Load: rppd, 1 um wide per 100 uA*2; R*I kept at SWING_TARGET.
RLOAD_L = 5.6                  # body length (um); 1 um x 5.6 um ~ 1.5 kOhm
RLOAD_W_PER_2UNITS = 1.0
# Bias reference: diode-connected copy of the two-device tail (one unit,
# 100 uA at typ) fed from VDD through series rppd segments. The swing is
# then set by a ratio of rppd values, so the sheet spread cancels.
BIAS_SEG_W = 0.5
BIAS_SEG_L = 5.6
BIAS_SEGMENTS = 3
# Replica bias (ebcml_rbias): VBN for the fast family's 0.60 V swing. A
# 5-transistor OTA holds a 1/RBIAS_SCALE replica of half an ebcml_buf_10 at
# VREF = VDD - (RF/RS segments) x V_GS(M1) and drives a PMOS source (MPX)
# into a diode-connected tail copy: VBN. Sizes from its pre-layout study;
# MOS as (w total, l, fingers), rppd segments (w, l), all in um.
RBIAS_SCALE = 20               # replica = 1/20 of half a buf_10: 1/20 of its current
RBIAS_SEG = (0.5, 4.4)         # R1, R_s and R_ref segment: one size, R_ref/R_s a count ratio
RBIAS_R1_SEGMENTS = 9          # R1, VDD to M1: the study's 0.5u x 40u as two-tier segments
RBIAS_RS_SEGMENTS = 8          # R_s: I(M2) = V_GS(M1) / R_s
RBIAS_RREF_SEGMENTS = 10       # R_ref: VREF = VDD - 10/8 V_GS(M1), ~0.60 V below VDD
RBIAS_M1 = (2.1, 0.6, 1)       # the V_GS: long, low density, its TC cancels at R1's current
RBIAS_M2 = (8.0, 0.3, 2)       # closes M1's local loop (V(B) = V_GS(M1)), carries I(R_s)
RBIAS_OTA_IN = (4.0, 0.5, 2)   # OTA input pair: long L for offset; A B B A in the layout
RBIAS_OTA_LOAD = (1.0, 1.0, 1)  # OTA PMOS mirror load
RBIAS_OTA_TAIL = (0.5, 0.6, 1)  # OTA tail, mirrored from M1 (M1's L)
RBIAS_MPX = (16.0, 1.0, 8)     # PMOS source into the copy: the mirror's current density
RBIAS_MCC = (14.0, 10.0, 2)    # PMOS capacitor to VDD: the loop's dominant pole
# (the replica's sizes derive from the fast family: after FAMILIES)
# Level-shifting buffers: one rppd from VDD to both loads carries the whole
# tail current and shifts the output levels down by steps x LEVEL_SHIFT_V.
CM_SHIFT_W = 1.0
# body length (um) per number of LEVEL_SHIFT_V steps: 0.20 V / 200 uA =
# 1 kOhm (3.6 um), 0.40 V / 200 uA = 2 kOhm (7.5 um); rppd ~258 ohm/um + heads
CM_SHIFT_L = {1: 3.6, 2: 7.5}
# Clock source follower (the paper's): each side a follower of this width
# on its own one-unit tail; the shift it gives is measured (datasheet).
FOLLOWER_W = 8.0
# Its stated DC test: the high output sits one V_GS (with body effect)
# below the input, between these (V), at every corner.
FOLLOWER_SHIFT_V = (0.45, 1.0)
# Termination cell: rppd to VDD on each of a pair (50 ohm is out of reach
# in one cell; this is an on-chip load termination of the CML swing).
TERM_W = 2.0
TERM_L = 5.6

# Drive families. A family is an operating point and the sizing that makes
# it; every cell names its family (cells.py "drive"), and the benches take
# the family's own buffer, D latch and bias as drivers and loads. "base":
# the cells above (100 uA tail units, SWING_TARGET, LEVEL_SHIFT_V steps).
FAMILIES = {
    "base": {
        "swing": SWING_TARGET,              # V single-ended
        "level_step": LEVEL_SHIFT_V,        # V between series levels
        "pair_w_per_unit": PAIR_W_PER_UNIT,
        # three-level cells' pairs this much wider (PAIR_W_3LEVEL_FACTOR)
        "three_level_factor": PAIR_W_3LEVEL_FACTOR,
        # width of a pair at series level 1, 2, 3 over pair_w
        "level_w_factor": (1, 1, 1),
        "load": (RLOAD_W_PER_2UNITS, RLOAD_L),   # rppd w per 2 units, l
        # common-mode rppd of a level-shifting cell: w per 2 units, l per
        # number of steps (the lsbufs are 2 units: CM_SHIFT_W wide)
        "cm_shift": (CM_SHIFT_W, CM_SHIFT_L),
        # blocks after the tail's end (layout/cml.py); see the fast family
        "pack_blocks": False,
        # no cell is strapped (see the fast family)
        "strap_units": None,
    },
    # The fast family (cells ebcml_*_10/_20/_40: 1, 2, 4 mA tails of the
    # same 100 uA tail units): 0.6 V swing and ~125 uA/um in the pairs, where
    # the pair's fT is ~4x the base cells'; measured, a buffer's FO1 does
    # not move with current at fixed density and swing (../shared/
    # TOOLCHAIN.md, "CML speed"). Pre-layout study (1 mA, kit models,
    # wiring allowance): with 0.30-0.40 V the hold pair of a latch stopped
    # regenerating below 12 GHz; with 0.6 V it held. Lower pairs wider
    # (2x at level 2, 3x at level 3): they switch at the lower common
    # mode. Level step 0.10 V (the study's plan: three levels keep the tail
    # stack above MIN_TAIL_STACK_V at slow, reports/headroom.md).
    "fast": {
        "swing": 0.60,
        "level_step": 0.10,
        "pair_w_per_unit": 0.8,                 # 8 um at 1 mA: 125 uA/um
        "three_level_factor": 1,
        "level_w_factor": (1, 2, 3),
        "load": (0.4, 4.4),                     # 600 ohm at 1 mA
        # 100 ohm (one step) / 200 ohm (two) at 1 mA: rppd ~260 ohm/sq
        # plus ~67 ohm um of heads
        "cm_shift": (0.654, {1: 1.0, 2: 2.26}),
        # The tail (8 um a unit: 80-320 um) is 5-10x as long as the first
        # pair: the next blocks and the input pins sit right after the
        # first block, over the tail, not after it. Measured (C-only
        # extraction): ebcml_dlatch_10's outputs 20.0 / 14.5 fF -> 13.9 /
        # 10.9 fF, its inner source nodes 17 -> 11 fF.
        "pack_blocks": True,
        # Cells of this many tail units or more (2 mA: ebcml_buf_20 and
        # the 4 mA clock buffers) are strapped (layout/cml.py load_pair,
        # tail_row_fed): the loads' supply bar doubled on Metal2, two
        # risers an output, P's placed as N's one track on, and the tail
        # fed into the pair's source bus at its two A|B group boundaries
        # only. Why (scratch runs of dc.dc_logic and
        # montecarlo.nominal_offsets on the unstrapped extraction, with a
        # net's wiring R set to 1 mOhm): wiring R, not the circuit, cost
        # ebcml_ck2buf_40 its slow tail ratio (0.897; hand CDL 0.939; the
        # supply bar's R gone 0.901, the T net's too 0.911, the outputs'
        # too 0.928) and the clock buffers their layout offset (-2.46 mV:
        # -1.09 from the bar, which feeds the P N N P halves from one end,
        # -1.58 from the tail entering the source bus at one end).
        "strap_units": 20,
    },
}

# Wiring capacitance budget of a fast cell (C-only extraction, fF): each
# output net, each switching pair's common source node. The pre-layout
# study met the speed targets with 3 fF + 0.25 fF/um of device width a node.
FAST_WIRING_BUDGET_FF = {"output": 5.0, "source": 3.0}

# ebcml_rbias's replica (see RBIAS_SCALE), the buf_10 scaled: 10 series
# halves of its load (1u x 4.4u each, 20 x its 600 ohm), its pair device
# / 20, two stacked tail devices of TAIL_L, one TAIL_FINGER_W finger each
# (half a tail unit, as the VBN copy: the two match).
RBIAS_REPLICA_UNITS = 10       # ebcml_buf_10
RBIAS_LOAD_SEG = (round(FAMILIES["fast"]["load"][0] * RBIAS_REPLICA_UNITS / 4, 3),
                  FAMILIES["fast"]["load"][1])   # one half of one buf_10 load
RBIAS_LOAD_SEGMENTS = RBIAS_SCALE // 2           # two halves a load, x RBIAS_SCALE
RBIAS_ON = (round(FAMILIES["fast"]["pair_w_per_unit"] * RBIAS_REPLICA_UNITS
                  / RBIAS_SCALE, 3), L_MIN, 1)   # the on pair device / 20
RBIAS_TAIL = (round(TAIL_W_PER_UNIT * RBIAS_REPLICA_UNITS / RBIAS_SCALE, 3),
              TAIL_L, 1)                         # each stacked tail device / 20
# Its DC test (checks on its hand CDL, tests/test_support_dc.py): an
# ebcml_buf_10 biased by it swings within this fraction of the fast
# family's swing at typ/slow/fast (the study: 1.5 %; with R1 as 9
# segments, 2.2 %).
RBIAS_SWING_TOL = 0.05
# Its supply current (reference, OTA, replica and VBN copy: 160 uA at typ
# in the study, 1.6 tail units) within BIAS_CURRENT_UA's windows scaled by
# it (BIAS_CURRENT_UA is below; bias_dc applies these to ebcml_rbias).
RBIAS_NOM_UA = 160.0

# --------------------------------------------------------------------------
# Cell template. Grids are the routing grids of ../shared/TOOLCHAIN.md.
DBU = 0.001
SITE_W = 0.48                  # site width; cell widths are multiples
CELL_H = 11.76                 # 28 x 0.42: the tail row (4 um fingers), a row of
                               # pairs, a six-track Metal3 channel for three-level
                               # gates (7.56 left no channel)
RAIL_W = 0.44                  # VDD/VSS Metal1 rails, centred on the edges
VBN_Y = CELL_H / 2             # VBN Metal3 rail centre (row centre: flipped
VBN_W = 0.42                   # rows keep it in place)
M2_PITCH = 0.48                # vertical Metal2 pin tracks
M2_OFFSET = 0.24
PIN_W = 0.20                   # Metal2 pin stripe width (Metal2.width)


def nm(x):
    """um -> integer nm, rounding to the 5 nm manufacturing grid."""
    return int(round(x / 0.005)) * 5


GDS_LAYERS = {
    # name: (layer, datatype) from the kit's sg13g2.map / c4m p.gds_layers
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "pSD": (14, 0), "Via1": (19, 0), "SalBlock": (28, 0),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Via2": (29, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25), "EXTBlock": (111, 0), "PolyRes": (128, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 0),
}

# Design rules we draw to (values from c4m-pdk-ihpsg13g2's rule set, which
# names each after the kit rule; the kit deck signs off).
RULE = {
    "Activ.width": 0.15, "Activ.space": 0.21,
    "GatPoly.width": 0.13, "GatPoly.space": 0.18, "Gat.ext": 0.18,
    "Activ.ext_gate": 0.23,
    "Cont.size": 0.16, "Cont.space": 0.18, "Cont.enc": 0.07,
    "Cont.gate_space": 0.11, "Cont.m1_enc": 0.05,
    "Metal1.width": 0.16, "Metal1.space": 0.18, "Metal1.space_wide": 0.22,
    "Metal2.width": 0.20, "Metal2.space": 0.21,
    "Via1.size": 0.19, "Via1.space": 0.22, "Via1.enc": 0.05,
    "Via2.size": 0.19, "Via2.enc": 0.05,
    "pSD.enc_activ": 0.03, "pSD.gate_space": 0.30,
    "Rppd.pSD_enc": 0.18, "Rppd.EXT_enc": 0.18, "SalBlock.poly_space": 0.20,
    "Rppd.head": 0.43,
    # PMOS in an NWell (ebcml_rbias): the kit's pSD.c, pSD.i, NW.c
    "pSD.enc_pactiv": 0.18, "pSD.gate_enc": 0.30, "NWell.enc_pactiv": 0.31,
}

# Abutment: what a neighbouring cell can see. A placer may put any cell
# beside any other, flipped about the y axis (FN, FS) or the x axis (rows
# share VDD and VSS), so a shape near a cell edge must be safe against
# whatever the neighbour has at its own edge, mirrored. The rule: apart
# from the template's own edge shapes (rails, VBN rail, tap strip: the same
# in every cell and symmetric), every shape keeps EDGE_KEEP[layer] from all
# four cell edges. Two shapes that keep it from one shared edge then keep
# every spacing rule below: keep[a] + keep[b] >= space (tests/test_rules.py
# checks each rule's value against the kit's own rule file and each sum).
# Kit rule name: (layer, layer, space um). Only rules between layers we draw.
EDGE_SPACE_RULES = {
    "Act.b": ("Activ", "Activ", 0.21),
    "Gat.b": ("GatPoly", "GatPoly", 0.18),
    "Gat.d": ("GatPoly", "Activ", 0.07),
    "Cnt.b": ("Cont", "Cont", 0.18),
    "Cnt.e": ("Cont", "Activ", 0.14),       # Cont on GatPoly to Activ
    "Cnt.f": ("Cont", "GatPoly", 0.11),     # Cont on Activ to GatPoly
    "M1.b": ("Metal1", "Metal1", 0.18),
    "M2.b": ("Metal2", "Metal2", 0.21),     # the kit's Mn.b
    "M3.b": ("Metal3", "Metal3", 0.21),
    "V1.b": ("Via1", "Via1", 0.22),
    "V2.b": ("Via2", "Via2", 0.22),         # the kit's Vn.b
    "pSD.b": ("pSD", "pSD", 0.31),
    "pSD.d": ("pSD", "Activ", 0.18),        # to unrelated N+Activ
    "pSD.j": ("pSD", "GatPoly", 0.30),      # to an NFET gate
    "EXTB.b": ("EXTBlock", "EXTBlock", 0.31),
    "EXTB.c": ("EXTBlock", "pSD", 0.31),
    "Sal.b": ("SalBlock", "SalBlock", 0.42),
    "Sal.d": ("SalBlock", "Activ", 0.20),   # and to unrelated GatPoly:
    "Sal.d.poly": ("SalBlock", "GatPoly", 0.20),
    "Sal.e": ("SalBlock", "Cont", 0.20),
    # NWell (ebcml_rbias's PMOS, tied to VDD): every NWell is VDD, so the
    # same-net space applies between neighbours (NW.b1, 1.8 um, is for
    # wells on different nets)
    "NW.b": ("NWell", "NWell", 0.62),
    "NW.d": ("NWell", "Activ", 0.31),       # to external N+Activ
    "NW.f": ("NWell", "Activ", 0.24),       # to a substrate tie (P+Activ)
}
# Lines wider than a threshold keep a larger space (kit rule: (layer,
# width over which it applies, space)); a wide line keeps that space less
# the narrow keep of the other side (run length ignored: stricter).
EDGE_WIDE_RULES = {
    "M1.e": ("Metal1", 0.30, 0.22),
    "M2.e": ("Metal2", 0.39, 0.24),         # the kit's Mn.e
    "M3.e": ("Metal3", 0.39, 0.24),
}
# Half the layer's own space, raised where a rule to another layer needs
# more (GatPoly: pSD.j 0.30 less pSD's 0.155). PolyRes, a marker with no
# spacing rule, stays inside the cell.
EDGE_KEEP = {
    "Activ": 0.105, "GatPoly": 0.145, "Cont": 0.09, "Metal1": 0.09,
    "Metal2": 0.105, "Metal3": 0.105, "Via1": 0.11, "Via2": 0.11,
    "pSD": 0.155, "EXTBlock": 0.155, "SalBlock": 0.21, "PolyRes": 0.0,
    "NWell": 0.31,
}
EDGE_KEEP_WIDE = {layer: round(space - EDGE_KEEP[layer], 3)
                  for layer, _w, space in EDGE_WIDE_RULES.values()}

# --- simulation
# Limits and settings of the ngspice characterisation (src/ebcml/characterize/,
# tests/test_sim.py).
# A DC logic level counts only if the output differential reaches this
# fraction of SWING_TARGET (a bare sign check would pass a dead output).
MIN_LOGIC_SWING_FRACTION = 0.5
# Toggle-rate criterion: the output differential must still reach this
# fraction of its DC swing in both directions.
TOGGLE_SWING_FRACTION = 0.5
# DIV2 highest clock: log bisection between 1 and 40 GHz in this many steps,
# resolution 40^(1/2^steps): 1.45 %. With 6 steps (5.9 %) the fast D
# latch's divider passed at 11.92 GHz and failed at the next grid point,
# 12.63 GHz, straddling the 12 GHz target.
DIV2_BISECTION_STEPS = 8
# Highest DIV2 clock targets of the fast latches (GHz, extracted, by
# corner): a 24 Gb/s half-rate core needs a 12 GHz clock; the XOR-latch's
# own targets are lower (issue #14's targets).
DIV2_TARGET_GHZ = {"ebcml_dlatch_10": {"typ": 12.0, "slow": 8.0},
                   "ebcml_xorlatch_10": {"typ": 10.0, "slow": 7.0}}
# A cell's tail copies the bias cell: I_tail = units x I_bias within this
# (the tail sees another drain voltage than the diode-connected bias copy).
TAIL_MIRROR_TOLERANCE = 0.10
# Bias cell DC limits per corner. Typ: TAIL_UNIT_UA within 10 %. Slow/fast:
# the process and temperature spread of the bias current (every tail
# follows it), windows sized to the corner spread of the rppd sheet and the
# MOS threshold, not fitted to a run.
BIAS_CURRENT_UA = {"typ": (90.0, 110.0), "slow": (65.0, 110.0),
                   "fast": (100.0, 160.0)}
RBIAS_CURRENT_UA = {c: (lo * RBIAS_NOM_UA / TAIL_UNIT_UA, hi * RBIAS_NOM_UA / TAIL_UNIT_UA)
                    for c, (lo, hi) in BIAS_CURRENT_UA.items()}
# VBN must stay above the tail threshold and leave the bias rppd string a drop.
# The lower bound was 0.55 V for the 4 um x 0.13 um tail (VBN 0.70-0.72 V);
# the 8 um x 0.30 um tail runs at lower overdrive by design (VBN 0.54-0.55
# V), so the bound is now the lv_nmos threshold region itself, 0.45 V; the
# bias current (BIAS_CURRENT_UA) is the figure that carries the spec.
BIAS_VBN_V = (0.45, 0.90)
# Termination: each side ~760 ohm at typ (rppd TERM_W x TERM_L); +-10 % at
# typ, +-20 % at slow/fast (rppd sheet corners), P and N matched within 2 %.
TERM_R_NOM_OHM = 760.0
TERM_R_TOL = {"typ": 0.10, "slow": 0.20, "fast": 0.20}
TERM_MATCH_TOL = 0.02

# --- datasheet
# Settings of the post-layout datasheet (src/ebcml/characterize/figures.py, views/datasheet.py,
# tests/test_postlayout.py).
# The committed reports/datasheet.json must agree with a fresh simulation of
# the extracted cells (typ FO1 delay) within this fraction: a stale or
# hand-edited figure shows as a larger difference (run-to-run spread of the
# same netlist is nil, extraction is deterministic).
DATASHEET_RECHECK_TOL = 0.10
# Upper size of each plot the datasheet writes (docs/img/*.png).
DATASHEET_PNG_MAX_BYTES = 100_000

# --- comparison
# Settings of the comparison with the kit's CMOS cells (src/ebcml/characterize/kit_compare.py,
# tests/test_compare_kit.py).
KIT_LIB_DIR = KIT / "libs.ref" / "sg13g2_stdcell" / "lib"
# The kit's 1.5 V-family Liberty file per corner of CORNERS (the file's own
# nom_voltage / nom_temperature must equal CORNERS' VDD and T: checked).
KIT_LIBERTY = {"typ": "sg13g2_stdcell_typ_1p50V_25C.lib",
               "slow": "sg13g2_stdcell_slow_1p35V_125C.lib",
               "fast": "sg13g2_stdcell_fast_1p65V_m40C.lib"}
# Function -> the kit cells it is compared with. The function of one of our
# cells is its name without PREFIX and drive suffix (ebcml_and2_1 -> and2).
# A logic cell whose function is missing here is an error, not a skip. Our
# gates give both polarities (Z_N is the complement); oa21 is compared with
# the kit's inverting o21ai (the kit has no non-inverting one).
KIT_CELLS_FOR = {
    "buf": ("sg13g2_buf_1", "sg13g2_buf_2"),
    # Level shifters and the clock follower are buffers to a CMOS user.
    "lsbuf": ("sg13g2_buf_1",), "ls2buf": ("sg13g2_buf_1",),
    "csf": ("sg13g2_buf_1",),
    # A clock buffer for four latches: the kit's buffer of four drives.
    "ckbuf": ("sg13g2_buf_4",), "ck2buf": ("sg13g2_buf_4",),
    "and2": ("sg13g2_and2_1",),
    "or2": ("sg13g2_or2_1",),
    "and3": ("sg13g2_and3_1",),
    "ao21": ("sg13g2_a21o_1",),
    "oa21": ("sg13g2_o21ai_1",),
    "xor2": ("sg13g2_xor2_1",),
    "mux2": ("sg13g2_mux2_1",),
}
# Matched load: FO-n, n copies of the kit cell's own input pin (the same
# fanout definition as our datasheet's FO1/FO4: copies of the cell itself).
# The input transition is the chain's own: the output transition of an
# identical driver at the same load (fixed point of the transition tables).
COMPARE_FANOUTS = (1, 4)
COMPARE_FANOUT_POWER = 1        # fanout of the power and crossover figures
COMPARE_TOGGLE_GHZ = 1.0        # stated toggle rate of the power table
COMPARE_PLOT_GHZ = (0.01, 100.0)  # x range of docs/img/crossover_*.png
# Full-rate CMOS PRBS7 from the kit's cells (x^7 + x^6 + 1: the XOR of the
# 6th and 7th register outputs feeds the first), ideal clock, no wires.
PRBS7_FLOP = "sg13g2_dfrbpq_1"
PRBS7_XOR = "sg13g2_xor2_1"
PRBS7_TAPS = (6, 7)
PRBS7_LENGTH = 7
# OpenSTA's report_clock_min_period and our period from report_checks'
# slack must agree within this (the former prints 2 decimals of MHz).
PRBS7_PERIOD_AGREE = 0.002

# --- matching
# Monte Carlo offset (src/ebcml/characterize/montecarlo.py, tests/test_mc.py) and the
# centroid check of matched pairs (src/ebcml/checks/centroid.py).
# The kit's mismatch sections: every instance draws its own delvto/factuo
# (MOS, agauss in sg13g2_moslv_mod_mismatch.lib) and rsh/w/l (rppd, gauss in
# resistors_mod_mismatch.lib); the corner's VDD and temperature come from
# CORNERS[MC_CORNER].
MC_CORNER = "typ"
MC_SECTIONS = ("mos_tt_mismatch", "res_typ_mismatch")
# Sample k (0-based) runs `setseed MC_SEED0 + k` then `reset`: the seeds are
# fixed, and a sample does not depend on which ngspice process ran it.
MC_SEED0 = 1
MC_SAMPLES = 200               # `make mc`
MC_TEST_SAMPLES = 30           # `make test`
# make test: a one-level cell, the XOR2, the three-level AND3 and the
# XOR-latches of both families (their data pairs; the clock is held at 1). AO22/AOI22 is a
# composition of and2, or2 and lsbuf cells, with no pair of its own: its
# 30-sample MC runs at its own input pins, every instance drawing
# (composed.composed, tests/test_mc.py).
MC_TEST_CELLS = ("ebcml_buf_1", "ebcml_xor2_1", "ebcml_and3_1",
                 "ebcml_xorlatch_1", "ebcml_xorlatch_10")
# Differential input sweep: +- the cell's swing around the CML common mode,
# i.e. exactly the CML input range (an offset beyond it is a dead cell), in
# these steps; the zero crossing of the output differential is interpolated
# linearly.
MC_SWEEP_STEP_V = 0.002
# The invariant: DC swing > MC_SWING_SIGMAS x sigma(offset).
MC_SWING_SIGMAS = 3.0
# Systematic offset: what the layout adds to the nominal (no-mismatch)
# offset (extracted minus hand CDL; a pair of unequal topology has an offset
# in the CDL already) must stay within MC_SYSTEMATIC_MAX_MV, and the MC mean
# within that plus MC_MEAN_Z x sigma / sqrt(N) of the nominal (the sampling
# spread of a mean). Why 2 mV: the only systematic source the layout adds
# is the wiring R of the extracted cell; a few ohm of unequal source/drain
# wiring at the base cells' 100-200 uA tails gives well under 1 mV, so 2 mV
# is twice that, while a sizing or wiring fault of a pair gives tens of
# mV. The fast cells' 1-4 mA make the same ohms count 5-40x: their layout
# is drawn for it (FAMILIES "fast": strap_units; cml.gate's inner nets).
MC_SYSTEMATIC_MAX_MV = 2.0
MC_MEAN_Z = 4.0
# Centroids: the two halves of a matched pair (area-weighted centroid of
# their gate areas, Activ AND GatPoly, or of their rppd bodies, PolyRes)
# must coincide within one step of the 5 nm manufacturing grid: a
# common-centroid layout has equal centroids by construction, the one grid
# step absorbs a centre that falls between grid points.
CENTROID_TOL_NM = 5

# --- liberty
# NLDM index (src/ebcml/characterize/delay.py): input transition (20-80 % of the
# differential swing of an ideal PWL ramp) x load (one capacitor on EACH of
# Z_P and Z_N). They bracket the cells' own FO1..FO4 transitions and loads
# (measured input pin 11-48 fF with Miller: FO4 up to ~195 fF; output
# transitions there up to ~500 ps, but 519 ps for ebcml_and3_1 at slow:
# a known gap, GAPS.md row lib-transition-index). A 700 ps top was tried: with so slow a ramp the
# lower pair of and2 (its +35 mV systematic offset) switches before the
# input crosses zero, a negative delay the bench rejects.
LIB_TRANSITIONS_PS = (10.0, 40.0, 100.0, 250.0, 500.0)
# Load index per drive family (cells.lib_loads): each brackets its own
# family's FO1..FO4 (4 x the largest input pin; tests/test_liberty.py). One
# index for both left the fast clock buffers' FO4 (82-88 fF pins: up to
# 351 fF) past its 200 fF top. 15 fF is in every index (the datasheet's
# CK->Z point, the latch constraint load).
LIB_LOADS_FF = {"base": (2.0, 15.0, 40.0, 100.0, 200.0),
                "fast": (5.0, 15.0, 50.0, 150.0, 400.0)}
LIB_SLEW_LOW, LIB_SLEW_HIGH = 0.2, 0.8     # transition thresholds (fraction)
LIB_EDGE1_PS, LIB_EDGE2_PS, LIB_STOP_PS = 100.0, 3100.0, 6100.0
LIB_STEP_PS = 2.0                          # tran step (= max step) of the bench
LIB_RESIM_TOL = 0.10                       # re-simulated arc vs table entry
LIB_RESIM_POINT = (2, 2)                   # (transition, load) index re-run
# The termination's Liberty pin capacitance comes from an AC run at this
# frequency (characterize/liberty_tables.term_cap_ff): the kit's rppd model
# lumps its capacitance at the terminals, flat from 10 MHz to 20 GHz.
TERM_CAP_FREQ_HZ = 1e9
# Latches (src/ebcml/characterize/latch_timing.py). CK->Z bench clock crossings (ps):
# close, open (output rises), close, open (output falls); 2 ns after each
# opening leaves the slowest edge (slow, 500 ps ramp, the index's top
# load) settled.
LATCH_CK_EDGES_PS = (600.0, 1900.0, 3900.0, 5200.0)
# Setup/hold benches: the clock closes at LATCH_CLOSE_PS, the output is
# judged LATCH_SAMPLE_PS later (the hold phase regenerates a caught value
# to full swing well within it: CK->Z is 0.13-0.25 ns).
LATCH_CLOSE_PS, LATCH_SAMPLE_PS = 1200.0, 1000.0
LATCH_CONSTRAINT_LOAD_FF = 15.0     # on each output pin (about FO1)
# Constraint index: 3 of the delay index's transitions (a 5x5 grid of
# searches costs ~3x more CPU for little: constraints vary slowly).
LATCH_CONSTRAINT_TRANSITIONS_PS = (10.0, 100.0, 500.0)
# Bracketing search: first round LATCH_SEARCH_FIRST offsets over the range
# (its ends must bracket), then LATCH_SEARCH_ROUNDS-1 rounds of
# LATCH_SEARCH_SPLIT offsets inside the bracket: resolution
# 800 / 8 / 6 / 6 = 2.8 ps.
LATCH_SEARCH_RANGE_PS = (-400.0, 400.0)
# Max tran step of the pass/fail benches (setup, hold, pulse width): the
# verdict is read 1 ns after the event, and the edges are PWL breakpoints
# that ngspice hits exactly whatever the step.
LATCH_PASS_FAIL_STEP_PS = 10.0
# make test re-checks one setup and one hold entry per latch: the table
# value must capture, and this many search resolutions beyond it must not.
LATCH_VERIFY_MARGIN_STEPS = 3
LATCH_SEARCH_FIRST, LATCH_SEARCH_SPLIT, LATCH_SEARCH_ROUNDS = 9, 5, 3
# Minimum pulse width (high): sharp clock edges so that a short pulse is
# still a pulse (10 ps 20-80 %, a 16.7 ps full ramp); widths searched over
# this range, the width the time between the clock's differential zero
# crossings. A width below the full ramp is a runt triangle at the same
# slopes (characterize/latch_timing._pair_source): it crosses zero at both
# ends and peaks at width / 16.7 ps of a full pulse's height (2 ps: 12 %),
# so no latch captures the floor and the search always has its failing
# end. The floor was 20 ps, a full pulse, which the fast latches
# captured, leaving no failing end (measured now: 24.8-41.5 ps).
# Resolution 598 / 8 / 6 / 6 = 2.1 ps.
LATCH_PULSE_TR_PS = 10.0
LATCH_PULSE_RANGE_PS = (2.0, 600.0)
