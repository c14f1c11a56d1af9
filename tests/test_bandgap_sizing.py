import math
import shutil

import pytest

from gumwood import bandgap_sizing
from gumwood.kit import Kit, KitError
from gumwood.sizing import SimulationError, simulate

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
HBT_FILE = "sg13g2_hbt_mod.lib"
RES_FILE = "resistors_mod.lib"
CORNER_FILE = "cornerRES.lib"


@pytest.fixture(scope="module")
def runs():
    return bandgap_sizing.hbt_figures("typ", (-40.0, 27.0, 125.0))


@pytest.fixture(scope="module")
def emission():
    return bandgap_sizing.emission()


def kit_resistance(body, name, corner="typ", temp=27.0):
    """Resistance in ohm from node a to ground of body, from ngspice."""
    deck = f"""kit resistance
.lib {Kit().models}/cornerRES.lib res_{corner}
.temp {temp}
{body}
vprobe a 0 1
.control
op
let {name} = -1 / i(vprobe)
print {name}
.endc
.end
"""
    return simulate(deck, [name])[name]


# npn13G2 array

def test_delta_vbe_is_n_vt_ln_8(runs, emission):
    assert emission == (1.018, 0.00015)
    for temp in (-40.0, 27.0, 125.0):
        vt = BOLTZMANN * (temp + 273.15) / CHARGE
        by_hand = 1.018 * (1 + 0.00015 * (temp - 27)) * vt * math.log(8)
        assert runs[temp][1] == pytest.approx(by_hand, rel=0.01), f"{temp} C"
    assert 1.018 * BOLTZMANN * 300.15 / CHARGE * math.log(8) == pytest.approx(54.75e-3, abs=0.01e-3)


def test_vbe_moves_by_n_vt_a_decade():
    vt = BOLTZMANN * 300.15 / CHARGE
    moved = bandgap_sizing.vbe_at(0.7, 20e-6, 27.0, run_current=2e-6, emission_figures=(1.018, 0.00015))
    assert moved - 0.7 == pytest.approx(1.018 * vt * math.log(10))


def test_failed_hbt_run_raises():
    with pytest.raises(SimulationError, match="ngspice failed"):
        bandgap_sizing.hbt_figures("nokit")


# resistors on paper

@pytest.mark.parametrize("kind", ["rppd", "rhigh"])
@pytest.mark.parametrize("corner", ["bcs", "wcs"])
def test_paper_resistance_against_the_kit(kind, corner):
    model = bandgap_sizing.resistor_model(kind)
    chain = "\n".join(f"x{index} {'a' if index == 0 else f'n{index}'} {f'n{index + 1}' if index < 2 else 0} 0 {kind} "
                      f"w=0.5u l=12u b=0" for index in range(3))
    for temp in (-40.0, 125.0):
        simulated = kit_resistance(chain, "ohms", corner, temp)
        assert model.resistance(0.5, 12, 3, corner, temp) == pytest.approx(simulated, rel=2e-4), f"{temp} C"


def test_length_for_inverts_the_resistance():
    model = bandgap_sizing.resistor_model("rppd")
    assert model.length_for(model.resistance(1, 28.54, 4), 1, 4) == pytest.approx(28.54)
    with pytest.raises(ValueError):
        model.length_for(50, 1, 1)


# core current

def test_core_current_at_27_c_by_hand(runs, emission):
    sizes = bandgap_sizing.SIZES
    pairs = dict(zip(("ptat", "ctat"), bandgap_sizing.resistor_pairs()))
    r1 = kit_resistance(f"{pairs['ptat'].spice()}\nxr a 0 0 0 0 gw_bandgap_ptat", "r1")
    r2 = kit_resistance(f"{pairs['ctat'].spice()}\nxr a 0 0 0 0 gw_bandgap_ctat", "r2")
    assert sizes["ptat"]["ratio"][0] == 4 and sizes["ctat"]["segments"] == 30
    assert r2 / r1 == pytest.approx(30 / 4, rel=1e-6)

    vbe, dvbe = runs[27.0]
    hbt = dvbe / r1
    vt = BOLTZMANN * 300.15 / CHARGE
    by_hand = hbt + (vbe + 1.018 * vt * math.log(hbt / 2e-6)) / r2
    paper = bandgap_sizing.paper_core(bandgap_sizing.resistors(), {27.0: runs[27.0]}, emission)[27.0][0]
    assert paper == pytest.approx(by_hand, rel=1e-3)
    assert by_hand == pytest.approx(bandgap_sizing.CORE_CURRENT, rel=0.005)


def test_core_check_agrees_with_the_paper(runs, emission):
    checked = bandgap_sizing.core_check("typ", "typ", (-40.0, 27.0, 125.0))
    paper = bandgap_sizing.paper_core(bandgap_sizing.resistors(), runs, emission)
    for temp in (-40.0, 27.0, 125.0):
        assert checked[temp][0] == pytest.approx(paper[temp][0], rel=0.002), f"{temp} C"
        assert 0.6 < checked[temp][1] < 1.0


def test_core_check_needs_both_sides_of_27_c():
    with pytest.raises(ValueError):
        bandgap_sizing.core_check("typ", "typ", (27.0, 125.0))


def test_solved_resistors_hold_the_current_flat(runs, emission):
    model = bandgap_sizing.resistor_model("rppd")
    factor = bandgap_sizing.unit_factor(model, bandgap_sizing.SIZES["ptat"])
    r1, r2 = bandgap_sizing.solve_core(runs, factor, 5e-6, emission)
    currents = {temp: bandgap_sizing.core_point(runs[temp], r1 * factor(temp), r2 * factor(temp), temp, emission)[0]
                for temp in runs}
    assert currents[27.0] == pytest.approx(5e-6, rel=1e-6)
    assert currents[-40.0] == pytest.approx(currents[125.0], rel=1e-6)


def test_segment_length_gives_the_core_current(runs, emission):
    length = bandgap_sizing.segment_length(bandgap_sizing.SIZES, runs, bandgap_sizing.CORE_CURRENT, emission)
    assert length == pytest.approx(bandgap_sizing.SIZES["ptat"]["length"], abs=0.011)
    assert bandgap_sizing.segment_length(bandgap_sizing.SIZES, runs, 2 * bandgap_sizing.CORE_CURRENT, emission) < length


def test_drawn_vbg_is_flat_below_one_volt(runs, emission):
    drawn = bandgap_sizing.resistors()
    currents = {temp: point[0] for temp, point in bandgap_sizing.paper_core(drawn, runs, emission).items()}
    vbg = bandgap_sizing.vbg_paper(drawn, currents)
    assert max(vbg.values()) < 1.0
    assert bandgap_sizing.drift_ppm(vbg) < 10
    assert bandgap_sizing.drift_ppm(bandgap_sizing.vbg_paper(drawn, currents, 0.0)) > 150


def test_box_drift_by_hand():
    assert bandgap_sizing.drift_ppm({-40.0: 1.0, 27.0: 1.0, 125.0: 1.00165}) == pytest.approx(10)
    assert bandgap_sizing.slope_ppm({-40.0: 1.00165, 27.0: 1.0, 125.0: 1.0}) == pytest.approx(-10)


def test_sizes_are_drawable():
    ptat, ctat = bandgap_sizing.resistor_pairs()
    assert ptat.counts == (4, 18) and ctat.counts == (30, 30)
    assert (ptat.width, ptat.length) == (ctat.width, ctat.length)


# budget

def test_iref_at_27_c_is_half_the_branch(runs, emission):
    (row,) = bandgap_sizing.budget(bandgap_sizing.resistors(), {"typ": runs}, emission, names=["tt"], temps=(27.0,))
    assert row.figure == pytest.approx(row.core / 2, rel=0.02)
    assert row.iref[0.1] < row.iref[0.3] < row.iref[0.6]


def test_corners_that_differ_in_temperature_share_rows(runs, emission):
    rows = bandgap_sizing.budget(bandgap_sizing.resistors(), {"wcs": runs}, emission, names=["ss_cold", "ss_hot"],
                                 temps=(27.0,))
    assert [row.corner for row in rows] == ["ss_cold, ss_hot"]


def test_sized_supply_by_hand():
    # two core branches, VBG at one branch, IREF at half and IBIAS at twice a branch, each with its diode
    assert bandgap_sizing.sized_supply(5e-6) == pytest.approx(5e-6 * (2 + 1 + 2 * 0.5 + 2 * 2))


def test_row_limits_from_the_locked_file():
    assert bandgap_sizing.iref_row() == (pytest.approx(2.2e-6), pytest.approx(2.8e-6), (-40.0, 27.0, 125.0))


@pytest.mark.parametrize("value, met, words", [
    (2.199e-6, False, "0.001 uA below 2.2 uA"),
    (2.201e-6, True, "0.001 uA inside"),
    (2.799e-6, True, "0.001 uA inside"),
    (2.801e-6, False, "0.001 uA above 2.8 uA"),
])
def test_judge_just_past_and_just_inside(value, met, words):
    verdict, text = bandgap_sizing.judge(value, 2.2e-6, 2.8e-6)
    assert verdict is met
    assert words in text


def row(name, iref):
    return bandgap_sizing.BudgetRow(name, 27.0, {}, 260, 1, 0.7, 0.055, 5e-6, {0.1: iref, 0.3: iref, 0.6: iref})


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest_in_both_orders(order):
    rows = [row("ss_cold", 2.25e-6), row("tt", 2.5e-6), row("ff_cold", 2.75e-6)][::order]
    least, greatest = bandgap_sizing.least_and_greatest(rows, lambda entry: entry.figure)
    assert (least.corner, greatest.corner) == ("ss_cold", "ff_cold")


def test_empty_budget_has_no_least():
    with pytest.raises(ValueError):
        bandgap_sizing.least_and_greatest([], lambda entry: entry.figure)


# kit files

def kit_copy(tmp_path):
    for name in (HBT_FILE, RES_FILE, CORNER_FILE):
        shutil.copy(Kit().models / name, tmp_path / name)
    return tmp_path


def test_missing_nf_is_refused(tmp_path):
    models = kit_copy(tmp_path)
    path = models / HBT_FILE
    text = path.read_bytes()
    assert b"+ nf = 1.018\n" in text
    path.write_bytes(text.replace(b"+ nf = 1.018\n", b"", 1))
    with pytest.raises(KitError, match="nf"):
        bandgap_sizing.emission(models)


def test_garbled_tc1_is_refused(tmp_path):
    models = kit_copy(tmp_path)
    path = models / RES_FILE
    path.write_text(path.read_text().replace("+tc1=170e-6", "+tc1=x"))
    with pytest.raises(KitError, match="tc1"):
        bandgap_sizing.resistor_model("rppd", models)


def test_garbled_sheet_is_refused(tmp_path):
    models = kit_copy(tmp_path)
    path = models / CORNER_FILE
    text = path.read_text()
    start = text.index(".LIB res_wcs\n")
    path.write_text(text[:start] + text[start:].replace("rsh_rppd  = 286.0", "rsh_rppd  = high", 1))
    with pytest.raises(KitError, match="rsh_rppd"):
        bandgap_sizing.resistor_model("rppd", models)


def test_garbled_width_offset_is_refused(tmp_path):
    models = kit_copy(tmp_path)
    path = models / RES_FILE
    path.write_text(path.read_text().replace("+weff=w+0.006e-6", "+weff=w*1.01"))
    with pytest.raises(KitError, match="weff"):
        bandgap_sizing.resistor_model("rppd", models)


@pytest.mark.parametrize("name, read", [
    (HBT_FILE, lambda models: bandgap_sizing.emission(models)),
    (RES_FILE, lambda models: bandgap_sizing.resistor_model("rppd", models)),
    (CORNER_FILE, lambda models: bandgap_sizing.resistor_model("rhigh", models)),
])
def test_missing_file_is_refused(tmp_path, name, read):
    models = kit_copy(tmp_path)
    (models / name).unlink()
    with pytest.raises(KitError, match="is missing"):
        read(models)


# main

def test_main_fails_on_a_failed_simulation(monkeypatch, capsys):
    def failed(deck, names):
        raise SimulationError("ngspice failed (1)")

    monkeypatch.setattr(bandgap_sizing, "simulate", failed)
    assert bandgap_sizing.main() == 1
    assert "ngspice failed" in capsys.readouterr().err


def test_main_fails_without_the_kit(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert bandgap_sizing.main() == 1
    assert "not installed" in capsys.readouterr().err
