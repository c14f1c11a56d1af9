import math
import re
import subprocess
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from gumwood import budget
from gumwood.budget import BudgetError, Device
from gumwood.kit import Kit

CASES = Path(__file__).resolve().parent / "cases"
MOS = ("sens_delvto", "sens_factuo")


def device(path, stage, parameters=MOS):
    return Device(path, "sg13_lv_nmos", stage, ("a", "b"), parameters)


def errors(nominal, shifts):
    return {(path, parameter): nominal + shift for (path, parameter), shift in shifts.items()}


# sums in squares

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_one_device_dominates_in_either_order(order):
    devices = [device("XB1.XM1", "buffer 1"), device("XSINKS.XM0_1", "sinks")]
    shifts = {("XB1.XM1", "sens_delvto"): 0.3, ("XB1.XM1", "sens_factuo"): -0.4,
              ("XSINKS.XM0_1", "sens_delvto"): 0.02, ("XSINKS.XM0_1", "sens_factuo"): 0.0}
    result = budget.combine("tt", -0.05, [devices[index] for index in order], errors(-0.05, shifts))
    assert [item.device.path for item in result.contributions] == ["XB1.XM1", "XSINKS.XM0_1"]
    assert result.contributions[0].sigma == pytest.approx(0.5)
    assert result.contributions[0].shifts == pytest.approx({"delvto": 0.3, "factuo": -0.4})
    assert [name for name, _, _ in result.stages] == ["buffer 1", "sinks"]
    assert result.total == pytest.approx(math.sqrt(0.25 + 0.0004))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_two_equal_devices_in_either_order(order):
    devices = [device("XDEC.XMP1", "decision pair"), device("XDEC.XMP2", "decision pair")]
    shifts = {("XDEC.XMP1", "sens_delvto"): 0.3, ("XDEC.XMP1", "sens_factuo"): 0.0,
              ("XDEC.XMP2", "sens_delvto"): -0.3, ("XDEC.XMP2", "sens_factuo"): 0.0}
    result = budget.combine("tt", 0.1, [devices[index] for index in order], errors(0.1, shifts))
    assert [item.device.path for item in result.contributions] == ["XDEC.XMP1", "XDEC.XMP2"]
    assert [item.sigma for item in result.contributions] == pytest.approx([0.3, 0.3])
    assert result.stages == [("decision pair", pytest.approx(0.3 * math.sqrt(2)), 2)]
    assert result.total == pytest.approx(0.424264, abs=1e-6)


def test_stages_and_draws_sum_in_squares():
    devices = [device("XB1.XM1", "buffer 1"), device("XB1.XM2", "buffer 1"), device("XB2.XM1", "buffer 2")]
    shifts = {("XB1.XM1", "sens_delvto"): 0.3, ("XB1.XM1", "sens_factuo"): 0.0,
              ("XB1.XM2", "sens_delvto"): 0.0, ("XB1.XM2", "sens_factuo"): -0.4,
              ("XB2.XM1", "sens_delvto"): 1.2, ("XB2.XM1", "sens_factuo"): 0.5}
    result = budget.combine("tt", 0.0, devices, errors(0.0, shifts))
    assert result.stages == [("buffer 2", pytest.approx(1.3), 1), ("buffer 1", pytest.approx(0.5), 2)]
    assert result.total == pytest.approx(math.sqrt(1.69 + 0.25))
    assert result.draws() == [("delvto", pytest.approx(math.sqrt(0.09 + 1.44))),
                              ("factuo", pytest.approx(math.sqrt(0.16 + 0.25)))]


def test_a_missing_draw_fails():
    with pytest.raises(BudgetError, match="XB1.XM1: no result for sens_factuo"):
        budget.combine("tt", 0.0, [device("XB1.XM1", "buffer 1")], {("XB1.XM1", "sens_delvto"): 0.1})


def test_a_draw_that_stops_the_switch_is_listed_and_left_out():
    devices = [device("XB1.XM1", "buffer 1"), device("XSINKS.XM1_1", "sinks")]
    shifts = {("XB1.XM1", "sens_delvto"): 0.3, ("XB1.XM1", "sens_factuo"): 0.4,
              ("XSINKS.XM1_1", "sens_delvto"): 0.1}
    stopped = [("XSINKS.XM1_1", "sens_factuo")]
    result = budget.combine("ss_hot", 0.0, devices, errors(0.0, shifts), stopped=stopped)
    assert result.stopped == ["XSINKS.XM1_1 factuo"]
    assert result.contributions[1].shifts == {"delvto": pytest.approx(0.1)}
    assert result.total == pytest.approx(math.sqrt(0.25 + 0.01))
    with pytest.raises(BudgetError, match="XSINKS.XM1_1: no result for sens_factuo"):
        budget.combine("ss_hot", 0.0, devices, errors(0.0, shifts))


@pytest.mark.parametrize("total, sigma, agrees", [(1.26, 1.0, False), (1.24, 1.0, True), (0.74, 1.0, False),
                                                  (0.76, 1.0, True)])
def test_agreement_within_a_quarter(total, sigma, agrees):
    assert budget.agreement(total, sigma) == (pytest.approx(total / sigma), agrees)


def test_a_zero_monte_carlo_sigma_fails():
    with pytest.raises(BudgetError, match="can't be compared"):
        budget.agreement(1.0, 0.0)


# sweep output

def test_error_is_read():
    assert budget.read_error("switch              =  2.062205e-06\nerror_ua = -4.377950000e-01\n") == -0.437795


@pytest.mark.parametrize("text, message", [
    ("", "printed no error_ua"),
    ("Error: measure  switch  when(WHEN) : out of interval\n meas dc switch when v(out)=half rise=1 failed!\n",
     "never switches"),
    ("error_ua = nan\n", "error_ua is nan"),
    ("error_ua = -4.37e-0x1\n", "not a number"),
    ("error_ua = 0.1\nerror_ua = 0.2\n", "2 times"),
])
def test_missing_or_garbled_output_fails(text, message):
    with pytest.raises(BudgetError, match=message):
        budget.read_error(text)


def test_a_deck_ngspice_cannot_read_fails(tmp_path):
    with pytest.raises(BudgetError, match="ngspice exited|printed no error_ua"):
        budget.simulate(tmp_path / "run", "* garbled\n", "", "Xmissing a b nosuchcell\n.control\nop\n.endc\n",
                        budget.spiceinit())


def write_sample(folder, corner, sample, text):
    run = folder / "spec" / "threshold" / f"{corner}_sample_{sample}"
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


def test_monte_carlo_counts_samples_that_never_switch(tmp_path):
    for sample, value in ((1, 0.5), (2, -1.5), (3, 1.0)):
        write_sample(tmp_path, "tt", sample, f"error_ua = {value}\n")
    write_sample(tmp_path, "tt", 4, "meas dc switch when v(out)=half rise=1 failed!\n")
    sampled = budget.monte_carlo(tmp_path, "tt")
    assert sampled.values == {1: 0.5, 2: -1.5, 3: 1.0}
    assert sampled.never_switched == [4]
    assert sampled.sigma == pytest.approx(math.sqrt(((0.5 - 0) ** 2 + 1.5 ** 2 + 1.0 ** 2) / 2))


@pytest.mark.parametrize("switch, undecided", [(-1e-12, True), (0.0, False), (12e-6, False), (12.01e-6, True),
                                               (-1.01331e6, True)])
def test_a_switch_point_outside_the_sweep_is_undecided(switch, undecided):
    text = f"switch              =  {switch:e}\nerror_ua = {(switch - 2.5e-6) * 1e6:.9e}\n"
    if undecided:
        with pytest.raises(BudgetError, match="undecided: the switch point .* lies outside the sweep"):
            budget.read_error(text)
    else:
        assert budget.read_error(text) == pytest.approx((switch - 2.5e-6) * 1e6)


def test_monte_carlo_lists_undecided_samples_apart(tmp_path):
    for sample, value in ((1, 0.5), (2, -1.5)):
        write_sample(tmp_path, "ff_cold", sample, f"switch = {(value + 2.5) * 1e-6:e}\nerror_ua = {value}\n")
    write_sample(tmp_path, "ff_cold", 3, "switch              =  -1.013310e+06\nerror_ua = -1.013310000e+12\n")
    sampled = budget.monte_carlo(tmp_path, "ff_cold")
    assert sampled.values == {1: 0.5, 2: -1.5} and sampled.undecided == [3] and sampled.never_switched == []


def test_monte_carlo_with_a_garbled_log_fails(tmp_path):
    write_sample(tmp_path, "tt", 1, "error_ua = 0.5\n")
    write_sample(tmp_path, "tt", 2, "error_ua = x\n")
    with pytest.raises(BudgetError, match="tt_sample_2.*not a number"):
        budget.monte_carlo(tmp_path, "tt")


def test_monte_carlo_without_samples_fails(tmp_path):
    with pytest.raises(BudgetError, match="no samples of threshold at ff_cold"):
        budget.monte_carlo(tmp_path, "ff_cold")


# draws made parameters

def test_draws_become_parameters():
    text, names = budget.replace_draws(
        "+ delvto='agauss(0, a_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'\n"
        ".param qarea='agauss(1, 0.1, 2)'\n"
        "+nsmm_rsh='gauss(1, 1, (mm_ok != 1 ? 0 : 1))' ; number of standard deviations\n")
    assert names == ["sens_delvto", "sens_qarea", "sens_nsmm_rsh"]
    assert "delvto='(0)+sens_delvto*(a_mm/sqrt(m*l*w*1e12))*(mm_ok != 1 ? 0 : 1)'" in text
    assert "qarea='(1)+sens_qarea*(0.1)/2'" in text
    assert "nsmm_rsh='(1)*(1+sens_nsmm_rsh*(1)*(mm_ok != 1 ? 0 : 1))' ; number" in text


@pytest.mark.parametrize("text, message", [
    ("+ delvto='agauss(0, 1, k)'", "neither the kit's mm_ok switch nor a number"),
    ("+ delvto='agauss(0, 1, 0)'", "neither the kit's mm_ok switch nor a number"),
    ("+ delvto='agauss(0, 1)'", "takes 2 arguments"),
    ("+ delvto='agauss(0, 1, 1'", "unbalanced"),
    ("+ delvto=agauss(0, 1, 1)", "a draw is left"),
])
def test_a_draw_of_another_form_fails(text, message):
    with pytest.raises(BudgetError, match=message):
        budget.replace_draws(text)


def fake_kit(tmp_path, corner_text, model_text):
    (tmp_path / "cornerMOSlv.lib").write_text(corner_text)
    (tmp_path / "mod_mismatch.lib").write_text(model_text)
    for name in ("cornerHBT.lib", "cornerRES.lib", "cornerCAP.lib"):
        (tmp_path / name).write_text("")
    return SimpleNamespace(models=tmp_path)


SECTIONS = (".LIB mos_tt\n.param a = 1\n.include mod.lib\n.ENDL mos_tt\n"
            ".LIB mos_tt_mismatch\n.param a = {}\n.include mod_mismatch.lib\n.ENDL mos_tt_mismatch\n")
CORNER = {"name": "tt", "process": "tt", "res": "typ", "cap": "typ", "hbt": "typ"}


def test_a_mismatch_section_that_sets_other_parameters_fails(tmp_path):
    kit = fake_kit(tmp_path, SECTIONS.format(2), ".subckt sg13_lv_nmos d g s b\n.ends\n")
    with pytest.raises(BudgetError, match="sections mos_tt and mos_tt_mismatch set different parameters"):
        budget.write_models(CORNER, tmp_path / "copy.lib", kit)


def test_a_model_without_draws_fails(tmp_path):
    kit = fake_kit(tmp_path, SECTIONS.format(1), ".subckt sg13_lv_nmos d g s b\nN1 d g s b m w=w\n.ends\n")
    with pytest.raises(BudgetError, match="sg13_lv_nmos in .*mod_mismatch.lib has no agauss or gauss draw"):
        budget.write_models(CORNER, tmp_path / "copy.lib", kit)


def test_a_kit_without_the_corner_section_fails(tmp_path):
    kit = fake_kit(tmp_path, ".LIB mos_ff\n.ENDL mos_ff\n", "")
    with pytest.raises(BudgetError, match="cornerMOSlv.lib has no section mos_tt"):
        budget.write_models(CORNER, tmp_path / "copy.lib", kit)


# netlist

NETLIST = """
.subckt pair A B T VSS
XM1 A A T VSS sg13_lv_nmos w=1u l=1u
XM2 B A T VSS sg13_lv_nmos w=1u l=1u
XD0 VSS VSS VSS VSS sg13_lv_nmos w=1u l=1u
.ends pair
.subckt gw_channel VDD VSS IN IREF VREF IBIAS OUT
XP1 IN IREF VSS VSS pair
XP2 OUT IBIAS VSS VSS pair
XQ VDD VREF IN VSS npn13G2 Nx=4
.ends gw_channel
"""
PARAMETERS = {"sg13_lv_nmos": ["sens_delvto"], "npn13G2": ["sens_qarea"]}


def test_every_instance_gets_a_copy_of_its_own():
    netlist = budget.expand(NETLIST, PARAMETERS)
    assert [(item.path, item.stage) for item in netlist.devices] == [
        ("XQ", "top level"), ("XP1.XM1", "pair 1"), ("XP1.XM2", "pair 1"), ("XP2.XM1", "pair 2"),
        ("XP2.XM2", "pair 2")]
    assert netlist.dummies == ["XP1.XD0", "XP2.XD0"]
    assert netlist.devices[2].nets == ("iref", "in", "vss", "vss")
    text = netlist.render("XP2.XM1", "sens_delvto")
    assert "XP2 OUT IBIAS VSS VSS pair__xp2" in text
    assert re.search(r"^\.subckt pair__xp2 A B T VSS\nXM1 A A T VSS sg13_lv_nmos_sens w=1u l=1u sens_delvto=1\n",
                     text, re.M)
    assert text.count("sens_delvto=1") == 1
    assert "{sens}" not in text


def test_channel_stages():
    from gumwood.blocks import channel
    netlist = budget.expand(channel.channel_spice(), {name: ["sens_delvto"] for name in budget.DEVICES})
    stages = {item.path: item.stage for item in netlist.devices}
    assert stages["XB1.XM1"] == "buffer 1" and stages["XB2.XM2"] == "buffer 2"
    assert stages["XDEC.XMP1"] == "decision pair" and stages["XDEC.XM4"] == "decision loads and cross pair"
    assert stages["XCD.XQ1"] == "conveyor HBTs" and stages["XSINKS.XM0_1"] == "sinks"
    assert stages["XIN1"] == "inverters" and stages["XB3.XM4"] == "output stage"
    assert "XSINKS.XD0_0" in netlist.dummies and "XSINKS.XD0_0" not in stages


@pytest.mark.parametrize("text, message", [
    (".subckt gw_channel A B\nXM A B B B sg13_hv_nmos w=1u l=1u\n.ends\n", "XM is an instance of sg13_hv_nmos"),
    (".subckt inner A\n.ends\n.subckt gw_channel A B\nXI A B inner\n.ends\n", "XI gives 2 nets to inner"),
    (".subckt other A\n.ends\n", "no subcircuit gw_channel"),
    (".subckt gw_channel A B\nXM A B B B sg13_lv_nmos\n", "gw_channel has no .ends"),
])
def test_a_netlist_the_budget_cant_place_fails(text, message):
    with pytest.raises(BudgetError, match=message):
        budget.expand(text, PARAMETERS)


# the copy against the kit, in ngspice

def run_deck(folder, text):
    (folder / ".spiceinit").write_text(budget.spiceinit())
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)$", done.stdout, re.M)}


def test_the_copy_of_an_nmos_matches_the_kit_and_moves_by_its_sigma(tmp_path):
    corner = budget.corners()["tt"]
    budget.write_models(corner, tmp_path / "models.lib")
    models = Kit().models
    values = run_deck(tmp_path, f"""* nmos copy against the kit
.lib {models}/cornerMOSlv.lib mos_tt
.include {tmp_path / 'models.lib'}
Vg g 0 0.6
Vkit kit 0 0.6
Vcopy copy 0 0.6
Vshifted shifted 0 0.6
XK kit g 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
XC copy g 0 0 sg13_lv_nmos_sens w=2u l=0.5u ng=1
XS shifted g 0 0 sg13_lv_nmos_sens w=2u l=0.5u ng=1 sens_delvto=1
.control
op
let ikit = -i(vkit)
let icopy = -i(vcopy)
let vthkit = @n.xk.nsg13_lv_nmos[vth]
let vthcopy = @n.xc.nsg13_lv_nmos[vth]
let vthshift = @n.xs.nsg13_lv_nmos[vth] - @n.xc.nsg13_lv_nmos[vth]
print ikit icopy vthkit vthcopy vthshift
.endc
.end
""")
    assert values["ikit"] > 1e-6
    assert values["icopy"] == pytest.approx(values["ikit"], rel=1e-9)
    assert values["vthcopy"] == pytest.approx(values["vthkit"], abs=1e-9)
    assert values["vthshift"] == pytest.approx(0.0039 / math.sqrt(2 * 0.5), rel=1e-3)


# whole budget on small cases

def test_budget_of_three_inverters(tmp_path):
    result = budget.budget((CASES / "budget_inverters.spice").read_text(), "tt", tmp_path, jobs=2)
    assert result.nominal == pytest.approx(4.3, abs=0.3)
    assert result.dummies == ["XD0"]
    first = {item.device.path: item for item in result.contributions}
    assert {item.device.path for item in result.contributions[:2]} == {"XI1.XMN", "XI1.XMP"}
    assert first["XI1.XMN"].shifts["delvto"] < 0 < first["XI1.XMP"].shifts["delvto"]
    assert result.stages[0][0] == "stub_inverter 1"
    assert (tmp_path / "runs" / "nominal" / "run.log").exists()


def test_budget_of_a_channel_that_never_switches_fails(tmp_path):
    with pytest.raises(BudgetError, match="never switches"):
        budget.budget((CASES / "budget_never_switches.spice").read_text(), "tt", tmp_path, jobs=2)


def test_an_unknown_corner_fails(tmp_path):
    with pytest.raises(BudgetError, match="no corner nocorner"):
        budget.budget((CASES / "budget_inverters.spice").read_text(), "nocorner", tmp_path)


@pytest.mark.parametrize("case", ["tt.toml", "diode_loaded_4_tt.toml"])
def test_the_budget_at_tt_agrees_with_the_monte_carlo(case):
    # the recorded runs of today's channel and of the study's chosen variant: a factor of 2 either way, or a budget
    # that missed a stage, fails
    recorded = tomllib.loads((CASES / "budget_against_monte_carlo" / case).read_text())
    ratio, agrees = budget.agreement(recorded["budget"], recorded["monte_carlo_sigma"])
    assert agrees, f"budget {recorded['budget']} uA against Monte Carlo {recorded['monte_carlo_sigma']} uA"
    assert not budget.agreement(2 * recorded["budget"], recorded["monte_carlo_sigma"])[1]
    assert not budget.agreement(recorded["budget"] / 2, recorded["monte_carlo_sigma"])[1]
