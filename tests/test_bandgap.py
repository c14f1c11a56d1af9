import re

import pytest

from gumwood import bandgap_sizing, sizing
from gumwood.blocks import bandgap
from gumwood.cli import render_bench
from gumwood.kit import Kit


def subcircuit(text, name):
    return re.search(rf"^\.subckt {name} .*?^\.ends {name}$", text, re.M | re.S)[0]


def test_every_array_unit_is_an_instance_and_nothing_takes_m():
    text = bandgap.bandgap_spice()
    array = subcircuit(text, "gw_bandgap_array")
    units = re.findall(r"^XQ\S+ (\S+) (\S+) E VSS npn13G2 Nx=1$", array, re.M)
    assert sorted(units).count(("C1", "B1")) == 1 and sorted(units).count(("C2", "B2")) == 8
    assert " m=" not in text


def test_the_cell_has_the_plan_s_ports_and_no_ideal_element():
    cell = subcircuit(bandgap.bandgap_spice(), "gw_bandgap")
    assert cell.splitlines()[0] == ".subckt gw_bandgap VDD VSS VREF IREF IBIAS VBG"
    assert not re.search(r"^[EGFHBVIL]\S*\s", cell, re.M | re.I)


def test_the_resistors_are_the_sizing_code_s_segments():
    text = bandgap.bandgap_spice()
    length = bandgap_sizing.SIZES["ctat"]["length"]

    def segments(name):
        return len(re.findall(rf"^XR\d+ .* rppd w=1u l={length:g}u b=0$", subcircuit(text, name), re.M))

    assert segments("gw_bandgap_ptat") == bandgap_sizing.SIZES["ptat"]["ratio"][0]
    assert segments("gw_bandgap_ctat") == 2 * bandgap_sizing.SIZES["ctat"]["segments"]
    assert segments("gw_bandgap_vbg") == bandgap_sizing.SIZES["ptat"]["ratio"][1]


def test_the_dc_bench_finds_the_running_state_with_no_nodeset(tmp_path):
    """The operating point at tt from the dc deck as signoff runs it: the core running, IREF near 2.5 uA, and the
    start-up's node Y released to the supply."""
    models = Kit().models
    deck = render_bench("dc")
    assert ".nodeset" not in deck and ".ic" not in deck
    title, body = deck.split("\n", 1)
    control = body.index(".control")
    text = (f"{title}\n.lib {models}/cornerMOSlv.lib mos_tt\n.lib {models}/cornerRES.lib res_typ\n"
            f".lib {models}/cornerCAP.lib cap_typ\n.lib {models}/cornerHBT.lib hbt_typ\n.temp 27\n.param vdd=1.2\n"
            f".option rshunt=1e12 gmin=1e-14\n{bandgap.bandgap_spice()}\n{body[:control]}.control\nop\n"
            "let iref_ua = -i(viref) * 1e6\nlet y_v = v(xdut.y)\nlet pg_v = v(xdut.pg)\nprint iref_ua y_v pg_v\n"
            ".endc\n.end\n")
    found = sizing.simulate(text, ["iref_ua", "y_v", "pg_v"])
    assert 2.3 < found["iref_ua"] < 2.7
    assert found["y_v"] > 1.0
    assert 0.2 < found["pg_v"] < 1.0


@pytest.mark.parametrize("bench", ["dc", "tempco", "load"])
def test_each_bench_places_the_cell_once(bench):
    deck = render_bench(bench)
    assert deck.startswith(f"* {bench}: ")
    assert len(re.findall(r"^XDUT vdd 0 vref iref ibias vbg gw_bandgap$", deck, re.M)) == 1


# the benches' own measures, on stand-ins for the cell whose answers the tests work out

STAND_IN = {
    # VREF held at 1 V through 1 kohm: a 20 uA step settles 20 mV away from where it started
    "load": ".subckt gw_bandgap VDD VSS VREF IREF IBIAS VBG\nVHOLD HOLD VSS 1\nRHOLD HOLD VREF 1k\n"
            "RIREF IREF VSS 120k\nRIBIAS IBIAS VSS 60k\nRVBG VBG VSS 1meg\n.ends gw_bandgap\n",
    # VBG rising linearly by 100 ppm/C from 0.7 V at 27 C
    "tempco": ".subckt gw_bandgap VDD VSS VREF IREF IBIAS VBG\nBVBG VBG VSS V = 0.7 * (1 + 100e-6 * (temper - 27))\n"
              "RVREF VREF VSS 1meg\nRIREF IREF VSS 120k\nRIBIAS IBIAS VSS 60k\n.ends gw_bandgap\n",
}


def bench_with(bench, stand_in, tmp_path, replace=()):
    deck = render_bench(bench)
    for old, new in replace:
        assert old in deck
        deck = deck.replace(old, new)
    models = Kit().models
    title, body = deck.split("\n", 1)
    text = (f"{title}\n.lib {models}/cornerHBT.lib hbt_typ\n.temp 27\n.param vdd=1.2\n{stand_in}\n{body}\n.end\n")
    names = {"load": ["vref_step_mv"], "tempco": ["drift_ppm_per_c", "vbg_mean"]}[bench]
    return sizing.simulate(text, names)


@pytest.mark.parametrize("step", ["20u", "-20u"])
def test_the_load_bench_reads_the_deviation_in_either_sign(tmp_path, step):
    found = bench_with("load", STAND_IN["load"], tmp_path,
                       [("Iload vref 0 pwl(0 0 1u 0 1.0001u 20u)", f"Iload vref 0 pwl(0 0 1u 0 1.0001u {step})")])
    assert found["vref_step_mv"] == pytest.approx(20.0, abs=0.2)


def test_the_tempco_bench_reads_a_linear_drift_as_its_slope(tmp_path):
    found = bench_with("tempco", STAND_IN["tempco"], tmp_path)
    # spread 0.7 x 100e-6 x 165 over the mean at 42.5 C, per 165 C
    mean = 0.7 * (1 + 100e-6 * 15.5)
    assert found["vbg_mean"] == pytest.approx(mean, rel=1e-4)
    assert found["drift_ppm_per_c"] == pytest.approx(0.7 * 100e-6 * 165 / mean / 165 * 1e6, rel=1e-3)
