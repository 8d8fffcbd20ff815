"""Every command the README shows (`python -m ebcml...` and the console
commands of pyproject.toml, in code spans and code blocks) runs as
written with the venv alone (PATH = .venv/bin and the system's, no
PYTHONPATH), from outside the source tree: its --help exits 0 and prints
its usage. Every `python -m` entry of src/ebcml has its console command.
A README command that does not exist fails the check (planted)."""
import ast
import re
import subprocess
import tomllib

import pytest

from ebcml import console, tech

README = tech.REPO / "README.md"
VENV = tech.REPO / ".venv"
SCRIPTS = tomllib.loads((tech.REPO / "pyproject.toml").read_text())["project"]["scripts"]

# A command: `python -m ebcml[.module]` or a console command (ebcml, ebcml-x),
# then its literal words (a subcommand, a cell) up to the first placeholder
# (NETLIST.v, TOP, [PNG], ...) or option.
ENTRY = re.compile(r"(?:python -m (ebcml[\w.]*)|(ebcml(?:-[a-z0-9]+)*))(?=\s|$)(.*)")
LITERAL = re.compile(r"[a-z0-9_][a-z0-9_.,-]*")


def code_texts(text):
    """The code of a Markdown text: fenced and indented block lines, and
    each code span on one line (a span may wrap)."""
    codes = []
    for block in re.findall(r"^```[^\n]*\n(.*?)^```", text, re.M | re.S):
        codes += block.splitlines()
    text = re.sub(r"^```[^\n]*\n(.*?)^```", "", text, flags=re.M | re.S)
    codes += [ln for ln in text.splitlines() if ln.startswith(("    ", "\t"))]
    codes += [" ".join(s.split()) for s in re.findall(r"`([^`]+)`", text)]
    return codes


def commands(text):
    """The commands shown, each as its argument list, in order, once."""
    found = []
    for code in code_texts(text):
        m = ENTRY.match(code.split(" #")[0].strip())
        if not m:
            continue
        cmd = ["python", "-m", m.group(1)] if m.group(1) else [m.group(2)]
        for word in m.group(3).split():
            if not LITERAL.fullmatch(word):
                break
            cmd.append(word)
        if cmd not in found:
            found.append(cmd)
    return found


def venv_only(home):
    """The environment of a shell with only the venv activated."""
    return {"PATH": f"{VENV / 'bin'}:/usr/bin:/bin", "VIRTUAL_ENV": str(VENV),
            "HOME": str(home), "LANG": "C.UTF-8"}


def help_faults(cmd, tmp_path):
    """`cmd --help` from tmp_path with the venv alone: exit 0 and the usage
    of the module it stands for, or what went wrong."""
    home = tmp_path / "home"
    home.mkdir(exist_ok=True)
    shown = " ".join(cmd)
    module = cmd[2] if cmd[0] == "python" else console.ENTRIES.get(cmd[0])
    if module is None:
        return [f"{shown}: no console command of pyproject.toml"]
    try:
        r = subprocess.run([*cmd, "--help"], cwd=tmp_path, env=venv_only(home),
                           capture_output=True, text=True, timeout=120)
    except FileNotFoundError:
        return [f"{shown}: not found on the venv's PATH"]
    if r.returncode != 0:
        return [f"{shown} --help: exit {r.returncode}: {r.stderr.strip()[-300:]}"]
    if not r.stdout.startswith(f"usage: python -m {module} "):
        return [f"{shown} --help: no usage of {module}: {r.stdout[:200]!r}"]
    return []


def test_readme_shows_the_entries():
    shown = commands(README.read_text())
    for cmd in (["python", "-m", "ebcml"], ["python", "-m", "ebcml.block"], ["ebcml"],
                ["ebcml-block"]):
        assert cmd in shown, shown


@pytest.mark.parametrize("cmd", commands(README.read_text()), ids=" ".join)
def test_readme_command_runs_with_the_venv_alone(cmd, tmp_path):
    assert help_faults(cmd, tmp_path) == []


@pytest.mark.parametrize("name", sorted(console.ENTRIES))
def test_console_command_runs_with_the_venv_alone(name, tmp_path):
    assert help_faults([name], tmp_path) == []


PLANTED = """Run `python -m ebcml.nosuch --help`, or
`ebcml-nosuch X`, or (`python -m ebcml
frob`):

    python -m ebcml.block.nosuch IN.v   # a block
"""


def test_planted_readme_commands_fail(tmp_path):
    shown = commands(PLANTED)
    assert shown == [["python", "-m", "ebcml.block.nosuch"], ["python", "-m", "ebcml.nosuch"],
                     ["ebcml-nosuch"], ["python", "-m", "ebcml", "frob"]], shown
    for cmd in shown:
        assert help_faults(cmd, tmp_path), cmd


def test_installed_package_is_this_tree(tmp_path):
    """From outside the tree the venv imports src/ebcml (editable install)."""
    r = subprocess.run(["python", "-c", "import ebcml; print(ebcml.__file__)"], cwd=tmp_path,
                       env=venv_only(tmp_path), capture_output=True, text=True, timeout=60)
    assert r.stdout.strip() == str(tech.REPO / "src" / "ebcml" / "__init__.py"), r.stderr


# --------------------------------------------------------------------------
# Console commands: pyproject.toml's, console.py's, one per `python -m` entry.

def main_modules():
    """Every module of src/ebcml that runs as `python -m`: a package's
    __main__.py, or a module with an `if __name__ == "__main__":` block."""
    src = tech.REPO / "src"
    found = set()
    for p in src.rglob("*.py"):
        parts = list(p.relative_to(src).with_suffix("").parts)
        if parts[-1] == "__main__":
            found.add(".".join(parts[:-1]))
        elif any(isinstance(n, ast.If) and "__main__" in ast.unparse(n.test)
                 for n in ast.parse(p.read_text()).body):
            found.add(".".join(parts))
    return found


def console_faults(scripts, entries, modules):
    faults = [f"pyproject {n} = {t}: not ebcml.console:{n.replace('-', '_')}"
              for n, t in scripts.items() if t != f"ebcml.console:{n.replace('-', '_')}"]
    if set(scripts) != set(entries):
        faults.append(f"pyproject scripts {sorted(scripts)} != console.ENTRIES {sorted(entries)}")
    faults += [f"python -m {m} has no console command" for m in sorted(modules - set(entries.values()))]
    return faults


def test_every_entry_has_its_console_command():
    modules = main_modules()
    assert {"ebcml", "ebcml.block", "ebcml.block.prbs_report"} <= modules
    assert console_faults(SCRIPTS, console.ENTRIES, modules) == []


def test_planted_entry_without_console_command_is_found():
    entries = {k: v for k, v in console.ENTRIES.items() if k != "ebcml-prbs"}
    faults = console_faults(SCRIPTS, entries, main_modules())
    assert "python -m ebcml.prbs has no console command" in faults, faults
