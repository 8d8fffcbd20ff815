"""Stated DC test of the tap and fill cells (no logic, no devices): on their
Magic-extracted netlists, with VDD, VBN and VSS driven at every corner, no
DC current flows between the rails: |I| < 1 nA on each source. (The bias
and termination cells' DC tests are in test_postlayout.py.) And the
replica bias's stated test: the fast buffer it biases holds the family's
swing (its hand CDL and its extraction), with planted twins."""
import re

import pytest

from ebcml import tech
from ebcml.characterize import dc, sim
from ebcml.checks import extract

LEAK_LIMIT_A = 1e-9


def rail_currents(text, name, corner):
    ports = sim.subckt_ports(sim.cdl_to_spice(text), name)
    v = sim.vdd(corner)
    body = "\n".join([f"Vvdd vdd 0 {v}", "Vvbn vbn 0 0.7",
                      sim.instance("dut", name, ports,
                                   {"VDD": "vdd", "VBN": "vbn", "VSS": "0"})])
    control = "op\n" + "\n".join(sim.echo(k, f"i(v{k})") for k in ("vdd", "vbn"))
    res, _ = sim.run(sim.deck(corner, body, control, [sim.cdl_to_spice(text)]),
                     f"{name}-rails-{corner}")
    return res


@pytest.fixture(scope="module")
def netlists(library):
    return {n: extract.extract(n).read_text() for n in ("ebcml_tap", "ebcml_fill")}


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
@pytest.mark.parametrize("name", ["ebcml_tap", "ebcml_fill"])
def test_no_dc_path_between_rails(netlists, name, corner):
    res = rail_currents(netlists[name], name, corner)
    assert all(abs(i) < LEAK_LIMIT_A for i in res.values()), res


def test_planted_rail_short_fails(netlists):
    text = netlists["ebcml_tap"].replace(".ends", "Rshort VDD VSS 1e6\n.ends", 1)
    res = rail_currents(text, "ebcml_tap", "typ")
    assert not all(abs(i) < LEAK_LIMIT_A for i in res.values())


# --------------------------------------------------------------------------
# The replica bias: an ebcml_buf_10 (hand CDL) biased by it swings within
# tech.RBIAS_SWING_TOL of the fast family's swing at every corner.

RBIAS = "ebcml_rbias"
CORNERS = ["typ", "slow", "fast"]


def rbias_cdl():
    return (tech.REPO / "cdl" / f"{RBIAS}.cdl").read_text()


def replica_load_halved(text):
    """The replica's load string cut to its first half (RP1..RP5 to ZR)."""
    n = tech.RBIAS_LOAD_SEGMENTS
    keep = [ln for ln in text.splitlines()
            if not re.match(rf"RP({'|'.join(str(k) for k in range(n // 2 + 1, n + 1))}) ", ln)]
    out = "\n".join(keep) + "\n"
    old = f"RP{n // 2} P{n // 2 - 1} P{n // 2} "
    assert old in out
    return out.replace(old, f"RP{n // 2} P{n // 2 - 1} ZR ")


def ota_inputs_swapped(text):
    out = text.replace("MA1 X VREF CS", "MA1 X ZR CS").replace("MA2 G ZR CS", "MA2 G VREF CS")
    assert out != text
    return out


@pytest.mark.parametrize("corner", CORNERS)
def test_rbias_holds_the_fast_swing(corner):
    r = dc.rbias_swing(corner)
    assert r["errors"] == [], r


@pytest.mark.parametrize("corner", CORNERS)
def test_rbias_extracted_holds_the_fast_swing(library, corner):
    r = dc.rbias_swing(corner, extract.extract(RBIAS).read_text())
    assert r["errors"] == [], r


@pytest.mark.parametrize("plant", [replica_load_halved, ota_inputs_swapped])
@pytest.mark.parametrize("corner", CORNERS)
def test_planted_rbias_fault_fails(plant, corner):
    """Planted: the replica's load halved (the loop then holds half the
    drop at twice the current: the buffer swings ~1.5x), or the OTA's
    inputs swapped (positive feedback: VBN at a rail)."""
    r = dc.rbias_swing(corner, plant(rbias_cdl()))
    assert r["errors"] and "more than" in r["errors"][0], r


@pytest.mark.parametrize("side", [1, -1])
def test_rbias_swing_gate_just_past_its_limit(side):
    """A swing RBIAS_SWING_TOL + 0.1 % away (above and below) fails,
    RBIAS_SWING_TOL - 0.1 % away passes."""
    want = tech.FAMILIES["fast"]["swing"]
    for off, fails in ((0.001, True), (-0.001, False)):
        swing = want * (1 + side * (tech.RBIAS_SWING_TOL + off))
        assert bool(dc.rbias_swing_faults(swing, "typ")) == fails, (side, off)
