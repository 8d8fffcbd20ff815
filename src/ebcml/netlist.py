"""A small parser for the hand-written CDL (SPICE subcircuit) netlists.

Only what the cell CDLs use: `.SUBCKT`/`.ENDS`, `*` comments, `+` line
continuation, `M` lines (d g s b model key=value...) and `R` lines
(n1 n2 [bulk] model key=value...). Anything else is an error that names the
line, so a malformed reference netlist cannot pass a check by being skipped.
"""
import re
from dataclasses import dataclass, field


class NetlistError(ValueError):
    """Malformed or unsupported netlist text."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str            # e.g. sg13_lv_nmos, rppd; "resistor" for a bare R value
    nodes: tuple          # M: (d, g, s, b); R: (n1, n2) or (n1, n2, bulk)
    params: dict = field(hash=False)   # key -> float (SI units) or str


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list


_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
           "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$",
                     re.IGNORECASE)


def value(text):
    """'8u' -> 8e-06; None if `text` is not a SPICE number."""
    m = _NUMBER.match(text)
    if not m:
        return None
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


def _logical_lines(text):
    """(line number, text) with comments dropped and '+' continuations joined."""
    out = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise NetlistError(f"line {number}: continuation '+' with "
                                   f"nothing to continue: {raw!r}")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
        else:
            out.append((number, line))
    return out


def _device(number, line):
    tok = line.split()
    positional, params = [], {}
    for t in tok[1:]:
        if "=" in t:
            key, _, val = t.partition("=")
            if not key or not val:
                raise NetlistError(f"line {number}: bad parameter {t!r}: {line!r}")
            num = value(val)
            params[key.lower()] = num if num is not None else val
        elif params:
            raise NetlistError(f"line {number}: node or model {t!r} after "
                               f"parameters: {line!r}")
        else:
            positional.append(t)
    letter = tok[0][0].upper()
    if letter == "M":
        if len(positional) != 5:
            raise NetlistError(f"line {number}: MOS line needs 4 nodes and a "
                               f"model, got {len(positional)} fields: {line!r}")
        for key in ("w", "l"):
            if not isinstance(params.get(key), float):
                raise NetlistError(f"line {number}: MOS line without numeric "
                                   f"{key}=: {line!r}")
        return Device(tok[0], positional[4], tuple(positional[:4]), params)
    if letter == "R":
        if not 3 <= len(positional) <= 4:
            raise NetlistError(f"line {number}: resistor line needs 2 or 3 "
                               f"nodes and a model or value: {line!r}")
        model = positional[-1]
        if value(model) is not None:   # "R1 a b 12.5": an ideal resistor
            params["r"], model = value(model), "resistor"
        else:
            for key in ("w", "l"):
                if not isinstance(params.get(key), float):
                    raise NetlistError(f"line {number}: {model} line without "
                                       f"numeric {key}=: {line!r}")
        return Device(tok[0], model, tuple(positional[:-1]), params)
    raise NetlistError(f"line {number}: unsupported device line "
                       f"(only M and R): {line!r}")


def parse(text):
    """All subcircuits of a CDL text: {name: Subckt}."""
    subckts, current = {}, None
    for number, line in _logical_lines(text):
        head = line.split()[0].upper()
        if head == ".SUBCKT":
            if current is not None:
                raise NetlistError(f"line {number}: .SUBCKT inside "
                                   f".SUBCKT {current.name}")
            tok = line.split()
            if len(tok) < 2:
                raise NetlistError(f"line {number}: .SUBCKT without a name")
            current = Subckt(tok[1], tok[2:], [])
        elif head == ".ENDS":
            if current is None:
                raise NetlistError(f"line {number}: .ENDS without .SUBCKT")
            subckts[current.name] = current
            current = None
        elif head.startswith("."):
            raise NetlistError(f"line {number}: unsupported control line: {line!r}")
        elif current is None:
            raise NetlistError(f"line {number}: device outside .SUBCKT: {line!r}")
        else:
            dev = _device(number, line)
            if any(d.name == dev.name for d in current.devices):
                raise NetlistError(f"line {number}: device {dev.name} defined twice")
            current.devices.append(dev)
    if current is not None:
        raise NetlistError(f".SUBCKT {current.name} has no .ENDS")
    return subckts


def subckt(text, name):
    """The subcircuit `name` of a CDL text."""
    found = parse(text)
    if name not in found:
        raise NetlistError(f"no .SUBCKT {name} in the netlist "
                           f"(found: {', '.join(found) or 'none'})")
    return found[name]
