import os
import time

import pytest

from ebcml.layout import build
# GAPS.md: xfail only through gaps.xfail(row), no skip (the hooks fail both)
from gaps import pytest_collection_modifyitems, pytest_runtest_makereport  # noqa: F401


@pytest.fixture(scope="session")
def library():
    """Every cell drawn afresh (build/gds) once a test session: the checks
    never see a stale layout."""
    lib, canvases = build.build_all()
    return lib, canvases


# Stage times: wall time per test file (setup + call + teardown, fixtures
# included), printed at the end and written to build/reports/stage_times.md.
_stage_seconds = {}
_session = {}


def pytest_sessionstart(session):
    from ebcml.views import committed
    _session["t0"] = time.monotonic()
    _session["views"] = committed.snapshot()


def pytest_sessionfinish(session, exitstatus):
    """make test never writes the committed views (lib/, docs/, reports/):
    a run that changed one fails, whatever its tests said."""
    from ebcml.views import committed
    changed = committed.written(_session["views"], committed.snapshot())
    if changed:
        tr = session.config.pluginmanager.get_plugin("terminalreporter")
        tr.ensure_newline()
        tr.write_line("FAILED: the test run wrote committed files (make update-views "
                      "writes them, make test never): " + ", ".join(changed), red=True)
        session.exitstatus = pytest.ExitCode.TESTS_FAILED


def pytest_runtest_logreport(report):
    stage = report.nodeid.split("::")[0]
    _stage_seconds[stage] = _stage_seconds.get(stage, 0.0) + report.duration


def pytest_terminal_summary(terminalreporter):
    from ebcml import tech
    lines = ["| stage (test file) | seconds |", "|---|---|"]
    lines += [f"| {k} | {v:.1f} |" for k, v in sorted(_stage_seconds.items())]
    lines.append(f"| total | {sum(_stage_seconds.values()):.1f} |")
    wall = time.monotonic() - _session["t0"]
    text = (f"# Stage times ({len(os.sched_getaffinity(0))} cores usable)\n\n"
            f"Whole run: wall time {wall:.0f} s.\n\n" + "\n".join(lines) + "\n")
    out = tech.BUILD / "reports" / "stage_times.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    terminalreporter.write_line("")
    for line in text.splitlines():
        terminalreporter.write_line(line)
