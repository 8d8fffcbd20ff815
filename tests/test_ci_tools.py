"""The tool check before `make test` (.ci/tools.sh, called by .ci/run):
it passes on this machine as it is; a tool or kit path that only the chip
machine brings, when missing, stops it with one line naming it; a tool
that a Debian package provides is installed with apt-get (a stand-in
apt-get on PATH here: nothing is installed) and a failed install is one
line; what it checks covers every tool and kit path the code uses. And
nothing of make's is written to HOME (matplotlib's and KLayout's
configuration under build/, pip without cache or rustup)."""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ebcml import tech

SCRIPT = tech.REPO / ".ci" / "tools.sh"
BASH = shutil.which("bash")


def listing(env=None):
    """What the script checks: {"tools": {name: package or "-"},
    "paths": [...], "python": (exe, module), "dirs": [...]}."""
    out = subprocess.run([BASH, str(SCRIPT), "--list"], capture_output=True, text=True,
                         env=env or os.environ, check=True).stdout
    got = {"tools": {}, "paths": [], "dirs": []}
    for line in out.splitlines():
        kind, *rest = line.split()
        if kind == "tool":
            got["tools"][rest[0]] = rest[1]
        elif kind == "python":
            got["python"] = tuple(rest)
        else:
            got[kind + "s"].append(rest[0])
    return got


def output_lines(r):
    return (r.stdout + r.stderr).strip().splitlines()


# --------------------------------------------------------------------------
# The check as it runs in CI, on this machine.

def test_check_passes_on_this_machine():
    r = subprocess.run([BASH, str(SCRIPT)], capture_output=True, text=True,
                       stdin=subprocess.DEVNULL, timeout=120)
    assert r.returncode == 0 and len(output_lines(r)) == 1, r.stdout + r.stderr
    assert "present" in r.stdout


# --------------------------------------------------------------------------
# Planted faults, on a copy of the script in a tree of its own (its
# ../shared/refs and build/ci/apt.log there), with PATH a folder of links to
# this machine's tools but the missing ones, and a stand-in apt-get that
# logs its calls and "installs" by writing stand-ins of the tools.

APT_STANDIN = '''#!{python}
import json, pathlib, sys
here = pathlib.Path(sys.argv[0]).parent
with open(here.parent / "apt-calls.txt", "a") as f:
    f.write(" ".join(sys.argv[1:]) + "\\n")
if sys.argv[1:2] == ["install"]:
    if {fail}:
        sys.exit(100)
    for pkg in sys.argv[3:]:
        for tool in json.loads({provides!r}).get(pkg, []):
            (here / tool).write_text("#!/bin/sh\\n")
            (here / tool).chmod(0o755)
'''


def real_tool(name):
    path = shutil.which(name)
    assert path, f"{name} not on this machine's PATH"
    if name == "python3.11":
        # pyenv's shim needs pyenv's own PATH: link the interpreter itself
        path = subprocess.run([path, "-c", "import sys; print(sys.executable)"],
                              capture_output=True, text=True, check=True).stdout.strip()
    return path


def planted_tree(tmp_path, without=(), apt="installs", refs=True):
    """(script copy, env): PATH holds every tool the check names but
    `without`, mkdir, and a stand-in apt-get (installs: writes the tools of
    the packages it is given; nothing: exits 0 and writes none; fails:
    exits 100)."""
    repo = tmp_path / "repo"
    (repo / ".ci").mkdir(parents=True)
    shutil.copy(SCRIPT, repo / ".ci" / "tools.sh")
    if refs:
        (tmp_path / "shared" / "refs").mkdir(parents=True)
        (tmp_path / "shared" / "refs" / "INDEX.md").write_text("refs\n")
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    tools = listing()["tools"]
    for name in tools:
        if name not in without:
            (bin_ / name).symlink_to(real_tool(name))
    (bin_ / "mkdir").symlink_to(shutil.which("mkdir"))
    provides = {}
    for name, pkg in tools.items():
        provides.setdefault(pkg, []).append(name)
    if apt == "nothing":
        provides = {}
    (bin_ / "apt-get").write_text(APT_STANDIN.format(python=sys.executable, fail=apt == "fails",
                                                     provides=json.dumps(provides)))
    (bin_ / "apt-get").chmod(0o755)
    return repo / ".ci" / "tools.sh", dict(os.environ, PATH=str(bin_))


def run_planted(script, env):
    return subprocess.run([BASH, str(script)], capture_output=True, text=True, env=env,
                          stdin=subprocess.DEVNULL, timeout=120)


def apt_calls(tmp_path):
    f = tmp_path / "apt-calls.txt"
    return f.read_text().splitlines() if f.exists() else []


def test_planted_tree_passes_as_is(tmp_path):
    """The twin of the planted runs below: the copy with every tool linked
    passes, and apt-get is not called."""
    script, env = planted_tree(tmp_path)
    r = run_planted(script, env)
    assert r.returncode == 0 and len(output_lines(r)) == 1, r.stdout + r.stderr
    assert apt_calls(tmp_path) == []


def machine_tools():
    return [n for n, pkg in listing()["tools"].items() if pkg == "-"]


@pytest.mark.parametrize("tool", machine_tools())
def test_missing_machine_tool_is_one_line(tmp_path, tool):
    """openroad, sta, magic, python3.11: no Debian package; one line, no
    apt-get."""
    script, env = planted_tree(tmp_path, without=[tool])
    r = run_planted(script, env)
    lines = output_lines(r)
    assert r.returncode != 0 and len(lines) == 1 and f"missing {tool} " in lines[0], lines
    assert apt_calls(tmp_path) == []


def test_machine_tools_are_the_ones_without_debian_package():
    assert set(machine_tools()) == {"magic", "openroad", "sta", "python3.11"}


def planted_env(tmp_path, key):
    """An environment whose `key` points to nothing of use."""
    if key == "PYTHON_EXE without klayout":
        exe = tmp_path / "python-without-klayout"
        exe.write_text("#!/bin/sh\nexit 1\n")
        exe.chmod(0o755)
        return {"PYTHON_EXE": str(exe)}
    empty = tmp_path / "empty"
    empty.mkdir()
    return {key: str(empty / ("python3" if key == "PYTHON_EXE" else ""))}


@pytest.mark.parametrize("key,named", [
    ("PDK_ROOT", "empty/ihp-sg13g2 (the IHP SG13G2 kit"),
    ("FLOW_HOME", "empty/platforms/ihp-sg13g2/lef/sg13g2_tech.lef"),
    ("PYTHON_EXE", "empty/python3 (the kit decks' Python"),
    ("PYTHON_EXE without klayout", "klayout.db in PYTHON_EXE")])
def test_missing_kit_path_is_one_line(tmp_path, key, named):
    script, env = planted_tree(tmp_path)
    r = run_planted(script, dict(env, **planted_env(tmp_path, key)))
    lines = output_lines(r)
    assert r.returncode != 0 and len(lines) == 1 and named in lines[0], lines
    assert apt_calls(tmp_path) == []


def test_missing_refs_is_one_line(tmp_path):
    script, env = planted_tree(tmp_path, refs=False)
    lines = output_lines(r := run_planted(script, env))
    assert r.returncode != 0 and len(lines) == 1 and "../shared/refs" in lines[0], lines


def test_missing_debian_tools_are_installed(tmp_path):
    """ngspice, iverilog and vvp missing: one `apt-get update`, one
    `apt-get install -y ngspice iverilog`, then the check passes."""
    script, env = planted_tree(tmp_path, without=["ngspice", "iverilog", "vvp"])
    r = run_planted(script, env)
    assert r.returncode == 0, r.stdout + r.stderr
    assert apt_calls(tmp_path) == ["update", "install -y ngspice iverilog"]
    assert "installed ngspice iverilog" in r.stdout
    assert (script.parents[1] / "build" / "ci" / "apt.log").exists()


@pytest.mark.parametrize("apt", ["nothing", "fails"])
def test_failed_install_is_one_line(tmp_path, apt):
    """The twin: apt-get that installs nothing, or fails."""
    script, env = planted_tree(tmp_path, without=["iverilog"], apt=apt)
    r = run_planted(script, env)
    lines = output_lines(r)
    assert r.returncode != 0 and len(lines) == 1 and "iverilog" in lines[0], lines
    assert apt_calls(tmp_path)[0] == "update"


# --------------------------------------------------------------------------
# What it checks covers what the code uses.

# (this file plants an unchecked tool and model file of its own: not read)
SRC_AND_TESTS = [p for p in sorted(tech.REPO.glob("src/ebcml/**/*.py")) + sorted(tech.REPO.glob("tests/*.py"))
                 if p.name != Path(__file__).name]
# A tool run by its name: shutil.which("x"), subprocess.run(["x", ...]),
# Popen(["x", ...]).
TOOL_CALL = re.compile(r'(?:which\(|(?:run|Popen|check_output|check_call|call)\(\s*\[)\s*"([\w.+-]+)"')
MODEL_LIB = re.compile(r"\b((?:corner\w+|sg13g2_(?:mos|hbt|res)\w*)\.lib)\b")
FLOW_UTIL = re.compile(r'FLOW_HOME\s*/\s*"util"\s*/\s*"([\w.]+)"')


def code_tools(texts):
    """Tools the code runs by name; `python` is the venv's own."""
    found = set()
    for text in texts:
        found |= set(TOOL_CALL.findall(text))
    return found - {"python"}


def makefile_tools():
    text = (tech.REPO / "Makefile").read_text()
    tools = {re.search(r"^PYTHON \?= (\S+)", text, re.M).group(1)}
    return tools | ({"taskset"} if re.search(r"^\t.*\btaskset ", text, re.M) else set())


def code_paths(texts):
    """Every kit and flow file the code reads, from its constants and from
    the model files, flow scripts and the kit's .spiceinit OSDI files named
    in the text."""
    from ebcml.block import merge, pnr
    from ebcml.checks import kit, kit_copy
    from ebcml.views import picture
    paths = {tech.KIT, kit.DRC_SCRIPT, kit.LVS_SCRIPT, picture.LYP, tech.KIT_MAGICRC,
             tech.KIT_NGSPICE / ".spiceinit", kit_copy.KIT_GDS, pnr.TECH_LEF,
             merge.LYT_TEMPLATE, merge.LAYER_MAP}
    paths |= {tech.KIT_LIB_DIR / f for f in tech.KIT_LIBERTY.values()}
    for text in texts:
        paths |= {tech.KIT_NGSPICE / "models" / m for m in MODEL_LIB.findall(text)}
        paths |= {pnr.FLOW_HOME / "util" / u for u in FLOW_UTIL.findall(text)}
    spiceinit = (tech.KIT_NGSPICE / ".spiceinit").read_text()
    for osdi in re.findall(r"^osdi\s+'([^']+)'", spiceinit, re.M):
        paths.add(Path(osdi.replace("$PDK_ROOT", str(tech.PDK_ROOT)).replace("$PDK", "ihp-sg13g2")))
    return {str(p) for p in paths}


def uncovered(tools, paths, checked):
    return sorted(tools - set(checked["tools"])) + sorted(paths - set(checked["paths"]))


def test_check_covers_every_tool_and_kit_path():
    texts = [p.read_text() for p in SRC_AND_TESTS]
    # the kit's DRC/LVS scripts run `klayout -b`
    tools = code_tools(texts) | makefile_tools() | {"klayout"}
    assert {"ngspice", "magic", "openroad", "sta", "iverilog", "vvp"} <= tools
    checked = listing()
    assert uncovered(tools, code_paths(texts), checked) == []
    assert checked["python"] == (tech.KIT_PYTHON, "klayout.db")
    assert checked["dirs"] == ["../shared/refs"]


def test_planted_unchecked_tool_and_path_are_found():
    planted = 'subprocess.run(\n    ["netgen", "-batch"])\nx = "cornerMOShv.lib"\n'
    texts = [p.read_text() for p in SRC_AND_TESTS] + [planted]
    found = uncovered(code_tools(texts), code_paths(texts), listing())
    assert found == ["netgen", str(tech.KIT_NGSPICE / "models" / "cornerMOShv.lib")], found


# --------------------------------------------------------------------------
# HOME stays empty: make's environment (MPLCONFIGDIR, KLAYOUT_HOME under
# build/), the venv rule's pip, matplotlib, KLayout.

def make_env(home):
    """The environment make gives its recipes, with HOME = home."""
    out = subprocess.run(["make", "-s", "--no-print-directory", "-C", str(tech.REPO),
                          "--eval", "_print_env: ; @env -0", "_print_env"],
                         capture_output=True, check=True, env=dict(os.environ, HOME=str(home))).stdout
    env = dict(kv.split("=", 1) for kv in out.decode().split("\0") if "=" in kv)
    return {k: v for k, v in env.items() if not k.startswith(("MAKE", "MFLAGS"))}


KLAYOUT_SCRIPT = """import pya
ly = pya.Layout()
top = ly.create_cell("T")
top.shapes(ly.layer(1, 0)).insert(pya.Box(0, 0, 100, 100))
ly.write(OUT)
"""
PLOT = ("import matplotlib; matplotlib.use('Agg'); import matplotlib.pyplot as plt; "
        "plt.plot([0, 1]); plt.savefig({out!r})")


def home_writes(tmp_path, env):
    """What make's pip (the venv rule, everything already installed),
    matplotlib and KLayout left in env's HOME."""
    home = Path(env["HOME"])
    subprocess.run(["make", "-s", "--no-print-directory", "-C", str(tech.REPO), "--eval",
                    "_pip_again: ; $(PIP) install --no-deps -r requirements.txt", "_pip_again"],
                   check=True, env=env, capture_output=True)
    subprocess.run([sys.executable, "-c", PLOT.format(out=str(tmp_path / "x.png"))],
                   check=True, env=env, capture_output=True)
    (tmp_path / "k.py").write_text(KLAYOUT_SCRIPT)
    # -zz as block/merge.py runs it (it makes KLayout's home folder)
    subprocess.run(["klayout", "-zz", "-rd", f"OUT={tmp_path / 'k.gds'}", "-r",
                    str(tmp_path / "k.py")], check=True, env=env, capture_output=True)
    assert (tmp_path / "x.png").exists() and (tmp_path / "k.gds").exists()
    return sorted(str(p.relative_to(home)) for p in home.rglob("*"))


def test_nothing_is_written_to_home(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    env = make_env(home)
    assert env["MPLCONFIGDIR"].startswith(str(tech.BUILD)), env["MPLCONFIGDIR"]
    assert env["KLAYOUT_HOME"].startswith(str(tech.BUILD)), env["KLAYOUT_HOME"]
    assert home_writes(tmp_path, env) == []


@pytest.mark.parametrize("key,written", [("MPLCONFIGDIR", ".cache/matplotlib"),
                                         ("KLAYOUT_HOME", ".klayout")])
def test_planted_config_in_home_is_seen(tmp_path, key, written):
    """The twins: without MPLCONFIGDIR matplotlib writes its font cache into
    HOME, without KLAYOUT_HOME KLayout its folder."""
    home = tmp_path / "home"
    home.mkdir()
    env = {k: v for k, v in make_env(home).items() if k != key and not k.startswith("XDG_")}
    assert written in home_writes(tmp_path, env)
