"""ngspice characterisation of the cells, and planted faults every check
must catch. Planted netlists are edited copies of the CDL, written to
tmp_path (the CDLs themselves are never touched)."""
import re

import pytest

from ebcml import cells, characterize as ch, sim, tech

LOGIC = cells.logic_cells()


def cdl(name):
    return (ch.CDL_DIR / f"{name}.cdl").read_text()


def planted(tmp_path, name, *edits):
    """A copy of a cell's CDL with device lines edited. Each edit is
    (device, nodes, params): the line's first nodes replaced by `nodes`
    (None: kept) and the `params` dict set. Lines are found by device name,
    so the edit survives unrelated changes of the CDL."""
    lines = cdl(name).splitlines()
    for device, nodes, params in edits:
        hits = [i for i, l in enumerate(lines) if l.split()[:1] == [device]]
        assert len(hits) == 1, device
        tok = lines[hits[0]].split()
        if nodes:
            tok[1:1 + len(nodes)] = nodes
        for key, value in params.items():
            k = next(i for i, t in enumerate(tok) if t.startswith(key + "="))
            tok[k] = f"{key}={value}"
        lines[hits[0]] = " ".join(tok)
    path = tmp_path / f"{name}_planted.cdl"
    path.write_text("\n".join(lines) + "\n")
    return path.read_text()


# --------------------------------------------------------------------------
# Runner

def test_unknown_corner_is_named():
    with pytest.raises(ValueError, match=r"'tt'.*typ, slow, fast"):
        sim.corner("tt")


def test_cdl_to_spice_devices():
    text = ("R1 a b 12.5\nR$2 a b rppd w=1u l=2u\nRL a b VSS rppd w=1u\n"
            "M$1 a\n+ b c d sg13_lv_nmos w=1u\nX0 a b c d sg13_lv_nmos w=1u\n"
            "X1 a b / foo\nC1 a b 1f\n")
    out = sim.cdl_to_spice(text).splitlines()
    assert out == ["R1 a b 12.5", "XR$2 a b 0 rppd w=1u l=2u",
                   "XRL a b VSS rppd w=1u",
                   "XM$1 a b c d sg13_lv_nmos w=1u",
                   "X0 a b c d sg13_lv_nmos w=1u", "X1 a b foo", "C1 a b 1f"]


def test_missing_ngspice(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(sim.SimError, match="ngspice not found"):
        ch.bias_dc("typ")


def test_ngspice_error_has_log_tail():
    bad = "Vx a 0 1\nXbad a 0 no_such_model\n"
    with pytest.raises(sim.SimError, match="ngspice failed"):
        sim.run(sim.deck("typ", bad, "op\n" + sim.echo("x", "v(a)")), "bad")


def test_port_order_read_from_subckt(tmp_path):
    """An 'extracted' netlist with other port order and X device lines gives
    the same operating point: pins are mapped by name."""
    text = cdl("ebcml_buf_1")
    text = text.replace(".SUBCKT ebcml_buf_1 A_P A_N Z_P Z_N VBN VDD VSS",
                        ".subckt ebcml_buf_1 VSS Z_N VDD A_N VBN Z_P A_P")
    text = re.sub(r"^M", "X", text, flags=re.M)
    ref = ch.dc_logic("ebcml_buf_1", "typ")
    got = ch.dc_logic("ebcml_buf_1", "typ", netlist_text=text)
    assert not got["errors"]
    for a, b in zip(ref["rows"], got["rows"]):
        assert a["diff"] == pytest.approx(b["diff"], abs=1e-6)


def test_unmapped_port_is_an_error():
    with pytest.raises(ValueError, match="port XYZ"):
        sim.instance("d", "c", ["A", "XYZ"], {"A": "a"})


# --------------------------------------------------------------------------
# Logic cells

@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("name", LOGIC)
def test_dc_logic_and_swing(name, corner):
    r = ch.dc_logic(name, corner)
    assert not r["errors"], r["errors"]
    assert len(r["rows"]) == 2 ** len(cells.CELLS[name]["inputs"])


@pytest.mark.parametrize("name", LOGIC)
def test_swing_vs_IR_typ(name):
    r = ch.swing_vs_IR(name, "typ")
    assert not r["errors"], r["errors"]


@pytest.fixture(scope="module")
def delays():
    return ch.delays(LOGIC)


@pytest.mark.parametrize("name", LOGIC)
def test_delay_sane(delays, name):
    # Not a limit: the bench must find two edges and load must cost time.
    for corner in ("typ", "slow", "fast"):
        fo1, fo4 = delays[name, corner, 1][2], delays[name, corner, 4][2]
        assert 0 < fo1 < fo4 < 1e-9


@pytest.mark.parametrize("name", LOGIC)
def test_toggle_rate_typ_slow(name):
    for corner in ("typ", "slow"):
        assert ch.toggle_rate(name, corner) > 1e9


def test_toggle_criterion_fails_with_heavy_load(tmp_path):
    """Planted: 200 fF on each output; the good cell passes at 5 GHz, the
    loaded one must not."""
    name = "ebcml_buf_1"
    dc_swing = min(min(r["swing"]) for r in ch.dc_logic(name)["rows"])
    heavy = cdl(name).replace(".ENDS", "CZP Z_P VSS 200f\nCZN Z_N VSS 200f"
                                       "\n.ENDS")
    assert ch.toggle_passes(name, "typ", 5e9, dc_swing)
    assert not ch.toggle_passes(name, "typ", 5e9, dc_swing, heavy)


# --------------------------------------------------------------------------
# Planted faults in the buffer

def test_swapped_outputs_fail_logic(tmp_path):
    # Pins map by name, so the swap is inside: the pair drives the other
    # load (renaming ports on the .subckt line would change nothing).
    text = planted(tmp_path, "ebcml_buf_1", ("M1P", ["Z_P"], {}),
                   ("M1N", ["Z_N"], {}))
    r = ch.dc_logic("ebcml_buf_1", "typ", text)
    assert len(r["errors"]) == 2


def test_long_load_resistor_fails_swing_vs_IR(tmp_path):
    text = planted(tmp_path, "ebcml_buf_1", ("RLP", None, {"l": "16.8u"}))
    r = ch.swing_vs_IR("ebcml_buf_1", "typ", text)
    assert any("loads Z_P" in e for e in r["errors"])
    assert any("swings differ" in e for e in r["errors"])


def test_narrow_tail_fails_mirror(tmp_path):
    # 6u instead of 8u: the swing still passes, only the mirror check sees it.
    text = planted(tmp_path, "ebcml_buf_1", ("MT1", None, {"w": "6u"}),
                   ("MT2", None, {"w": "6u"}))
    r = ch.dc_logic("ebcml_buf_1", "typ", text)
    assert r["errors"] and all("bias units" in e for e in r["errors"])


# --------------------------------------------------------------------------
# Headroom

@pytest.fixture(scope="module")
def headroom_rows():
    return ch.headroom("slow")


@pytest.mark.parametrize("depth", [1, 2, 3])
def test_headroom_table(headroom_rows, depth):
    assert (tech.BUILD / "reports" / "headroom.md").exists()
    row = next(r for r in headroom_rows if r["depth"] == depth)
    assert row["ok"], (f"depth {depth}: V(T) {row['v_t']:.3f} V < "
                       f"{tech.MIN_TAIL_STACK_V} V at slow")


def test_headroom_check_fails_on_textbook_levels():
    """Planted: two follower shifts at level 3 starve the tail."""
    rows = ch.headroom("slow", depths=(3,), scheme="textbook", report=False)
    assert not rows[0]["ok"] and rows[0]["margin"] < 0


# --------------------------------------------------------------------------
# Cells without logic

@pytest.mark.parametrize("corner", list(tech.CORNERS))
def test_bias_dc(corner):
    r = ch.bias_dc(corner)
    assert not r["errors"], r["errors"]


def test_bias_check_fails_on_missing_segment(tmp_path):
    text = planted(tmp_path, "ebcml_bias", ("RB2", None, {"l": "0.5u"}))
    assert ch.bias_dc("typ", text)["errors"]


@pytest.mark.parametrize("corner", list(tech.CORNERS))
def test_term_dc(corner):
    r = ch.term_dc(corner)
    assert not r["errors"], r["errors"]


def test_term_check_fails_on_wrong_resistor(tmp_path):
    # 11 % longer: just past the typ window and the P/N match.
    text = planted(tmp_path, "ebcml_term", ("RTN", None, {"l": "6.2u"}))
    errors = ch.term_dc("typ", text)["errors"]
    assert errors and all("A_N" in e for e in errors)
