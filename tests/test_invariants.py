"""Structural invariants of the cell CDLs: every cell passes, and each check
fails on a planted fault with a message naming the problem. Planted netlists
are edited copies of the CDL text (or files in tests/cases/); the CDLs
themselves are never touched."""
import re
from pathlib import Path

import pytest

from ebcml import cells, circuits
from ebcml.checks import invariants as iv
from ebcml.netlist import NetlistError, parse

CASES = Path(__file__).parent / "cases"


def planted(name, edits=None, add=()):
    """The cell's CDL with lines edited. `edits` maps a device name (or
    '.SUBCKT') to its new line, None deletes it; `add` lines go before .ENDS.
    Lines are found by their first word so edits survive unrelated changes."""
    out = []
    edits = dict(edits or {})
    for line in iv.cdl_text(name).splitlines():
        head = (line.split() or [""])[0]
        key = head.upper() if head.startswith(".") else head
        if key == ".ENDS":
            out += list(add)
        if key in edits:
            new = edits.pop(key)
            if new is not None:
                out.append(new)
        else:
            out.append(line)
    assert not edits, f"no line for {list(edits)}"
    return "\n".join(out) + "\n"


def faults_of(name, text):
    faults = iv.check(name, text)
    assert faults, "planted fault not caught"
    return faults


def assert_fault(faults, pattern):
    assert any(re.search(pattern, f) for f in faults), faults


BUF = "ebcml_buf_1"
N = "sg13_lv_nmos w=8u l=0.13u ng=4 m=1"


@pytest.mark.parametrize("name", list(cells.CELLS))
def test_every_cell_passes(name):
    assert iv.check(name) == []


def test_circuit_devices_are_read_back():
    devs = circuits.devices(BUF)
    assert sorted(k for k, _, _ in devs) == ["nmos"] * 4 + ["rppd"] * 4   # loads in halves
    assert ("nmos", {"d": "Z_N", "g": "A_P", "s": "T", "b": "VSS"},
            {"w": 8.0, "l": 0.13}) in devs
    assert circuits.devices("ebcml_tap") == []
    assert circuits.ports("ebcml_tap") == ["VBN", "VDD", "VSS"]


# (cell, edits, added lines, fault pattern)
PLANTED = {
    "pmos_line": (BUF, {}, ["MP1 Z_P A_P VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4"],
                  r"MP1 is sg13_lv_pmos \(a PMOS\)"),
    "other_device_type": (BUF, {"MT2": "MT2 TS VBN VSS VSS sg13_hv_nmos w=8u l=0.13u ng=4"},
                          [], r"MT2 is sg13_hv_nmos \(not allowed\)"),
    "single_ended": (BUF, {"RLN1": None, "RLN2": None}, [],
                     r"output Z_N has no rppd load to VDD.*single-ended"),
    "output_pin_missing": (BUF, {".SUBCKT": ".SUBCKT ebcml_buf_1 A_P A_N Z_P VBN VDD VSS"},
                           [], r"output pin Z_N missing"),
    "unequal_loads": (BUF, {"RLN1": "RLN1 Z_N VDD VSS rppd w=1u l=5.6u"}, [],
                      r"unequal loads on Z_P .* and Z_N"),
    "tail_of_one_device": (BUF, {"MT1": "MT1 T VBN VSS VSS " + N, "MT2": None}, [],
                           r"tail of one device: MT1"),
    "tail_gate_not_vbn": (BUF, {"MT2": "MT2 TS VDD VSS VSS " + N}, [],
                          r"tail device MT2 gate on VDD, not VBN"),
    "two_devices_from_vss": (BUF, {"M1N": "M1N Z_P A_N VSS VSS " + N}, [],
                             r"tail: expected one device from VSS, found 2"),
    "size_differs": (BUF, {"M1P": "M1P Z_N A_P T VSS sg13_lv_nmos w=10u l=0.13u ng=5"},
                     [], r"sizes differ from the PDKMaster circuit: CDL extra "
                         r"1 x nmos w=10.0 l=0.13; CDL missing 1 x nmos w=8.0"),
    "connectivity_differs": (BUF, {"M1P": "M1P Z_N A_N T VSS " + N,
                                   "M1N": "M1N Z_P A_P T VSS " + N}, [],
                             r"connectivity differs from the PDKMaster circuit"),
    "port_order": (BUF, {".SUBCKT": ".SUBCKT ebcml_buf_1 A_P A_N Z_N Z_P VBN VDD VSS"},
                   [], r"CDL ports A_P A_N Z_N Z_P .* differ"),
    "rppd_bulk_not_vss": (BUF, {"RLP1": "RLP1 Z_P VDD VDD rppd w=0.5u l=5.6u"}, [],
                          r"rppd RLP1 third terminal is VDD, not VSS"),
    "rppd_bulk_missing": (BUF, {"RLP1": "RLP1 Z_P VDD rppd w=0.5u l=5.6u"}, [],
                          r"rppd RLP1 third terminal is missing"),
    "fingers_not_w_finger": (BUF, {"MT1": "MT1 T VBN TS VSS sg13_lv_nmos w=16u l=0.3u ng=3"},
                             [], r"MT1 w=16u with ng=3.0 is not ng x 4u"),
    # the fast D latch's hold pair: as many fingers as its data pair, each
    # tech.FAST_DLATCH_HOLD_FACTOR x W_FINGER (1.5 um) wide
    "hold_fingers_of_w_finger": ("ebcml_dlatch_10",
                                 {"MHP": "MHP Z_N Z_P n0 VSS sg13_lv_nmos w=6u l=0.13u ng=3 m=1",
                                  "MHN": "MHN Z_P Z_N n0 VSS sg13_lv_nmos w=6u l=0.13u ng=3 m=1"},
                                 [], r"MHP w=6u with ng=3.0 is not ng x 1.5u"),
    "hold_pair_as_data_pair": ("ebcml_dlatch_10",
                               {"MHP": "MHP Z_N Z_P n0 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1",
                                "MHN": "MHN Z_P Z_N n0 VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1"},
                               [], r"CDL extra 2 x nmos w=8.0 l=0.13; CDL missing 2 x nmos w=6.0"),
    "switching_gate_on_rail": (BUF, {"M1N": "M1N Z_P VBN T VSS " + N}, [],
                               r"switching device M1N gate on VBN"),
    "device_off_the_tail": (BUF, {}, ["MX N8 A_P N9 VSS " + N],
                            r"MX is not connected to the tail node T"),
    "no_defined_source": (BUF, {}, ["MX Z_P A_P Z_N VSS " + N],
                          r"MX joins the two outputs: no defined source"),
    "output_not_driven": (BUF, {"M1N": "M1N Z_N A_N T VSS " + N}, [],
                          r"output Z_P is not driven"),
    "unpaired_device": (BUF, {"M1N": "M1N Z_P A_P T VSS " + N}, [],
                        r"M1P \(gate A_P, source T\) has no pair partner with gate A_N"),
    "unequal_pair": (BUF, {"M1N": "M1N Z_P A_N T VSS sg13_lv_nmos w=10u l=0.13u ng=5"},
                     [], r"pair M1P/M1N unequal"),
    "bias_gate_not_vbn": ("ebcml_bias", {"MB2": "MB2 BS VDD VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2"},
                          [], r"bias device MB2 gate on VDD, not VBN"),
    "bias_not_diode": ("ebcml_bias", {"MB1": "MB1 B2 VBN BS VSS sg13_lv_nmos w=4u l=0.13u ng=2"},
                       [], r"top device MB1 drain on B2, not VBN \(not diode-connected\)"),
    "bias_one_device": ("ebcml_bias", {"MB1": None}, [],
                        r"bias: expected two stacked nmos .*found 1"),
    "bias_not_stacked": ("ebcml_bias", {"MB1": "MB1 VBN VBN BX VSS sg13_lv_nmos w=4u l=0.13u ng=2"},
                         [], r"MB1 is not stacked on MB2"),
    "bias_no_rppd_feed": ("ebcml_bias", {"RB2": None}, [],
                          r"bias: no rppd path from VDD to VBN"),
    # the replica bias (PMOS allowed there only, bulk on VDD)
    "rbias_ota_swapped": ("ebcml_rbias", {"MA1": "MA1 X ZR CS VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1",
                                          "MA2": "MA2 G VREF CS VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1"},
                          [], r"rbias: the OTA input VREF on the output side is not the replica"),
    "rbias_copy_not_diode": ("ebcml_rbias", {"MC1": "MC1 VBN G CPS VSS sg13_lv_nmos w=4u l=0.3u ng=1 m=1"},
                             [], r"rbias: VBN is not a diode-connected two-device stack"),
    "rbias_load_short": ("ebcml_rbias", {"RP10": None, "RP9": "RP9 P8 ZR VSS rppd w=1u l=4.4u m=1 b=0"},
                         [], r"rbias: the replica load is not 10 segments"),
    "rbias_tail_unequal": ("ebcml_rbias", {"MRT2": "MRT2 TRS VBN VSS VSS sg13_lv_nmos w=8u l=0.3u ng=1 m=1"},
                           [], r"rbias: replica tail and VBN copy are not all"),
    "rbias_pmos_bulk": ("ebcml_rbias", {"MPX": "MPX VBN G VDD VSS sg13_lv_pmos w=16u l=1u ng=8 m=1"},
                        [], r"PMOS MPX bulk VSS, not VDD"),
    "rbias_fingers": ("ebcml_rbias", {"MCC": "MCC VDD G VDD VDD sg13_lv_pmos w=14u l=10u ng=1 m=1"},
                      [], r"MCC ng=1.0, not the 2 fingers"),
    "term_missing": ("ebcml_term", {"RTN1": None, "RTN2": None}, [],
                     r"term: pin A_N has no rppd to VDD"),
    "term_unequal": ("ebcml_term", {"RTN1": "RTN1 A_N VDD VSS rppd w=2u l=5.6u"}, [],
                     r"term: unequal rppd on A_P"),
    "lsbuf_vl_stray": ("ebcml_lsbuf_1", {}, ["MX VL A_P T VSS " + N],
                       r"VL must hang from VDD by exactly one rppd"),
    "device_in_tap": ("ebcml_tap", {}, ["R1 VDD VSS VSS rppd w=1u l=1u"],
                      r"CDL extra 1 x rppd w=1.0 l=1.0"),
}


@pytest.mark.parametrize("case", list(PLANTED))
def test_planted_fault_is_named(case):
    name, edits, add, pattern = PLANTED[case]
    assert_fault(faults_of(name, planted(name, edits, add)), pattern)


def test_four_level_stack():
    faults = faults_of(BUF, (CASES / "ebcml_buf_1_4level.cdl").read_text())
    assert_fault(faults, r"4 series switching levels from T to the loads, "
                         r"more than tech.MAX_SERIES_LEVELS=3")
    assert_fault(faults, r"4 series switching levels, but cells.CELLS says 1")


def test_levels_count_the_longest_path():
    # A one-level pair from T to both outputs must not hide the 4-level
    # stack beside it (a shortest-path depth would say 1).
    text = (CASES / "ebcml_buf_1_4level.cdl").read_text().replace(
        ".ENDS", f"MSP Z_N A_P T VSS {N}\nMSN Z_P A_N T VSS {N}\n.ENDS")
    assert_fault(faults_of(BUF, text), r"4 series switching levels from T")


@pytest.mark.parametrize("text, pattern", [
    (".SUBCKT c a\nM1P Z_N A_P T sg13_lv_nmos w=8u\n.ENDS\n",
     r"line 2: MOS line needs 4 nodes and a model"),
    (".SUBCKT c a\nM1 a b c d sg13_lv_nmos l=0.13u\n.ENDS\n", r"without numeric w="),
    (".SUBCKT c a\nR1 a b VSS rppd w=1u l=\n.ENDS\n", r"bad parameter 'l='"),
    (".SUBCKT c a\nR1 a b VSS rppd w=1u l=5.6x\n.ENDS\n", r"rppd line without numeric l="),
    (".SUBCKT c a\nX1 a b cell\n.ENDS\n", r"unsupported device line"),
    (".SUBCKT c a\nR1 a b VSS rppd w=1u l=1u\n", r".SUBCKT c has no .ENDS"),
    ("R1 a b VSS rppd w=1u l=1u\n", r"device outside .SUBCKT"),
    (".SUBCKT c a\nR1 a b VSS rppd w=1u l=1u\nR1 a b VSS rppd w=1u l=1u\n.ENDS\n",
     r"device R1 defined twice"),
])
def test_malformed_cdl_raises(text, pattern):
    with pytest.raises(NetlistError, match=pattern):
        parse(text)


def test_malformed_line_in_cell_raises():
    text = planted(BUF, {"M1P": "M1P Z_N A_P T sg13_lv_nmos w=8u l=0.13u"})
    with pytest.raises(NetlistError, match=r"MOS line needs 4 nodes"):
        iv.check(BUF, text)


def test_wrong_subckt_name_raises():
    with pytest.raises(NetlistError, match=r"no .SUBCKT ebcml_buf_2.*found: ebcml_buf_1"):
        iv.check("ebcml_buf_2", iv.cdl_text(BUF))


def test_unknown_cell_raises():
    with pytest.raises(cells.UnknownCell, match="ebcml_nand"):
        iv.check("ebcml_nand")
    with pytest.raises(cells.UnknownCell, match="ebcml_nand"):
        circuits.circuit("ebcml_nand")
