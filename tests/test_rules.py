"""The rule values we draw to (tech.RULE) are those of c4m-pdk-ihpsg13g2's
PDKMaster technology: a typo in tech.py, or a new kit release, shows here
before the kit DRC has to find it."""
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
