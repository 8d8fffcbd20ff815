"""GAPS.md is the one list of unmet figures: every row names a test that
holds it with gaps.xfail(row), every measured entry is what the committed
reports say, no test is skipped or xfailed outside it (the hooks in
tests/gaps.py, each with a planted twin), and .ci/run prints the list."""
import os
import re
import subprocess
import sys

import pytest

from ebcml import cells, tech
from ebcml.checks import views_present as vp

import gaps
import test_release as release      # its cell lists and checks (no test_* name imported)

TESTS = tech.REPO / "tests"


def row_test_faults(table):
    """Rows whose test does not exist or does not carry gaps.xfail(row)."""
    faults = []
    for row, r in table.items():
        path, _, name = r["test"].partition("::")
        f = tech.REPO / path
        text = f.read_text() if f.is_file() else ""
        direct = re.search(rf'@gaps\.xfail\("{re.escape(row)}"\)\s*\n(?:@[^\n]*\n)*def {name}\(', text)
        # or per parameter: the row named in the file, the test parametrized
        # (the collection hook checks that each xfail mark names this test)
        m = re.search(rf'((?:@[^\n]*\n(?:[ \t]+[^\n]*\n)*)+)def {name}\(', text)
        per_param = m and "parametrize" in m.group(1) and f'"{row}"' in text
        if not (direct or per_param):
            faults.append(f"row {row}: {r['test']} is not a test marked gaps.xfail({row!r})")
    return faults


def test_every_row_names_its_test():
    assert gaps.rows(), "GAPS.md has no row: remove this check's xfails too"
    assert row_test_faults(gaps.rows()) == []


def test_planted_row_without_test_fails():
    table = dict(gaps.rows())
    table["no-such"] = dict(next(iter(table.values())), row="no-such")
    assert [f for f in row_test_faults(table) if "no-such" in f]


def measured():
    """The measured entry each row should show, from the committed reports."""
    rate, cmos = gaps.prbs7_gbps(), gaps.cmos_prbs7_gbps()
    ratios = gaps.speed_ratios("slow")
    lo, hi = min(ratios, key=ratios.get), max(ratios, key=ratios.get)
    buf, kit_buf = gaps.fo1_ps("slow", "ebcml_buf_1", "sg13g2_buf_1")
    wiring = gaps.fast_wiring_faults()
    w_out = max((w for w in wiring if w[1] in ("Z_P", "Z_N")), key=lambda w: w[2])
    w_src = max((w for w in wiring if w[1].startswith("source")), key=lambda w: w[2])
    index = {}
    for cell, corner, *_, ps in gaps.transitions_outside_index():
        index[cell] = max(index.get(cell, 0), ps)
    spice = (tech.REPO / "reports" / "prbs7_spice.json").read_text()
    return {
        "prbs7-rate": f"{rate['typ']:.2f} Gb/s typ, {rate['slow']:.2f} Gb/s slow",
        "prbs7-vs-cmos": f"{rate['typ']:.2f} vs {cmos['typ']:.2f} Gb/s typ, "
                         f"{rate['slow']:.2f} vs {cmos['slow']:.2f} Gb/s slow",
        "prbs7-routed": "measured" if "routed_max_clock_hz" in spice else
                        "not measured: cells joined by ideal wires only",
        "cml-vs-cmos-delay": f"kit/ours {ratios[lo]:.2f} ({lo}) to {ratios[hi]:.2f} ({hi}); "
                             f"ebcml_buf_1 {buf:.1f} vs {kit_buf:.1f} ps",
        "fast-wiring": f"{len(wiring)} nodes over; worst output net {w_out[2]} fF ({w_out[0]} "
                       f"{w_out[1]}), worst source node {w_src[2]} fF ({w_src[0]} {w_src[1]})",
        "lib-negative-delay": ", ".join(f"{n} {v:.1f} ps" for n, v in gaps.lowest_delays().items()),
        "fast-tail-slow": f"ebcml_xorlatch_10 {lowest_tail_ratio('ebcml_xorlatch_10'):.3f}"
                          " (the lowest input combination)",
        "lib-transition-index": ", ".join(f"{c} {v:.0f} ps" for c, v in index.items()) or "inside",
        "hard-cells": vp.describe(release.HARD_CELLS),
        "cml-cmos-converters": vp.describe(release.CONVERTERS),
        **{row: vp.describe([n]) for row, n in release.ECL_CELLS.items()},
        "ecl-supply": "; ".join(release.ecl_operating_point_faults()) or "stated",
        "ecl-prbs7": release.ecl_demonstrator_measured(),
        "eye-trigger": release.trigger_measured(),
    }


def lowest_tail_ratio(name):
    """The lowest tail / (units x bias unit) among the cell's failed
    datasheet checks."""
    return min(float(e.split(" is ")[1].split(" x ")[0])
               for *_, e in gaps_checks(name) if " tail " in e)


def gaps_checks(name):
    from ebcml.characterize import figures
    return [f for f in figures.check_failures(figures.load()) if f[0] == name]


def test_measured_entries_are_the_reports():
    want = measured()
    assert set(want) == set(gaps.rows()), "a row without a measured() entry, or one too many"
    for row, r in gaps.rows().items():
        assert r["measured"] == want[row], row


# --------------------------------------------------------------------------
# The hooks: a planted test file run through pytest with tests/gaps.py as
# its only plugin (no conftest).

PLANTED = {
    "bare_xfail": "import pytest\n@pytest.mark.xfail(strict=True, reason='slow')\n"
                  "def test_x():\n    assert 0\n",
    "skip_mark": "import pytest\n@pytest.mark.skip(reason='later')\ndef test_x():\n    pass\n",
    "runtime_skip": "import pytest\ndef test_x():\n    pytest.skip('no tool')\n",
    "fixture_skip": "import pytest\n@pytest.fixture\ndef f():\n    pytest.skip('no kit')\n"
                    "def test_x(f):\n    pass\n",
    "imperative_xfail": "import pytest\ndef test_x():\n    pytest.xfail('later')\n",
    "other_row": "import gaps\n@gaps.xfail('prbs7-rate')\ndef test_x():\n    assert 0\n",
}


def run_planted(tmp_path, text, path="test_planted.py"):
    f = tmp_path / path
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text(text)
    env = dict(os.environ, PYTHONPATH=os.pathsep.join([str(TESTS), str(tech.REPO / "src")]))
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "gaps",
                           "-p", "no:cacheprovider", "--rootdir", str(tmp_path), str(f)],
                          capture_output=True, text=True, env=env, cwd=tmp_path)


@pytest.mark.parametrize("kind", list(PLANTED))
def test_planted_skip_or_xfail_fails_the_run(tmp_path, kind):
    r = run_planted(tmp_path, PLANTED[kind])
    assert r.returncode != 0, r.stdout
    assert "GAPS.md" in r.stdout + r.stderr, r.stdout + r.stderr


def test_xfail_of_its_own_row_passes_the_hooks(tmp_path):
    """A test at its row's path and name, marked with its row, xfails: the
    planted runs above fail for their fault, not for any xfail."""
    row = next(iter(gaps.rows().values()))
    path, _, name = row["test"].partition("::")
    r = run_planted(tmp_path, f"import gaps\n@gaps.xfail({row['row']!r})\n"
                              f"def {name}():\n    assert 0\n", path)
    assert r.returncode == 0 and "1 xfailed" in r.stdout, r.stdout + r.stderr


# --------------------------------------------------------------------------
# .ci/run prints GAPS.md at the end, pass or fail.

@pytest.mark.parametrize("rc", [0, 1])
def test_ci_prints_gaps_pass_or_fail(tmp_path, rc):
    """.ci/run with a stand-in `make` that exits rc: the list is printed
    last and the exit code is make's."""
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "make").write_text(f"#!/bin/sh\necho make-ran\nexit {rc}\n")
    (fake / "make").chmod(0o755)
    r = subprocess.run(["bash", str(tech.REPO / ".ci" / "run")], capture_output=True, text=True,
                       env=dict(os.environ, PATH=f"{fake}:{os.environ['PATH']}"))
    assert r.returncode == rc
    out = r.stdout
    assert "make-ran" in out and out.index("make-ran") < out.index("| row | figure |")
    assert all(f"| {row} |" in out for row in gaps.rows())
