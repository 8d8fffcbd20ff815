"""The console commands that pyproject.toml installs into the venv: each
runs one `python -m` entry as __main__, so `ebcml-block X.v TOP` is
`python -m ebcml.block X.v TOP` (same usage, same one-line faults,
src/ebcml/cli.py)."""
import runpy

# console command -> the module it runs (pyproject.toml [project.scripts])
ENTRIES = {
    "ebcml": "ebcml",
    "ebcml-block": "ebcml.block",
    "ebcml-prbs-report": "ebcml.block.prbs_report",
    "ebcml-prbs": "ebcml.prbs",
    "ebcml-centroid": "ebcml.checks.centroid",
}


def _run(command):
    runpy.run_module(ENTRIES[command], run_name="__main__", alter_sys=True)


def ebcml():
    _run("ebcml")


def ebcml_block():
    _run("ebcml-block")


def ebcml_prbs_report():
    _run("ebcml-prbs-report")


def ebcml_prbs():
    _run("ebcml-prbs")


def ebcml_centroid():
    _run("ebcml-centroid")
