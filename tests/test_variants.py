import pytest

from gumwood.blocks import channel, variants
from gumwood.budget import corners

CORNERS = corners()


def operating_point(netlist, corner, folder):
    return variants.rest(netlist, corner, folder)


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("variant", variants.ATTEMPTS, ids=lambda variant: variant.slug)
def test_each_variant_reaches_an_operating_point(tmp_path, variant, corner):
    found = operating_point(variant.netlist(), CORNERS[corner], tmp_path)
    assert all(-0.1 < value < CORNERS[corner]["vdd"] + 0.1 for value in found.values()), found


def test_variants_change_only_what_they_name():
    today = channel.channel_spice()
    attempt = {variant.slug: variant.netlist() for variant in variants.ATTEMPTS}
    assert "XCS SD SR cap_cmim" in today and "XLOADS OP VSS OM VSS VSS gw_decision_loads" in today
    for slug in ("diode_loaded_1", "diode_loaded_2", "diode_loaded_3"):
        assert "XCS SD SR cap_cmim" not in attempt[slug]
        assert "XLOADS OP VSS OM VSS VSS gw_decision_loads" not in attempt[slug]
    assert "XM3 OP OP VSS VSS sg13_lv_nmos w=6u l=0.5u" in attempt["diode_loaded_1"]
    assert "XM4 OP OM VSS VSS sg13_lv_nmos w=4.5u" in attempt["diode_loaded_1"]
    assert "XRS SD SR VSS rppd w=2u l=0.5u" in attempt["diode_loaded_3"]
    assert "XCS SD SR cap_cmim" in attempt["diode_loaded_4"]
    assert "XLOADS OP VSS OM VSS VSS gw_decision_loads" not in attempt["diode_loaded_4"]
    for slug in ("self_biased_1", "self_biased_2", "self_biased_3"):
        assert "gw_self_biased" in attempt[slug] and "gw_buffer_loads" not in attempt[slug]
    assert "XMN1 B INP S VSS sg13_lv_nmos" in attempt["self_biased_2"]
    assert "XMN1 B INP S VSS sg13_lv_nmos" not in attempt["self_biased_1"]
    assert "XH INP INM OUT VDD VSS gw_self_biased" in attempt["self_biased_3"]
    assert "XMCX" in today and "XMCX" not in attempt["bounded_1"] and "XCS SD SR" not in attempt["bounded_1"]
    assert "XLIMD DD DD SL VDD sg13_lv_pmos" in attempt["bounded_1"] and "XLIMD" in attempt["bounded_2"]
    assert "XCEILD DD DD VSS VSS sg13_lv_nmos w=1u l=0.13u" in attempt["bounded_3"]
    assert all(" m=" not in netlist for netlist in attempt.values())


def test_today_s_channel_renders_as_before_the_variants():
    """The template's options default to today's channel: no limiter, bleed or ceiling, the peaking capacitor in."""
    today = channel.channel_spice()
    for name in ("XLIMT", "XBLP", "XCEILD", "XMN1 B INP"):
        assert name not in today


def test_variants_have_unique_names_and_the_studied_ones_are_attempts():
    slugs = [variant.slug for variant in variants.ATTEMPTS]
    assert len(set(slugs)) == len(slugs)
    assert all(variant in variants.ATTEMPTS for variant in variants.STUDIED)
    assert {variant.route for variant in variants.STUDIED} == set(variants.ROUTES)
    with pytest.raises(KeyError, match="no variant nokit"):
        variants.named("nokit")


def test_a_netlist_without_the_channel_has_no_rest(tmp_path):
    with pytest.raises(variants.RestError, match="no operating point at tt"):
        variants.rest("* nothing\n", CORNERS["tt"], tmp_path)
