"""ngspice runner for the kit models: deck building, netlist conversion, runs.

A deck is plain text: corner header (.lib sections, temperature), the cell
netlists, the test bench lines and a .control block. Results come back in two
ways: scalars echoed as "RESULT <name> <value>" lines in the log, and
waveforms written with wrdata (one file per run, read back with numpy).
"""
import concurrent.futures
import os
import re
import shutil
import subprocess
import time
import uuid
from pathlib import Path

import numpy as np

from .. import tech


class SimError(RuntimeError):
    """ngspice failed or returned no result; the message holds the log tail."""


# --------------------------------------------------------------------------
# Corners

def corner(name):
    """(mos section, res section, vdd, temp) of a corner of tech.CORNERS."""
    if name not in tech.CORNERS:
        raise ValueError(f"unknown corner {name!r}; known corners: "
                         f"{', '.join(tech.CORNERS)}")
    return tech.CORNERS[name]


def vdd(corner_name):
    return corner(corner_name)[2]


# --------------------------------------------------------------------------
# Netlists

def _logical_lines(text):
    """Netlist lines with '+' continuations joined (SPICE and CDL)."""
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line)
    return lines


def _is_number(tok):
    return re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?[a-zA-Z]*",
                        tok) is not None


def cdl_to_spice(text):
    """CDL or extracted netlist -> ngspice text for the kit's subcircuit models.

    The kit's sg13_lv_nmos and rppd are subcircuits, so `M...` lines and
    `R...` lines that name a model become `X...` lines. Lines that already
    are `X` lines pass through (CDL's ' / ' before the cell name is dropped);
    plain resistors with a value (extracted wiring R) and everything else,
    the .subckt lines with their port order included, pass through.
    A two-terminal `R a b rppd` (some extractors) gets its body on node 0.
    """
    out = []
    for line in _logical_lines(text):
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            out.append(line)
            continue
        head = tok[0][0].upper()
        if head == "M":
            out.append("X" + line.lstrip())
        elif head == "R":
            plain = [t for t in tok[1:] if "=" not in t]
            if len(plain) < 3 or _is_number(plain[-1]):
                out.append(line)            # R a b 12.5: a plain resistor
                continue
            nodes, model = plain[:-1], plain[-1]
            if len(nodes) == 2:
                nodes.append("0")
            params = [t for t in tok[1:] if "=" in t]
            out.append(" ".join(["X" + tok[0]] + nodes + [model] + params))
        elif head == "X":
            out.append(" ".join(t for t in tok if t != "/"))
        elif tok[0].upper().startswith("*.PININFO"):
            continue
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def subckt_ports(text, name):
    """Port names of `.subckt name` in a netlist, in their order."""
    for line in _logical_lines(text):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" \
                and tok[1].lower() == name.lower():
            return [t for t in tok[2:] if "=" not in t]
    raise ValueError(f"no .subckt {name} in the netlist")


# Substrate ports some extractors add: they are the chip substrate, i.e. VSS.
SUBSTRATE_PORTS = ("vsubs", "sub", "sub!", "vsub")


def instance(inst, cell, ports, conn):
    """An X line for `cell` with ports (from subckt_ports) mapped by name.

    conn maps pin name -> net; the mapping is case-insensitive because SPICE
    is, and extractors differ in case. Every port needs a net.
    """
    low = {k.lower(): v for k, v in conn.items()}
    nets = []
    for p in ports:
        if p.lower() in low:
            nets.append(low[p.lower()])
        elif p.lower() in SUBSTRATE_PORTS and "vss" in low:
            nets.append(low["vss"])
        else:
            raise ValueError(f"{cell}: port {p} has no net (given: "
                             f"{', '.join(conn)})")
    return f"X{inst} {' '.join(nets)} {cell}"


# --------------------------------------------------------------------------
# Decks and runs

def deck(corner_name, body, control, netlists=(), title="ebcml"):
    """A deck for a corner: header, netlists (SPICE text), body, control."""
    mos, res, _vdd, temp = corner(corner_name)
    parts = [f"* {title} at {corner_name}",
             f".lib cornerMOSlv.lib {mos}",
             f".lib cornerRES.lib {res}",
             f".option temp={temp}",
             # The rppd body node of extracted netlists may float.
             ".option rshunt=1e12"]
    parts += [n.strip() for n in netlists]
    parts += [body.strip(), ".control", control.strip(), ".endc", ".end", ""]
    return "\n".join(parts)


def echo(name, expr):
    """Control lines that print one scalar as a RESULT line."""
    var = "r_" + re.sub(r"\W", "_", name)
    return f"let {var} = {expr}\necho \"RESULT {name} $&{var}\"\n"


def _ngspice():
    exe = shutil.which("ngspice")
    if exe is None:
        raise SimError("ngspice not found on PATH: install ngspice (>= 42, "
                       "with OSDI) to run the simulations")
    return exe


def run(deck_text, job, timeout=600, log_tail=30):
    """Run one deck in a fresh build/sim/<job>-<id>/; return (scalars, dir).

    scalars: dict of RESULT lines. Waveform files the deck wrote with
    wrdata are in dir (read them with read_wrdata).
    """
    exe = _ngspice()
    spiceinit = tech.kit_file(tech.KIT_NGSPICE / ".spiceinit")
    work = tech.BUILD / "sim" / f"{job}-{uuid.uuid4().hex[:8]}"
    work.mkdir(parents=True)
    # num_threads=1: parallel runs otherwise fight over cores (~50x slower).
    (work / ".spiceinit").write_text(spiceinit.read_text()
                                     + "\nset num_threads=1\n")
    (work / "deck.sp").write_text(deck_text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(tech.PDK_ROOT))
    try:
        proc = subprocess.run([exe, "-b", "deck.sp"], cwd=work, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimError(f"ngspice timed out after {timeout} s in {work}") \
            from exc
    log = proc.stdout + proc.stderr
    (work / "ngspice.log").write_text(log)
    scalars = {}
    for line in log.splitlines():
        m = re.match(r"RESULT (\S+) (\S+)", line)
        if m:
            scalars[m.group(1)] = float(m.group(2))
    bad = re.search(r"^(Error|.*\berror\b.*|.*Timestep too small.*|"
                    r".*singular matrix.*|.*no such vector.*|"
                    r".*simulation\(s\) aborted.*)$", log,
                    re.IGNORECASE | re.MULTILINE)
    if proc.returncode != 0 or bad or "RESULT" in deck_text and not scalars:
        tail = "\n".join(log.splitlines()[-log_tail:])
        raise SimError(f"ngspice failed in {work} (exit {proc.returncode}):"
                       f"\n{tail}")
    return scalars, work


def read_wrdata(path):
    """wrdata file (wr_singlescale, wr_vecnames) -> dict name -> array."""
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {n: data[:, i] for i, n in enumerate(names)}


WRDATA_SETUP = "set wr_singlescale\nset wr_vecnames\noption numdgt=9\n"


def workers():
    """Parallel ngspice runs: the cores this process may use (a 2-core
    taskset gives 2, whatever the machine has)."""
    return len(os.sched_getaffinity(0))


def run_many(jobs, n_workers=None):
    """Run (deck_text, job) pairs in parallel; results in the given order."""
    with concurrent.futures.ThreadPoolExecutor(n_workers or workers()) as pool:
        return list(pool.map(lambda j: run(*j), jobs))


def parallel(calls, quiet=True, n_workers=None):
    """{key: fn()} for {key: fn}, on a thread pool (each call an ngspice run
    or a few), with a progress line per finished call unless quiet."""
    t0, res = time.time(), {}
    with concurrent.futures.ThreadPoolExecutor(n_workers or workers()) as pool:
        futs = {pool.submit(f): k for k, f in calls.items()}
        for i, f in enumerate(concurrent.futures.as_completed(futs), 1):
            k = futs[f]
            try:
                res[k] = f.result()
            except BaseException:
                # the first failure ends the run: the calls not yet started
                # are dropped (only the running ones finish), not run for
                # an hour to a result that is thrown away
                pool.shutdown(wait=False, cancel_futures=True)
                raise
            if not quiet:
                label = " ".join(str(x) for x in k) if isinstance(k, tuple) else k
                print(f"[{time.time() - t0:6.1f} s] {i}/{len(calls)} {label}",
                      flush=True)
    return res
