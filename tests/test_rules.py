"""The rule values we draw to (tech.RULE) are those of c4m-pdk-ihpsg13g2's
PDKMaster technology: a typo in tech.py, or a new kit release, shows here
before the kit DRC has to find it."""
import json

import pytest
from c4m.pdk import ihpsg13g2 as c4m

from ebcml import tech

P = c4m.tech.primitives
NMOS = P["sg13g2_lv_nmos"].computed


def enc(e):
    """The larger value of a (possibly asymmetric) PDKMaster enclosure."""
    return max(e.spec) if isinstance(e.spec, tuple) else e.spec



C4M = {
    "Activ.width": P["Activ"].min_width, "Activ.space": P["Activ"].min_space,
    "GatPoly.width": P["GatPoly"].min_width, "GatPoly.space": P["GatPoly"].min_space,
    "Gat.ext": NMOS.min_polyactive_extension, "Activ.ext_gate": NMOS.min_sd_width,
    "Cont.size": P["Cont"].width, "Cont.space": P["Cont"].min_space,
    "Cont.enc": enc(P["Cont"].min_bottom_enclosure[0]),
    "Cont.gate_space": NMOS.min_contactgate_space,
    "Cont.m1_enc": enc(P["Cont"].min_top_enclosure[0]),
    "Metal1.width": P["Metal1"].min_width, "Metal1.space": P["Metal1"].min_space,
    "Metal2.width": P["Metal2"].min_width, "Metal2.space": P["Metal2"].min_space,
    "Via1.size": P["Via1"].width, "Via1.space": P["Via1"].min_space,
    "Via1.enc": enc(P["Via1"].min_bottom_enclosure[0]),
    "Via2.size": P["Via2"].width,
    "Via2.enc": enc(P["Via2"].min_bottom_enclosure[0]),
    "Rppd.pSD_enc": enc(P["Rppd"].min_implant_enclosure[0]),
    "SalBlock.poly_space": P["Rppd"].min_contact_space,
}


@pytest.mark.parametrize("rule", sorted(C4M))
def test_rule_value_is_c4m_value(rule):
    assert tech.RULE[rule] == pytest.approx(C4M[rule]), rule


def test_min_l_is_c4m_value():
    assert tech.L_MIN == pytest.approx(P["sg13g2_lv_nmos"].computed.min_l)


# --- the abutment rule (tech.EDGE_KEEP) against the kit's own rule file
KIT_RULES = json.loads(
    (tech.KIT_KLAYOUT / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json")
    .read_text())["drc_rules"]
# Our rule names that the kit writes for every metal above Metal1 as Mn/Vn
# (and Sal.d, which covers Activ and GatPoly, once).
KIT_NAME = {"M2.b": "Mn_b", "M3.b": "Mn_b", "V2.b": "Vn_b", "Sal.d.poly": "Sal_d",
            "M2.e": "Mn_e", "M3.e": "Mn_e"}


def kit_value(rule, suffix=""):
    return KIT_RULES[KIT_NAME.get(rule, rule.replace(".", "_")) + suffix]


@pytest.mark.parametrize("rule", sorted(tech.EDGE_SPACE_RULES))
def test_edge_space_rule_is_the_kits(rule):
    assert tech.EDGE_SPACE_RULES[rule][2] == pytest.approx(kit_value(rule)), rule


@pytest.mark.parametrize("rule", sorted(tech.EDGE_WIDE_RULES))
def test_edge_wide_rule_is_the_kits(rule):
    _layer, width, space = tech.EDGE_WIDE_RULES[rule]
    assert (width, space) == pytest.approx((kit_value(rule, "_w"), kit_value(rule))), rule


# The PMOS rules of ebcml_rbias (no PDKMaster value to compare): the kit's.
KIT_RULE_OF = {"pSD.enc_pactiv": "pSD_c", "pSD.gate_enc": "pSD_i",
               "NWell.enc_pactiv": "NW_c"}


@pytest.mark.parametrize("rule", sorted(KIT_RULE_OF))
def test_pmos_rule_value_is_the_kits(rule):
    assert tech.RULE[rule] == pytest.approx(KIT_RULES[KIT_RULE_OF[rule]]), rule


def test_nwell_keep_holds_the_nwell_rules():
    """NWell keeps half NW.b (all our wells are VDD: the same-net space);
    with Activ's keep that also clears NW.d (N+Activ) and NW.f (ties)."""
    rules = {r: v for r, v in tech.EDGE_SPACE_RULES.items() if "NWell" in v[:2]}
    assert sorted(rules) == ["NW.b", "NW.d", "NW.f"]
    assert tech.EDGE_KEEP["NWell"] * 2 == pytest.approx(tech.EDGE_SPACE_RULES["NW.b"][2])


def keep_faults(keep, wide_keep):
    """Rules that two shapes, each keeping its distance from a shared edge,
    could break; and layers whose keep no rule needs (not the least value)."""
    faults = []
    tight = set()
    for rule, (a, b, space) in tech.EDGE_SPACE_RULES.items():
        gap = round(keep[a] + keep[b], 3)
        if gap < space:
            faults.append(f"{rule}: {a} {keep[a]} + {b} {keep[b]} < {space}")
        tight |= {a, b} if gap == space else set()
        # on the 5 nm grid a half-space rounds up: within one step is tight
        tight |= {a} if a == b and gap - space <= 0.005 else set()
    for rule, (layer, _w, space) in tech.EDGE_WIDE_RULES.items():
        if round(wide_keep[layer] + keep[layer], 3) < space:
            faults.append(f"{rule}: wide {layer} {wide_keep[layer]} + {keep[layer]} < {space}")
    spaced = {x for a, b, _s in tech.EDGE_SPACE_RULES.values() for x in (a, b)}
    faults += [f"{layer}: keep {keep[layer]} is more than a rule needs"
               for layer in spaced - tight]
    faults += [f"{layer}: no spacing rule, keep {keep[layer]} not 0"
               for layer in set(keep) - spaced if keep[layer]]
    return faults


def test_edge_keep_meets_every_rule_and_no_more():
    assert keep_faults(tech.EDGE_KEEP, tech.EDGE_KEEP_WIDE) == []


@pytest.mark.parametrize("layer", sorted(tech.EDGE_KEEP))
def test_edge_keep_one_step_less_breaks_a_rule(layer):
    """Just past the limit: any keep 5 nm (one grid step) smaller lets two
    abutting shapes break a kit rule; 5 nm larger is more than needed."""
    keep = dict(tech.EDGE_KEEP)
    if keep[layer] == 0:
        return          # PolyRes: no rule, the keep is "inside the cell"
    keep[layer] = round(keep[layer] - 0.005, 3)
    assert any(not f.endswith("needs") for f in keep_faults(keep, tech.EDGE_KEEP_WIDE))
    keep[layer] = round(tech.EDGE_KEEP[layer] + 0.005, 3)
    assert any(f.startswith(f"{layer}: keep") for f in keep_faults(keep, tech.EDGE_KEEP_WIDE))


@pytest.mark.parametrize("layer", sorted(tech.EDGE_KEEP_WIDE))
def test_edge_keep_wide_one_step_less_breaks_its_rule(layer):
    wide = dict(tech.EDGE_KEEP_WIDE)
    wide[layer] = round(wide[layer] - 0.005, 3)
    assert keep_faults(tech.EDGE_KEEP, wide) != []
