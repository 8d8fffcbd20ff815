"""Every committed view equals its regeneration into build/views/ byte
for byte (make test never writes the committed files: conftest.py fails a
run that changed lib/, docs/ or reports/), a planted one-figure change of
each kind of view is caught, the LEF stands on the layout's pin shapes, and
the Verilog models behave (Icarus) as the cells' truth tables, going x on a
non-complementary pair."""
import re
import shutil
import subprocess

import pytest

from ebcml import __main__ as cli, cells, tech
from ebcml.checks import lef_check, verilog_tb
from ebcml.views import committed


@pytest.fixture(scope="module")
def regenerated(library):
    """Every view written afresh into build/views/ from this session's
    layout and the committed measurements."""
    lib, _ = library
    shutil.rmtree(committed.BUILD_DIR, ignore_errors=True)
    committed.write(lib, committed.BUILD_DIR)
    return committed.BUILD_DIR


@pytest.mark.parametrize("view", committed.VIEWS)
def test_committed_view_equals_regeneration(regenerated, view):
    assert committed.stale(tech.REPO, regenerated, [view]) == []


def _plant(tmp_path, rel, pattern, change):
    """A copy of the committed views with the first match of pattern in
    `rel` replaced by change(match); returns the copy's root."""
    for v in committed.VIEWS:
        (tmp_path / v).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(tech.REPO / v, tmp_path / v)
    text = (tmp_path / rel).read_text()
    m = re.search(pattern, text, re.M)
    assert m, (rel, pattern)
    new = change(m)
    assert new != m.group(0)
    (tmp_path / rel).write_text(text[:m.start()] + new + text[m.end():])
    return tmp_path


def _last_digit_up(s):
    """s with its last digit one higher (9 -> 8): the smallest change of
    the written figure."""
    i = max(i for i, ch in enumerate(s) if ch.isdigit())
    return s[:i] + ("8" if s[i] == "9" else str(int(s[i]) + 1)) + s[i + 1:]


PLANTS = {
    # one RECT coordinate 0.005 um off
    "lef-rect": (committed.LEF, r"RECT (\S+) ",
                 lambda m: f"RECT {float(m[1]) + 0.005:.3f} "),
    # one NLDM table entry changed in its last digit, each corner
    **{f"liberty-{c}": (rel, r'values \("([\d.]+)', lambda m: _last_digit_up(m.group(0)))
       for rel, c in zip(committed.LIBERTY, tech.CORNERS)},
    # one specify value
    "verilog-specify": (committed.VERILOG, r"specparam t_rise = [\d.]+",
                        lambda m: _last_digit_up(m.group(0))),
    # one figure of the datasheet page (ebcml_buf_1's typ swing)
    "datasheet-figure": (committed.DATASHEET, r"^\| ebcml_buf_1 \| [\d.]+ \| [\d.]+",
                         lambda m: _last_digit_up(m.group(0))),
    # ebcml_buf_1's typ FO1 delay on the comparison page
    "comparison-figure": (committed.COMPARISON, r"^\| ebcml_buf_1 \| CML \| self \| [\d.]+",
                          lambda m: _last_digit_up(m.group(0))),
    # V(T) of the one-level stack at slow
    "headroom-figure": (committed.HEADROOM, r"^\| 1 \| [\d.]+ \| [\d.]+ \| [\d.]+",
                        lambda m: _last_digit_up(m.group(0))),
    # ebcml_buf_10's Z_P wiring
    "wiring-figure": (committed.WIRING, r"^\| ebcml_buf_10 \| Z_P \| output \| [\d.]+",
                      lambda m: _last_digit_up(m.group(0))),
}


@pytest.mark.parametrize("plant", PLANTS)
def test_planted_view_change_fails(tmp_path, regenerated, plant):
    rel, pattern, change = PLANTS[plant]
    root = _plant(tmp_path, rel, pattern, change)
    faults = committed.stale(root, regenerated)
    assert len(faults) == 1 and faults[0].startswith(f"{rel}: "), faults


def test_planted_missing_view_fails(tmp_path, regenerated):
    root = _plant(tmp_path, committed.LEF, r"RECT (\S+) ",
                  lambda m: f"RECT {float(m[1]) + 0.005:.3f} ")
    (root / committed.HEADROOM).unlink()
    assert [f.split(":")[0] for f in committed.stale(root, regenerated)] == \
        [committed.LEF, committed.HEADROOM]


def test_written_names_a_changed_file(tmp_path):
    """The guard of conftest.py: a snapshot of the committed view folders
    names a file changed, added or removed between two snapshots."""
    for d in committed.COMMITTED_DIRS:
        (tmp_path / d).mkdir()
        (tmp_path / d / "a.txt").write_text("1")
    before = committed.snapshot(tmp_path)
    assert committed.written(before, committed.snapshot(tmp_path)) == []
    (tmp_path / "lib" / "a.txt").write_text("2")
    (tmp_path / "docs" / "b.txt").write_text("new")
    (tmp_path / "reports" / "a.txt").unlink()
    assert committed.written(before, committed.snapshot(tmp_path)) == \
        ["docs/b.txt", "lib/a.txt", "reports/a.txt"]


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
