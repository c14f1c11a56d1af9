import re
import subprocess

import pytest

from gumwood.blocks import channel, variants
from gumwood.budget import corners, spiceinit
from gumwood.kit import Kit

CORNERS = corners()
NODES = ("xdut.dd", "xdut.dr", "xdut.op", "xdut.om", "xdut.b1p", "xdut.b1m", "xdut.b2p", "xdut.b2m", "xdut.b3", "out")


def operating_point(netlist, corner, folder):
    """{node: voltage} at rest, from the kit's corner sections, with neither .nodeset nor .ic."""
    models = Kit().models
    dio = corner["process"] if corner["process"] in ("ss", "ff") else "tt"
    deck = "\n".join([
        f"operating point at {corner['name']}",
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{corner['res']}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{corner['hbt']}",
        f".lib {models}/cornerDIO.lib dio_{dio}",
        ".option rshunt=1e12 gmin=1e-14",
        f".temp {corner['temp']}",
        ".include cells.spice",
        f"Vdd vdd 0 {corner['vdd']}",
        "Ivbe vdd vbe 100u", "XQVBE vbe vbe 0 0 npn13G2 Nx=4", "Evref vref offset vbe 0 1", "Voffset offset 0 0.27",
        "Iref iref 0 2.5u", "Ibias ibias 0 10u", "Cin in 0 0.3p", "Iin in 0 0", "Cout out 0 20f",
        "XDUT vdd 0 in iref vref ibias out gw_channel",
        ".control", "op", *(f"print v({node})" for node in NODES), ".endc", ".end", ""])
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "cells.spice").write_text(netlist)
    (folder / "op.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True)
    found = {name: float(value) for name, value in re.findall(r"^v\(([\w.]+)\)\s*=\s*(\S+)$", done.stdout, re.M)}
    assert not done.returncode and len(found) == len(NODES), done.stdout[-2000:] + done.stderr[-2000:]
    return found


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
