import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from jinja2 import Environment, FileSystemLoader, StrictUndefined

from gumwood import sizing, stimulus
from gumwood.blocks import channel, link
from gumwood.cli import render_bench
from gumwood.kit import Kit
from test_link import instances, subcircuits

DEVICES = {"npn13G2", "sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}
BENCHES = ("pulse5u", "alt125", "alt1m25", "recovery", "tail", "threshold", "transfer", "rin", "pulse5u_wired",
           "alt125_wired", "alt125_bandgap")


@pytest.fixture(scope="module")
def netlist():
    return channel.channel_spice()


def test_the_channel_has_the_plan_ports(netlist):
    header = re.search(r"^\.subckt gw_channel (.*)$", netlist, re.M)[1]
    assert header.split() == ["VDD", "VSS", "IN", "IREF", "VREF", "IBIAS", "OUT"]


def test_every_instance_is_a_kit_device_or_an_own_subcircuit(netlist):
    cells = subcircuits(netlist)
    for name, body in cells.items():
        for fields in instances(body):
            assert fields[0].startswith("X"), f"{name}: {fields[0]} is an ideal element"
            model = [field for field in fields[1:] if "=" not in field][-1]
            assert model in DEVICES | set(cells), f"{name}: {fields[0]} is a {model}"
            assert not any(field.lower().startswith("m=") for field in fields), f"{name}: {fields[0]} carries m="


def test_probed_nets_are_nets_of_the_top_cell(netlist):
    body = subcircuits(netlist)["gw_channel"]
    nets = {node for fields in instances(body) for node in fields[1:] if "=" not in node}
    assert {"CD", "CR", "DD", "DR", "OP", "OM", "B1P", "B1M", "B2P", "B2M", "B3", "OUT"} <= nets
    names = [fields[0] for fields in instances(body)]
    assert "XCD" in names and "XDECAP" in names


def test_the_decoupling_is_two_picofarads():
    # the kit's typical cap_cmim: 1.5 fF/um2 of area and 0.04 fF/um of perimeter
    side, width = channel.DECOUPLING["side"], channel.DECOUPLING["width"]
    unit = 1.5 * width ** 2 + 0.04 * 4 * width
    assert side ** 2 * unit == pytest.approx(2000, rel=0.05)


def test_the_reference_filter_is_a_picofarad_on_dr_alone(netlist):
    # the kit's typical cap_cmim: 1.5 fF/um2 of area and 0.04 fF/um of perimeter
    side, width = channel.FILTER["side"], channel.FILTER["width"]
    unit = 1.5 * width ** 2 + 0.04 * 4 * width
    assert side ** 2 * unit == pytest.approx(950, rel=0.05)

    # one filter, both top plates on DR: DD, which carries the pulse, has none
    filters = [fields for fields in instances(subcircuits(netlist)["gw_channel"]) if fields[-1] == "gw_reference_filter"]
    assert filters == [["XFILTER", "DR", "DR", "VSS", "gw_reference_filter"]]


def test_the_q2_fault_halves_only_the_detector(tmp_path):
    root = tmp_path / "copy"
    shutil.copytree("gumwood/templates", root / "gumwood" / "templates")
    subprocess.run(["patch", "-p1", "--batch", "-i", str(Path("tests/faults/q2_area_halved.patch").resolve())], cwd=root,
                   check=True, capture_output=True)
    environment = Environment(loader=FileSystemLoader(root / "gumwood" / "templates"), undefined=StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    text = environment.get_template("channel_link.spice.j2").render(study=False, primitives="", **link.CHOSEN)
    cells = subcircuits(text)
    count = {name: sum(fields[0].startswith("XQ2") for fields in instances(cells[name]))
             for name in ("gw_conveyor_detector", "gw_conveyor_reference")}
    assert count == {"gw_conveyor_detector": 1, "gw_conveyor_reference": 2}


@pytest.mark.parametrize("name", BENCHES)
def test_each_bench_holds_the_channel_on_the_corner_supply(name):
    deck = render_bench(name)
    assert deck.startswith(f"* {name}: ")
    assert re.search(r"^Vdd vdd 0 \{vdd\}$", deck, re.M)
    assert re.search(r"^XDUT vdd 0 in iref vref ibias out gw_channel$", deck, re.M)
    assert re.search(r"^Cin in 0 0\.3p$", deck, re.M)


@pytest.mark.parametrize("name", ("pulse5u", "alt125", "alt1m25"))
def test_each_train_bench_has_a_step_cap_and_runs_its_train(name):
    deck = render_bench(name)
    step, stop, start, cap = re.search(r"^tran (\S+) (\S+) (\S+) (\S+)$", deck, re.M).groups()
    assert cap == "2p"
    assert float(stop) == pytest.approx(stimulus.TRAINS[name].stop())
    peaks = [pulse.peak for pulse in stimulus.TRAINS[name].pulses()]
    assert len(peaks) == 16 and peaks[0] == pytest.approx(21e-9)


@pytest.mark.parametrize("name", ("recovery", "tail"))
def test_each_sequence_bench_runs_its_whole_sequence(name):
    deck = render_bench(name)
    _, stop, _, cap = re.search(r"^tran (\S+) (\S+) (\S+) (\S+)$", deck, re.M).groups()
    assert cap == "2p"
    last = stimulus.STIMULI[name].pulses()[-1]
    assert float(stop) == pytest.approx(last.release() + 2e-9, rel=1e-3)
    assert "wrdata out.txt v(out)" in deck


def test_both_conveyors_carry_the_mirrored_clamp_and_the_deep_clamp(netlist):
    cells = subcircuits(netlist)
    for name in ("gw_conveyor_detector", "gw_conveyor_reference"):
        found = {fields[0]: fields for fields in instances(cells[name])}

        # the small clamp is a 1.25:1 mirror of the diode on k, at the same length, driven by 2 um from g
        assert found["XMD"][1:5] == ["k", "k", "VDD", "VDD"]
        assert found["XMCL"][1:3] == ["C", "k"]
        widths = [float(found[name][6].removeprefix("w=").removesuffix("u")) for name in ("XMCL", "XMD")]
        assert widths[0] == 1.25 * widths[1] and found["XMCL"][7] == found["XMD"][7]
        assert found["XMB"][1:3] == ["k", "g"] and found["XMB"][6] == "w=2u"

        # the common gate's well is its source
        assert found["XMC"][1:5] == ["D", "g", "C", "C"]

        # the deep clamp hangs on its own inverter from g
        assert found["XMBX"][1:3] == ["x", "g"] and found["XMPX"][1:3] == ["x", "g"]
        assert found["XMCX"][1:3] == ["C", "x"]
        assert found["XMCX"][6:] == ["w=40u", "l=0.13u", "ng=4"]


def test_the_link_study_keeps_its_single_clamp_and_common_gate():
    cells = subcircuits(link.link_spice())
    found = {fields[0]: fields for fields in instances(cells["gw_conveyor_detector"])}
    assert "XMCL" in found and not set(found) & {"XMD", "XMBX", "XMPX", "XMCX"}
    assert found["XMC"][4] == "VDD"


def test_the_bandgap_bench_draws_ibias_through_gw_bandgap_alone():
    deck = render_bench("alt125_bandgap")
    assert re.search(r"^XREF vdd 0 vref_bg iref_bg ibias vbg gw_bandgap$", deck, re.M)
    assert not re.search(r"^I\S* ibias ", deck, re.M | re.I)
    assert re.search(r"^Ibias ibias 0 10u$", render_bench("alt125"), re.M)

    # the same train, reference current and VREF as alt125
    same = re.compile(r"^(?:Iin|Iref|Evref|Voffset|Ivbe) .*$", re.M)
    assert len(same.findall(deck)) == 5 and same.findall(deck) == same.findall(render_bench("alt125"))


def test_power_is_averaged_over_the_sixteen_periods():
    deck = render_bench("alt125")
    window = re.search(r"^meas tran power_w avg supply_w from=(\S+) to=(\S+)$", deck, re.M).groups()
    assert [float(value) for value in window] == pytest.approx([20e-9, 52e-9])


def corner_deck(bench, corner="tt"):
    """A bench as signoff runs it at a corner, on the channel's schematic."""
    settings = sizing.corner_settings(corner)
    models = Kit().models
    title, body = bench.split("\n", 1)
    return (f"{title}\n.lib {models}/cornerMOSlv.lib mos_{settings['process']}\n"
            f".lib {models}/cornerHBT.lib hbt_{settings['hbt']}\n.lib {models}/cornerRES.lib res_{settings.get('res', 'typ')}\n"
            f".lib {models}/cornerCAP.lib cap_{settings.get('cap', 'typ')}\n.temp {settings['temp']}\n"
            f".param vdd={settings['vdd']}\n.option rshunt=1e12 gmin=1e-14\n{channel.channel_spice()}\n{body}\n.end\n")


def test_the_threshold_bench_still_gives_a_value_with_the_reference_at_11_ua():
    deck = corner_deck(render_bench("threshold", reference=11e-6))
    error = sizing.simulate(deck, ["error_ua"])["error_ua"]
    assert -1.5 < error < 1.0


def test_the_diode_load_fault_shrinks_m3_and_m6_only(tmp_path):
    root = tmp_path / "copy"
    shutil.copytree("gumwood", root / "gumwood", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "--batch", "-i", str(Path("tests/faults/diode_loads_shrunk.patch").resolve())],
                   cwd=root, check=True, capture_output=True)
    done = subprocess.run([sys.executable, "-c", "from gumwood.blocks import channel; print(channel.channel_spice())"],
                          cwd=root, check=True, capture_output=True, text=True)
    widths = {fields[0]: fields[6] for fields in instances(subcircuits(done.stdout)["gw_decision"])
              if fields[0] in ("XM3", "XM4", "XM5", "XM6")}
    assert widths == {"XM3": "w=0.15u", "XM6": "w=0.15u", "XM4": "w=0.15u", "XM5": "w=0.15u"}
    assert "w=0.3u" in subcircuits(channel.channel_spice())["gw_decision"]


def allowance_in_the_document():
    """{(net, other net, capacitance)} of the wiring allowance table in doc/gw_channel.rst, as the benches name them."""
    text = (Path(__file__).resolve().parent.parent / "doc" / "gw_channel.rst").read_text()
    found = re.search(r"^\.\. list-table:: Wiring allowance of the wired benches\n(.*?)(?=\n\S)", text, re.M | re.S)
    assert found, "doc/gw_channel.rst has no wiring allowance table"
    cells = re.findall(r"^   [* ] - (.*)$", found[1], re.M)
    assert cells[:3] == ["net", "to", "capacitance"] and len(cells) % 3 == 0

    def node(name):
        name = name.strip("`")
        return {"VSS": "0", "IN": "in", "IREF": "iref"}.get(name, f"xdut.{name.lower()}")

    def farad(value):
        number, unit = value.split()
        assert unit == "fF"
        return float(number) * 1e-15

    return {(node(net), node(other), farad(value)) for net, other, value in zip(*[iter(cells[3:])] * 3)}


def allowance_in_the_deck(deck):
    return {(net, other, float(value.removesuffix("f")) * 1e-15)
            for net, other, value in re.findall(r"^Cwire_\w+ (\S+) (\S+) (\S+f)$", deck, re.M)}


@pytest.mark.parametrize("name", ("pulse5u_wired", "alt125_wired"))
def test_the_wired_benches_render_exactly_the_documented_allowance(name):
    wanted = allowance_in_the_document()
    assert len(wanted) == 6
    assert allowance_in_the_deck(render_bench(name)) == wanted
    plain = render_bench(name.removesuffix("_wired"))
    assert not allowance_in_the_deck(plain)
    # the wired bench is its plain bench with the allowance added, the title aside
    extra = [line for line in render_bench(name).splitlines()[1:] if line not in plain.splitlines()]
    assert all(line.startswith(("Cwire_", "*")) or not line.strip() for line in extra)


def test_the_buffers_tails_take_the_finger_of_the_tail_diode():
    channel.channel_spice()
    sizes = channel.SIZES | {"tail_bias": {"w": 4, "l": 2, "ng": 1}, "tail": {"w": 24, "l": 2, "ng": 6}}
    with pytest.raises(ValueError, match="tail_bias has fingers of 4/2 um"):
        channel.channel_spice(sizes)
