"""The documented compositions (AND4, OR4/NOR4, AO22/AOI22): every cell
pin connected, every level-2 input fed from a level-shifted net, and the
structural Verilog over our cell models reproduces the truth table."""
import pytest

from ebcml import __main__ as cli, compositions
from ebcml.compositions import COMPOSITIONS

from ebcml.checks.verilog_tb import run as run_icarus


@pytest.mark.parametrize("name", list(COMPOSITIONS))
def test_composition_is_well_formed(name):
    assert compositions.check(name) == []


@pytest.mark.parametrize("name", list(COMPOSITIONS))
def test_composition_truth_table(tmp_path, name):
    out = run_icarus(tmp_path, cli.VERILOG_PATH.read_text(), name)
    assert "PASS" in out and "FAIL" not in out, out


def test_planted_missing_level_shift_fails(monkeypatch):
    comp = dict(COMPOSITIONS["ebcml_and4_c"])
    comp["instances"] = [i for i in comp["instances"] if i[0] != "u3"]
    comp["instances"][-1] = ("u4", "ebcml_and2_1", {"A": "n1", "B": "n2", "Z": "Z"})
    monkeypatch.setitem(COMPOSITIONS, "ebcml_and4_c", comp)
    assert any("shifted 0 steps, not 1" in f for f in compositions.check("ebcml_and4_c"))


def test_planted_wrong_tree_fails_truth_table(tmp_path):
    """OR4's last gate made an AND2 in a copy of the Verilog."""
    text = cli.VERILOG_PATH.read_text()
    head, tail = text.split("module ebcml_or4_c", 1)
    tail = tail.replace("ebcml_or2_1 u4", "ebcml_and2_1 u4", 1)
    out = run_icarus(tmp_path, head + "module ebcml_or4_c" + tail, "ebcml_or4_c")
    assert "FAIL" in out
