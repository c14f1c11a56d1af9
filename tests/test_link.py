import re

import pytest

from gumwood import sizing
from gumwood.blocks.link import CHOSEN, link_spice
from gumwood.kit import Kit


def subcircuits(text):
    return dict(re.findall(r"^\.subckt (\w+) [^\n]*\n(.*?)^\.ends", text, re.M | re.S))


def instances(body):
    return [line.split() for line in body.splitlines() if line.strip() and not line.startswith("*")]


@pytest.fixture(scope="module")
def netlist():
    return link_spice()


def test_every_cell_holds_kit_devices_only(netlist):
    cells = subcircuits(netlist)
    assert set(cells) == {"gw_conveyor_detector", "gw_conveyor_reference", "gw_link_bias", "gw_decision", "gw_link",
                          "gw_link_sinks", "gw_link_folds", "gw_link_loads", "gw_decision_tails", "gw_decision_loads"}
    models = {"npn13G2", "sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"} | set(cells)
    for name, body in cells.items():
        for fields in instances(body):
            assert fields[0].startswith("X"), f"{name}: {fields[0]} is no subcircuit instance"
            model = next(field for field in fields if field in models)
            assert model, f"{name}: {fields[0]} names no kit device"
            assert not any(field.startswith("m=") for field in fields), f"{name}: {fields[0]} carries m="


def test_fault_devices_are_named(netlist):
    detector = subcircuits(netlist)["gw_conveyor_detector"]
    names = [fields[0] for fields in instances(detector)]
    assert "XQ1" in names
    assert [name for name in names if name.startswith("XQ2")] == ["XQ2_0", "XQ2_1"]
    decision = [fields[0] for fields in instances(subcircuits(netlist)["gw_decision"])]
    assert {"XM3", "XM4", "XM5", "XM6"} <= set(decision)


def test_a_bias_diode_needs_whole_fingers():
    with pytest.raises(ValueError, match="fold has 6 fingers, not a multiple of 4"):
        link_spice(CHOSEN | {"fold": {"w": 60, "l": 4, "ng": 6}})


@pytest.mark.parametrize("changes, message", [
    ({"tail_bias": {"w": 6, "l": 2, "ng": 2}}, "tail_bias has fingers of 3/2 um, tail of 2/2 um"),
    ({"tail": {"w": 8, "l": 2, "ng": 2}}, "tail_bias has fingers of 2/2 um, tail of 4/2 um"),
    ({"boost_bias": {"w": 5, "l": 1, "ng": 5}}, "boost_bias has fingers of 1/1 um, boost_load of 1/0.5 um"),
    ({"bias_copy": {"w": 10, "l": 2, "ng": 4}}, "bias_pmos has fingers of 2/2 um, bias_copy of 2.5/2 um"),
])
def test_a_bias_diode_takes_the_finger_of_its_devices(changes, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        link_spice(CHOSEN | changes)


def test_the_link_switches_at_the_reference_at_tt():
    corner = sizing.corner_settings("tt")
    models = Kit().models
    deck = f"""link threshold at tt, ideal VREF and IBIAS
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.temp {corner['temp']}
{link_spice()}
Vdd vdd 0 {corner['vdd']}
Vref vref 0 1.02
Ibias ibias 0 10u
Iref iref 0 2.5u
Iin in 0 0
XLINK in iref vref ibias op om dd dr vdd 0 gw_link
.control
dc Iin 0 5u 0.05u
let difference = v(op) - v(om)
meas dc switch when difference=0 cross=1
let threshold_ua = switch * 1e6
print threshold_ua
.endc
.end
"""
    threshold = sizing.simulate(deck, ["threshold_ua"])["threshold_ua"]
    assert threshold == pytest.approx(2.5, abs=0.05)
