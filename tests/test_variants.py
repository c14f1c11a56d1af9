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
@pytest.mark.parametrize("variant", variants.VARIANTS, ids=lambda variant: variant.name)
def test_each_variant_reaches_an_operating_point(tmp_path, variant, corner):
    found = operating_point(variant.netlist(), CORNERS[corner], tmp_path)
    assert all(-0.1 < value < CORNERS[corner]["vdd"] + 0.1 for value in found.values()), found


def test_variants_change_only_what_they_name():
    today = channel.channel_spice()
    loaded, buffered, both = (variant.netlist() for variant in variants.VARIANTS)
    assert "XCS SD SR cap_cmim" in today and "XCS SD SR cap_cmim" not in loaded
    assert "XLOADS OP VSS OM VSS VSS gw_decision_loads" not in loaded
    assert "XM3 OP OP VSS VSS sg13_lv_nmos w=6u l=0.5u" in loaded and "XM4 OP OM VSS VSS sg13_lv_nmos w=4.5u" in loaded
    assert "gw_self_biased" in buffered and "gw_buffer_loads" not in buffered
    assert "XCS SD SR cap_cmim" in buffered
    assert "gw_self_biased" in both and "XCS SD SR cap_cmim" not in both
    assert " m=" not in loaded + buffered + both
