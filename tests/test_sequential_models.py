"""The latch models (views/verilog.py) and the DIV2 composition in Icarus:
transparent, hold, x on a bad pair; DIV2 toggles on each rising edge. Each
check with a planted fault in a copy of the Verilog that it must catch."""
import pytest

from ebcml import __main__ as cli, cells
from ebcml.checks import verilog_tb


def _model(name, text=None):
    """The module text of one cell or composition in lib/ebcml.v."""
    text = text or cli.VERILOG_PATH.read_text()
    start = text.index(f"module {name} ")
    return start, text.index("endmodule", start)


def _planted(name, old, new):
    text = cli.VERILOG_PATH.read_text()
    start, end = _model(name, text)
    assert old in text[start:end]
    return text[:start] + text[start:end].replace(old, new) + text[end:]


@pytest.mark.parametrize("name", cells.latch_cells())
def test_latch_model(tmp_path, name):
    out = verilog_tb.run(tmp_path, cli.VERILOG_PATH.read_text(), name)
    assert "PASS" in out and "FAIL" not in out, out


@pytest.mark.parametrize("name", cells.latch_cells())
def test_planted_latch_without_hold_fails(tmp_path, name):
    """The state written on both clock phases: a hold that does not hold."""
    text = _planted(name, "if (ck_ok && CK_P === 1'b1)", "if (ck_ok)")
    out = verilog_tb.run(tmp_path, text, name)
    assert "FAIL hold" in out, out


def test_planted_latch_without_x_on_clock_fails(tmp_path):
    text = _planted("ebcml_dlatch_1", "assign Z_P = ck_ok ? q : 1'bx;", "assign Z_P = q;")
    out = verilog_tb.run(tmp_path, text, "ebcml_dlatch_1")
    assert "FAIL no x on clock pair" in out, out


def test_planted_latch_hold_reading_data_fails(tmp_path):
    """x written while holding when a data pair goes bad: the hold pair
    does not look at the data."""
    text = _planted("ebcml_dlatch_1", "if (ck_ok && CK_P === 1'b1) q = d_ok ? f : 1'bx;",
                    "if (ck_ok && CK_P === 1'b1) q = d_ok ? f : 1'bx; "
                    "else if (!d_ok) q = 1'bx;")
    out = verilog_tb.run(tmp_path, text, "ebcml_dlatch_1")
    assert "under bad D_P" in out, out


def test_div2_divides_by_2(tmp_path):
    out = verilog_tb.run(tmp_path, cli.VERILOG_PATH.read_text(), "ebcml_div2_c")
    assert "PASS" in out and "FAIL" not in out, out


def test_planted_div2_without_inversion_fails(tmp_path):
    """The master fed Z instead of ~Z: Z never toggles."""
    text = _planted("ebcml_div2_c", ".D_P(Z_N), .D_N(Z_P)", ".D_P(Z_P), .D_N(Z_N)")
    out = verilog_tb.run(tmp_path, text, "ebcml_div2_c")
    assert "FAIL after rising edge 1" in out, out


def test_planted_div2_both_latches_on_ck_fails(tmp_path):
    """The master's clock pair not swapped: both latches transparent
    together, the loop runs through and the output is no divider."""
    text = _planted("ebcml_div2_c", ".CK_P(CK_N), .CK_N(CK_P)", ".CK_P(CK_P), .CK_N(CK_N)")
    out = verilog_tb.run(tmp_path, text, "ebcml_div2_c")
    assert "FAIL" in out, out
