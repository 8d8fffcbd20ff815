"""Our own Python models of the PRBS7 generator (x^7 + x^6 + 1).

full_rate: the sequence itself, s[n] = s[n-6] ^ s[n-7].

Interleaved: the half-rate architecture of the 24 Gb/s paper
(docs/refs/000_*.txt) at the granularity of half a clock period. Two chains
of seven latches, A1..A7 and B1..B7; in chain A the odd latches are
transparent while CK = 1 and the even ones while CK = 0, chain B the other
way round. A1 = A6 ^ B7, B1 = (B6 | INJ) ^ A7 (XOR latches), INJ = START &
~(OR of the detector taps). The output mux passes B7 while CK = 1 and A7
while CK = 0 (the latch of each pair that holds).

A latch that holds keeps its value; a transparent one takes its input,
evaluated on the settled values of this half step (a transparent latch can
feed another through the start detector), found by iterating to a fixed
point; a loop through a transparent latch that has none is an Oscillation.
"""

CHAINS = "AB"
LATCHES = [f"{c}{k}" for c in CHAINS for k in range(1, 8)]
# Start detector taps. Not B1: INJ reaches B1 while B1 is transparent, so
# B1 as a tap closes an inverting loop (B1 -> detector -> INJ -> B1) that
# oscillates in the all-zero state; B2 holds then and sees the same bit
# half a period later.
TAPS = ("A1", "A3", "A5", "A7", "B2", "B3", "B5", "B7")


class Oscillation(RuntimeError):
    pass


def full_rate(n, seed=(1, 0, 0, 0, 0, 0, 0)):
    s = list(seed)
    while len(s) < n:
        s.append(s[-6] ^ s[-7])
    return s[:n]


def period(bits):
    """Smallest p with bits[i] == bits[i + p] over all of bits; bits must
    hold at least two of its periods."""
    for p in range(1, len(bits) // 2 + 1):
        if all(bits[i] == bits[i + p] for i in range(len(bits) - p)):
            return p
    raise ValueError("no period within half of the bits")


def rising_edges(one_period):
    """0 -> 1 steps of a periodic sequence, counted cyclically."""
    return sum(1 for i in range(len(one_period))
               if one_period[i - 1] == 0 and one_period[i] == 1)


def transparent(latch, ck):
    odd = int(latch[1]) % 2 == 1
    return ck == (odd == (latch[0] == "A"))


def latch_input(latch, v, start, taps):
    chain, k = latch[0], int(latch[1])
    other = "B" if chain == "A" else "A"
    if k > 1:
        return v[f"{chain}{k - 1}"]
    six = v[f"{chain}6"]
    if chain == "B":
        six |= start & (1 - max(v[t] for t in taps))   # | INJ
    return six ^ v[f"{other}7"]


def half_step(v, ck, start, taps=TAPS):
    """The latch values at the end of a half period with clock level ck."""
    cur = dict(v)
    for _ in range(2 * len(LATCHES) + 1):
        nxt = {n: latch_input(n, cur, start, taps) if transparent(n, ck) else v[n]
               for n in LATCHES}
        if nxt == cur:
            return cur
        cur = nxt
    raise Oscillation(f"no settled state with clock {ck}: a loop through a "
                      "transparent latch")


def interleaved(n_half, state=None, start=1, taps=TAPS):
    """Run n_half half periods (CK = 1 in the even ones) from state (latch
    name -> bit; default all zero, the models' power-up). Returns the
    output (mux) bit and the latch values of every half step."""
    v = dict(state) if state else dict.fromkeys(LATCHES, 0)
    out, states = [], []
    for t in range(n_half):
        ck = 1 if t % 2 == 0 else 0
        v = half_step(v, ck, start, taps)
        out.append(v["B7"] if ck else v["A7"])
        states.append(v)
    return out, states


def shift_of(bits, ref):
    """The k with bits[i] == ref[i + k] for all i (ref longer than bits by
    one period at least), or None."""
    for k in range(len(ref) - len(bits) + 1):
        if bits == ref[k:k + len(bits)]:
            return k
    return None
