"""The PRBS7 demonstrator (src/ebcml/prbs.py).

First our own Python model (tests/cases/prbs7_model.py): the sequence's
period and balance, the half-rate interleaved architecture giving the same
sequence, the start logic. Then the structural Verilog over our cell models
(lib/ebcml.v) in Icarus: from the models' all-zero power-up, START takes it
into the sequence, which equals the model bit by bit, and TRIG repeats every
127 bits. Each check has a planted fault that it must catch.
"""
import math
import sys
from pathlib import Path

import pytest

from ebcml import __main__ as cli, prbs
from ebcml.checks import verilog_tb

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import prbs7_model as model  # noqa: E402

PERIOD = 127
# Half a clock period = one output bit. With the models' typ delays every
# latch input and output settles within prbs.settle_ps of a clock edge
# (about 1 ns: the start detector's chain of OR gates and level shifters
# into B1); the models check no setup time, so the half period is twice
# that, rounded up to 0.5 ns, and the bits are sampled at 90 % of it.
HALF_PS = 500 * math.ceil(2 * prbs.settle_ps(cli.typ_delays()) / 500)
N_BITS = 6 * PERIOD


# --- the Python model -------------------------------------------------------

def sequence_faults(bits_one_period):
    faults = []
    p = model.period(bits_one_period * 3)
    if p != PERIOD:
        faults.append(f"period {p}, not {PERIOD}")
    ones = sum(bits_one_period[:p])
    if (ones, p - ones) != (64, 63):
        faults.append(f"{ones} ones and {p - ones} zeros a period, not 64 and 63")
    if model.rising_edges(bits_one_period[:p]) != 32:
        faults.append(f"{model.rising_edges(bits_one_period[:p])} rising edges a "
                      "period, not 32 (five DIV2 would not divide to the period)")
    return faults


def test_full_rate_sequence():
    assert sequence_faults(model.full_rate(PERIOD)) == []


def test_planted_wrong_polynomial_fails():
    """x^7 + x^2 + 1 (taps 5 and 7) is reducible: not a 127-bit m-sequence."""
    s = [1, 0, 0, 0, 0, 0, 0]
    while len(s) < PERIOD:
        s.append(s[-5] ^ s[-7])
    assert any("period" in f for f in sequence_faults(s))


def test_interleaved_architecture_gives_the_sequence():
    """From the all-zero power-up with START = 1 the latch-level model,
    one bit a half period, leaves zero and then equals the full-rate
    sequence up to a shift (so a(t) = a(t-6) ^ b(t-7), b(t) = b(t-6) ^
    a(t-7) interleave to s(t) = s(t-6) ^ s(t-7))."""
    out, _ = model.interleaved(4 * PERIOD)
    first = out.index(1)
    assert model.shift_of(out[first:], model.full_rate(5 * PERIOD)) is not None


def test_planted_interleaved_against_wrong_sequence_fails():
    out, _ = model.interleaved(4 * PERIOD)
    s = [1, 0, 0, 0, 0, 0, 0]
    while len(s) < 5 * PERIOD:
        s.append(s[-7] ^ s[-1])        # x^7 + x + 1: another m-sequence
    assert model.shift_of(out[out.index(1):], s) is None


def test_detector_taps():
    """All eight taps zero in the all-zero state; never all zero, at any
    half period, while the sequence runs (START may stay high)."""
    zero = dict.fromkeys(model.LATCHES, 0)
    assert all(zero[t] == 0 for t in model.TAPS)
    assert model.TAPS == tuple(prbs.DETECTOR_TAPS)
    _, states = model.interleaved(6 * PERIOD)
    running = states[4 * PERIOD:]
    assert not any(all(v[t] == 0 for t in model.TAPS) for v in running)
    # START held low: the all-zero state is a lock
    out, _ = model.interleaved(2 * PERIOD, start=0)
    assert set(out) == {0}


def test_planted_tap_b1_oscillates():
    """B1 as a tap: INJ reaches B1 while B1 is transparent, an inverting
    loop; the model finds no settled state in the all-zero start."""
    taps = ("A1", "A3", "A5", "A7", "B1", "B3", "B5", "B7")
    with pytest.raises(model.Oscillation):
        model.interleaved(10, taps=taps)


def test_planted_detector_sees_zero_while_running():
    """A detector of four A taps only is all zero in the running sequence
    (run of zeros), which the check must see."""
    _, states = model.interleaved(6 * PERIOD)
    taps = ("A1", "A3", "A5", "A7")
    assert any(all(v[t] == 0 for t in taps) for v in states[4 * PERIOD:])


# --- the netlist ------------------------------------------------------------

def test_netlist_is_well_formed():
    assert prbs.check() == []


def test_planted_missing_feedback_shift_fails():
    """B7 straight into A1's level-2 input, without its lsbuf."""
    insts = [(i, c, {**conn, "B": "b7"} if i == "A1" else conn)
             for i, c, conn in prbs.instances()]
    assert any("A1.B" in f and "shifted 0 steps, not 1" in f for f in prbs.check(insts))


def test_cdl_ports_follow_the_cell_cdl():
    """Every X line has the cell's .SUBCKT port count and names a cell
    of cdl/ (the LVS reference)."""
    subckt = {}
    for f in (cli.tech.REPO / "cdl").glob("*.cdl"):
        for line in f.read_text().splitlines():
            if line.upper().startswith(".SUBCKT"):
                name, *ports = line.split()[1:]
                subckt[name] = ports
    lines = prbs.cdl_text().splitlines()
    x_lines = [ln.split() for ln in lines if ln.startswith("X")]
    assert len(x_lines) == len(prbs.instances())
    for x in x_lines:
        cell, nets = x[-1], x[1:-1]
        assert cell in subckt and len(nets) == len(subckt[cell]), x
        assert nets[-3:] == ["VBN", "VDD", "VSS"], x


def _simulate(tmp_path, insts=None, start=1):
    text = cli.VERILOG_PATH.read_text() + "\n" + prbs.verilog_text(insts)
    tb = verilog_tb.prbs_tb(prbs.NAME, HALF_PS, N_BITS, start)
    out = verilog_tb.run(tmp_path, text, prbs.NAME, tb)
    pairs = {"10": 1, "01": 0}
    rows = [ln.split()[1:] for ln in out.splitlines() if ln.startswith("S ")]
    assert len(rows) == N_BITS, out[-2000:]
    return [pairs.get(z, "x") for z, _ in rows], [pairs.get(t, "x") for _, t in rows]


def output_faults(z, trig):
    """Z against the model's sequence, TRIG's period; z, trig one sample
    a bit from power-up."""
    if 1 not in z:
        return [f"all-zero state persists: Z stayed 0 over all {len(z)} bits "
                "(the start logic never injected a 1)"]
    first = z.index(1)
    run = z[first:]
    if len(run) < 3 * PERIOD:
        return [f"only {len(run)} bits after the start, fewer than 3 periods"]
    ref = model.full_rate(PERIOD + 7)
    phase = model.shift_of(run[:7], ref)   # 7 bits fix the phase of an m-sequence
    if phase is None:
        return [f"bits {run[:7]} after the start are not in the sequence"]
    want = [ref[(phase + i) % PERIOD] for i in range(len(run))]
    wrong = [first + i for i, (a, b) in enumerate(zip(run, want)) if a != b]
    faults = []
    if wrong:
        faults.append(f"Z differs from the model at {len(wrong)} of {len(run)} "
                      f"bits, first at bit {wrong[0]}")
    # the dividers may still ripple into step during the first period
    settled = trig[first + PERIOD:]
    if "x" in settled:
        faults.append("TRIG has x after the start")
    else:
        try:
            p = model.period(settled)
        except ValueError:
            p = None
        if p != PERIOD:
            faults.append(f"TRIG period {p} bits, not {PERIOD}")
    return faults


def test_prbs_matches_model(tmp_path):
    z, trig = _simulate(tmp_path)
    assert output_faults(z, trig) == []


def test_planted_taps_6_7_swapped_fails(tmp_path):
    """A1 = A7 ^ B6 and B1 = (B7 | INJ) ^ A6 in the netlist."""
    swap = {("A1", "A"): "a7", ("FBA", "A"): "a6", ("FBB", "A"): "b6",
            ("INJOR", "A"): "b7"}
    insts = [(i, c, {k: swap.get((i, k), v) for k, v in conn.items()})
             for i, c, conn in prbs.instances()]
    assert prbs.check(insts) == []          # levels fine: only the model sees it
    z, trig = _simulate(tmp_path, insts)
    faults = output_faults(z, trig)
    assert any("differs from the model" in f or "not in the sequence" in f
               for f in faults), faults


def test_planted_start_tied_low_fails(tmp_path):
    z, trig = _simulate(tmp_path, start=0)
    faults = output_faults(z, trig)
    assert faults and "all-zero state persists" in faults[0], faults
