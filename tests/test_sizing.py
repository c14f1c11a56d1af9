import math
import shutil

import pytest

from gumwood import sizing
from gumwood.kit import Kit, KitError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
MOS_FILE = "sg13g2_moslv_mismatch.lib"
HBT_FILE = "sg13g2_hbt_mod_mismatch.lib"
RES_FILE = "resistors_mod_mismatch.lib"


def closed_form_peak(amplitude, fwhm, tau):
    sigma = fwhm / (2 * math.sqrt(2 * math.log(2)))

    def output(time):
        return (amplitude * math.sqrt(math.pi / 2) * sigma / tau * math.exp(sigma**2 / (2 * tau**2) - time / tau)
                * math.erfc((sigma / tau - time / sigma) / math.sqrt(2)))

    return max(output(step * 0.05e-12) for step in range(-10000, 40000))


@pytest.fixture(scope="module")
def mismatch():
    return sizing.kit_mismatch()


# conveyor input

def test_input_resistance_by_hand():
    by_hand = BOLTZMANN * (27 + 273.15) / CHARGE / 100e-6
    assert by_hand == pytest.approx(258.65, abs=0.01)
    assert sizing.input_resistance(100e-6, 27) == pytest.approx(by_hand, rel=1e-6)
    assert sizing.input_resistance(100e-6, 27, base_term=3, emitter_term=2) == pytest.approx(by_hand + 5, rel=1e-6)
    assert sizing.bias_for(by_hand, 27) == pytest.approx(100e-6, rel=1e-6)


def test_bias_for_refuses_a_resistance_below_the_fixed_terms():
    with pytest.raises(ValueError):
        sizing.bias_for(5, 27, base_term=3, emitter_term=2)


def test_rin_against_a_simulated_conveyor():
    deck = f"""bare conveyor input resistance
.lib {Kit().models}/cornerHBT.lib hbt_typ
.option seed=1
.temp 27
vbase base 0 1.0
vcollector collector 0 1.0
xq1 collector base emitter 0 npn13G2 Nx=4
isink emitter 0 100u
iin emitter 0 dc 0 ac 1
.control
dc iin -1u 1u 1u
let rin_dc = -(v(emitter)[2] - v(emitter)[0]) / 2e-6
print rin_dc
ac lin 1 10meg 10meg
let rin_ac = abs(v(emitter))
print rin_ac
.endc
.end
"""
    simulated = sizing.simulate(deck, ["rin_dc", "rin_ac"])
    rin = sizing.input_resistance(100e-6, 27)
    message = f"sizing {rin:.1f} ohm, dc {simulated['rin_dc']:.1f} ohm, ac {simulated['rin_ac']:.1f} ohm"
    assert simulated["rin_dc"] == pytest.approx(rin, rel=0.10), message
    assert simulated["rin_ac"] == pytest.approx(rin, rel=0.10), message


def test_input_pole_counts_the_pad():
    assert sizing.input_pole(350) == pytest.approx(105e-12)
    assert sizing.input_pole(350, c_extra=0.1e-12) == pytest.approx(140e-12)


def test_paper_table_by_hand():
    vt = BOLTZMANN * 300.15 / CHARGE
    (paper_bias, paper_rin, paper_tau), (bias, rin, tau) = sizing.paper_table(100e-6)
    assert paper_bias == 3.5e-3
    assert paper_rin == pytest.approx(vt / 3.5e-3, rel=1e-6)
    assert paper_tau == pytest.approx(vt / 3.5e-3 * 0.3e-12, rel=1e-6)
    assert (bias, rin, tau) == pytest.approx((100e-6, vt / 100e-6, vt / 100e-6 * 0.3e-12), rel=1e-6)


def test_vbc_forward():
    assert sizing.vbc_forward(1.04, 0.80) == pytest.approx(0.24)


# attenuated peak

def test_no_pole_keeps_the_amplitude():
    assert sizing.attenuated_peak(5.0, 300e-12, 0) == pytest.approx(5.0, rel=1e-6)


@pytest.mark.parametrize("tau", [20e-12, 105e-12, 400e-12])
def test_peak_against_the_closed_form(tau):
    assert sizing.attenuated_peak(5.0, 300e-12, tau) == pytest.approx(closed_form_peak(5.0, 300e-12, tau), rel=0.01)


def test_peak_near_the_review_figure():
    # a bare 105 ps pole gives 4.14 uA, 5 % above the review's 3.94 uA, which fits a pole near 125 ps
    peak = sizing.attenuated_peak(5.0, 300e-12, 350 * 0.3e-12)
    assert peak == pytest.approx(3.94, rel=0.06), f"{peak:.3f} uA"


# kit mismatch

def test_mismatch_from_the_kit(mismatch):
    assert mismatch["nmos"] == {"delvto": 0.0039, "factuo": 0.005}
    assert mismatch["pmos"] == {"delvto": 0.0022, "factuo": 0.0033}
    assert mismatch["npn"] == {"qarea": 0.1}


def kit_copy(tmp_path):
    for name in (MOS_FILE, HBT_FILE, RES_FILE):
        shutil.copy(Kit().models / name, tmp_path / name)
    return tmp_path


def test_missing_delvto_is_refused(tmp_path):
    models = kit_copy(tmp_path)
    path = models / MOS_FILE
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if "sg13g2_lv_nmos_delvto_mm" not in line))
    with pytest.raises(KitError, match="sg13g2_lv_nmos_delvto_mm"):
        sizing.kit_mismatch(models)


def test_unparsed_factuo_is_refused(tmp_path):
    models = kit_copy(tmp_path)
    path = models / MOS_FILE
    path.write_text(path.read_text().replace("sg13g2_lv_pmos_factuo_mm  = 0.0033", "sg13g2_lv_pmos_factuo_mm  = x"))
    with pytest.raises(KitError, match="sg13g2_lv_pmos_factuo_mm"):
        sizing.kit_mismatch(models)


def test_garbled_qarea_is_refused(tmp_path):
    models = kit_copy(tmp_path)
    path = models / HBT_FILE
    path.write_bytes(path.read_bytes().replace(b"agauss(1, 0.1,", b"agauss(1, sigma,"))
    with pytest.raises(KitError, match="qarea"):
        sizing.kit_mismatch(models)


def test_garbled_rppd_sheet_is_refused(tmp_path):
    models = kit_copy(tmp_path)
    path = models / RES_FILE
    text = path.read_text()
    start = text.index(".subckt rppd")
    path.write_text(text[:start] + text[start:].replace("smm_rsh=1.5", "smm_rsh=", 1))
    with pytest.raises(KitError, match="smm_rsh"):
        sizing.kit_mismatch(models)


@pytest.mark.parametrize("name", [MOS_FILE, HBT_FILE, RES_FILE])
def test_missing_file_is_refused(tmp_path, name):
    models = kit_copy(tmp_path)
    (models / name).unlink()
    with pytest.raises(KitError, match="is missing"):
        sizing.kit_mismatch(models)


# pair mismatch and the budget

def test_mos_pair_by_hand(mismatch):
    device = math.sqrt((10 * 0.0039 / 20) ** 2 + (0.005 / 20) ** 2)
    assert sizing.mos_pair_mismatch("nmos", 40, 10, 10, mismatch) == pytest.approx(math.sqrt(2) * device)


def test_rppd_pair_by_hand(mismatch):
    assert mismatch["rppd"]["smm_rsh"] == pytest.approx(0.015)
    assert sizing.rppd_pair_mismatch(1, 40, mismatch) == pytest.approx(math.sqrt(2) * 0.015 / math.sqrt(40))


def test_offset_through_a_transimpedance(mismatch):
    offset = math.sqrt(2) * 0.0022 / math.sqrt(4 * 0.5)
    pair = sizing.Contributor("pair", "pmos", 20, 4, 0.5, transimpedance=10e3)
    assert pair.sigma(mismatch) == pytest.approx(offset / 10e3 * 1e6)
    assert pair.sigma(mismatch) == pytest.approx(0.22, abs=0.001)


def test_npn_pair_averages_its_instances(mismatch):
    assert sizing.npn_pair_mismatch(1, mismatch) == pytest.approx(0.1 * math.sqrt(2))
    assert sizing.npn_pair_mismatch(8, mismatch) == pytest.approx(0.05)


SINKS = sizing.Contributor("emitter sinks", "nmos", 100, w=40, l=10, gm_id=10)
LOADS = sizing.Contributor("loads", "npn", 2, instances=4)


@pytest.mark.parametrize("contributors", [[SINKS, LOADS], [LOADS, SINKS]])
def test_budget_is_the_root_sum_square(mismatch, contributors):
    sinks = 100 * math.sqrt(2) * math.sqrt((10 * 0.0039 / 20) ** 2 + (0.005 / 20) ** 2)
    loads = 2 * 0.1 * math.sqrt(2 / 4)
    assert sinks > loads
    assert sizing.budget_sigma(contributors, mismatch) == pytest.approx(math.hypot(sinks, loads))
    assert sizing.largest_contributor(contributors, mismatch) == "emitter sinks"
    rows = {name: (current, three_sigma) for name, current, _, three_sigma in sizing.budget_rows(contributors, mismatch)}
    assert rows["emitter sinks"] == pytest.approx((100, 3 * sinks))
    assert rows["loads"] == pytest.approx((2, 3 * loads))


@pytest.mark.parametrize("contributors", [[SINKS, LOADS], [LOADS, SINKS]])
def test_largest_follows_the_currents(mismatch, contributors):
    smaller = sizing.Contributor("emitter sinks", "nmos", 1, w=40, l=10, gm_id=10)
    contributors = [smaller if contributor is SINKS else contributor for contributor in contributors]
    assert sizing.largest_contributor(contributors, mismatch) == "loads"


@pytest.mark.parametrize("contributor", [
    sizing.Contributor("unknown", "resistor", 10, w=1, l=1),
    sizing.Contributor("no instances", "npn", 10),
    sizing.Contributor("no size", "pmos", 10, gm_id=10),
])
def test_incomplete_contributor_is_refused(mismatch, contributor):
    with pytest.raises(ValueError):
        contributor.sigma(mismatch)


def test_empty_budget_has_no_largest(mismatch):
    with pytest.raises(ValueError):
        sizing.largest_contributor([], mismatch)


# count margin

def test_count_margin_just_past_zero():
    assert sizing.count_margin(4.0, 2.5, 1.0, 0.49) == pytest.approx(0.01)
    assert sizing.count_margin(4.0, 2.5, 1.0, 0.51) == pytest.approx(-0.01)
    assert sizing.count_margin(4.0, 2.5, 0.99, 0.5) == pytest.approx(0.01)
    assert sizing.count_margin(3.99, 2.5, 1.0, 0.5) == pytest.approx(-0.01)


# device figures

def test_vbe_and_sink_at_tt():
    base_emitter = sizing.vbe(100e-6, 4, "tt")
    assert 0.65 < base_emitter < 0.85
    sink = sizing.sink_current(40, 10, 4, 10e-6, 10, 0.6, "tt")
    assert sink["current"] == pytest.approx(100e-6, rel=0.2)
    assert 1 < sink["gm_id"] < 30
    assert 0 < sink["drain_capacitance"] < 1e-12


def test_unknown_corner_is_refused():
    with pytest.raises(sizing.SimulationError, match="no corner nokit"):
        sizing.vbe(100e-6, 4, "nokit")


def test_failed_ngspice_run_raises():
    corner = {"name": "nokit", "process": "nokit", "hbt": "nokit", "temp": 27}
    with pytest.raises(sizing.SimulationError, match="ngspice failed"):
        sizing.vbe(100e-6, 4, corner)
    with pytest.raises(sizing.SimulationError, match="ngspice failed"):
        sizing.sink_current(40, 10, 4, 10e-6, 10, 0.6, corner)


def test_run_without_its_figure_raises():
    deck = "no figure\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(sizing.SimulationError, match="no rin"):
        sizing.simulate(deck, ["rin"])
