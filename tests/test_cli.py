"""Every command-line entry: --help prints its usage (exit 0); a wrong
argument, an unknown cell, a missing file or a netlist with a cell that is
not ours is one line on stderr naming it (exit 2), never a traceback
(src/ebcml/cli.py)."""
import os
import subprocess
import sys

import pytest

from ebcml import tech

# entry: arguments it needs before a wrong option is the fault
ENTRIES = {"ebcml": ["build"], "ebcml.block": ["x.v", "t"], "ebcml.block.prbs_report": [],
           "ebcml.prbs": [], "ebcml.checks.centroid": []}
CASES = tech.REPO / "tests" / "cases"


def run(*args, code=None):
    """The entry as the venv runs it: the installed package, no PYTHONPATH."""
    cmd = [sys.executable, "-m", *args] if code is None else [sys.executable, "-c", code]
    env = {k: v for k, v in os.environ.items() if k != "PYTHONPATH"}
    return subprocess.run(cmd, capture_output=True, text=True, cwd=tech.REPO, timeout=120, env=env)


def one_line_faults(r, *names):
    """Faults of a run that should have refused its input: not exit 2, a
    traceback, not exactly one line, or a line that does not name it."""
    lines = r.stderr.strip().splitlines()
    faults = []
    if r.returncode != 2:
        faults.append(f"exit {r.returncode}")
    if "Traceback" in r.stderr or len(lines) != 1:
        faults.append(f"{len(lines)} lines: {r.stderr[-500:]}")
    faults += [f"does not name {n}" for n in names if n not in r.stderr]
    return faults


@pytest.mark.parametrize("entry", ENTRIES)
def test_help_prints_usage(entry):
    r = run(entry, "--help")
    assert r.returncode == 0 and r.stdout.startswith("usage: python -m "), r.stdout + r.stderr


@pytest.mark.parametrize("entry", ENTRIES)
def test_wrong_argument_is_one_line(entry):
    r = run(entry, *ENTRIES[entry], "--no-such-option")
    assert one_line_faults(r, "--no-such-option") == []


@pytest.mark.parametrize("entry", ["ebcml", "ebcml.block"])
def test_missing_argument_is_one_line(entry):
    assert one_line_faults(run(entry), "required") == []


@pytest.mark.parametrize("args,names", [
    (["build", "nosuchcell"], ["nosuchcell"]),
    (["picture", "nosuchcell"], ["unknown cell 'nosuchcell'"]),
    (["frob"], ["frob"]),
    (["mc", "many"], ["many"]),
    (["liberty", "--markdown-only"], ["--markdown-only"]),
    (["prbs-sweep", "typ"], ["typ"]),
    (["datasheet", "--cells", "ebcml_buf_1,nosuchcell"], ["unknown cell 'nosuchcell'"]),
    (["mc", "--cells", "ebcml_buf_1"], ["--cells"]),
])
def test_ebcml_bad_input_is_one_line(args, names):
    assert one_line_faults(run("ebcml", *args), *names) == []


def test_block_with_a_foreign_cell_is_one_line(tmp_path):
    v = tmp_path / "t.v"
    v.write_text("module t (a_p, z_p);\n  input a_p; output z_p;\n"
                 "  sg13g2_buf_1 u0 (.A(a_p), .X(z_p));\nendmodule\n")
    assert one_line_faults(run("ebcml.block", str(v), "t"), "u0", "sg13g2_buf_1") == []


def test_block_with_a_missing_netlist_is_one_line(tmp_path):
    assert one_line_faults(run("ebcml.block", str(tmp_path / "none.v"), "t"), "none.v") == []


def test_block_with_a_missing_top_is_one_line():
    assert one_line_faults(run("ebcml.block", str(CASES / "div8.v"), "nosuchtop"),
                           "nosuchtop") == []


def test_planted_traceback_fails_the_check():
    r = run(code="raise ValueError('bad corner')")
    assert one_line_faults(r, "bad corner")
