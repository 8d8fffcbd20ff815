"""LEF and Verilog: the committed files equal what the writers make now,
the LEF stands on the layout's pin shapes, and the Verilog models behave
(Icarus) as the cells' truth tables, going x on a non-complementary pair."""
import subprocess

import pytest

from ebcml import __main__ as cli, cells
from ebcml.checks import lef_check, verilog_tb


def test_committed_lef_is_current(library):
    lib, _ = library
    assert cli.LEF_PATH.read_text() == cli.lef_text(lib), \
        "lib/ebcml.lef is stale: run `make`"


def test_committed_verilog_is_current():
    assert cli.VERILOG_PATH.read_text() == cli.verilog_text(), \
        "lib/ebcml.v is stale: run `make`"


def test_lef_pins_on_layout_shapes(library):
    lib, _ = library
    assert lef_check.faults(cli.LEF_PATH.read_text(), lib, list(cells.CELLS)) == []


def test_planted_lef_pin_off_its_shape(library):
    """A_P of ebcml_buf_1 moved one track right in a copy of the LEF text."""
    lib, _ = library
    text = cli.LEF_PATH.read_text()
    macro = text.index("MACRO ebcml_buf_1")
    pin = text.index("PIN A_P", macro)
    rect = text.index(" RECT ", pin) + 1
    end = text.index(";", rect)
    x0, y0, x1, y1 = map(float, text[rect + 4:end].split())
    moved = f"RECT {x0 + 0.48:g} {y0:g} {x1 + 0.48:g} {y1:g} "
    planted = text[:rect] + moved + text[end:]
    faults = lef_check.faults(planted, lib, ["ebcml_buf_1"])
    assert any("A_P" in f and "off its layout pin shape" in f for f in faults), faults


def run_icarus(tmp_path, model_text, name):
    return verilog_tb.run(tmp_path, model_text, name)


@pytest.mark.parametrize("name", cells.logic_cells())
def test_verilog_model_truth_table(tmp_path, name):
    out = run_icarus(tmp_path, cli.VERILOG_PATH.read_text(), name)
    assert "PASS" in out and "FAIL" not in out, out


def test_planted_model_without_x_fails(tmp_path):
    """A model that ignores the validity of the pair must be caught."""
    text = cli.VERILOG_PATH.read_text().replace("valid ? f : 1'bx", "f")
    out = run_icarus(tmp_path, text, "ebcml_buf_1")
    assert "FAIL" in out


def test_readme_table_is_current():
    import json

    from ebcml.views import readme_table as rt
    data = json.loads(rt.DATASHEET_JSON.read_text())
    text = rt.README.read_text()
    assert text == rt.render(text, data), "README table is stale: run `make datasheet`"


def test_cli_names_an_unknown_cell():
    import os
    import sys
    env = dict(os.environ)
    r = subprocess.run([sys.executable, "-m", "ebcml", "picture", "ebcml_nand9"],
                       capture_output=True, text=True, env=env)
    assert r.returncode != 0
    assert "unknown cell 'ebcml_nand9'" in r.stderr and "ebcml_buf_1" in r.stderr
