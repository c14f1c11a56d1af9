import cmath
import math
import re

import pytest

from gumwood import clamp_loop
from gumwood.blocks import channel
from gumwood.clamp_loop import ClampLoopError
from gumwood.wrdata import WaveformError

FREQUENCIES = [10 ** (exponent / 20) for exponent in range(60, 221)]


def poles(gain, *frequencies, sweep=FREQUENCIES):
    found = []
    for f in sweep:
        value = gain
        for pole in frequencies:
            value /= 1 + 1j * f / pole
        found.append(value)
    return found


def hand_margin(gain, first, second):
    """Phase margin of a two-pole loop by bisection on its magnitude, worked apart from gumwood.clamp_loop."""
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        size = gain / math.sqrt((1 + (middle / first) ** 2) * (1 + (middle / second) ** 2))
        low, high = (middle, high) if size > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second)), low


def test_middlebrook_recovers_a_norton_loop_that_neither_injection_gives_alone():
    """A driver of transconductance gm and admittance yd into a load of admittance yl has the loop gain
    gm / (yd + yl); the voltage injection alone gives (gm + yl) / yd and the current injection (gm + yd) / yl."""
    for f in (1e6, 1e9):
        gm, yd, yl = 2e-3, 1e-4 + 2j * math.pi * f * 50e-15, 5e-4 + 2j * math.pi * f * 20e-15
        voltage, current = (gm + yl) / yd, (gm + yd) / yl
        assert clamp_loop.combined(voltage, current) == pytest.approx(gm / (yd + yl), rel=1e-9)
        assert abs(voltage - gm / (yd + yl)) > 0.1 * abs(gm / (yd + yl))


def test_the_margin_of_a_two_pole_loop_against_a_hand_calculation():
    found, gain = clamp_loop.margins(FREQUENCIES, poles(1000, 1e6, 2e8))
    hand, crossover = hand_margin(1000, 1e6, 2e8)
    assert len(found) == 1
    assert found[0][0] == pytest.approx(hand, abs=0.5)
    assert found[0][1] == pytest.approx(crossover, rel=0.01)
    assert gain == pytest.approx(60, abs=0.01)


def test_three_poles_give_a_negative_margin_read_within_180_degrees():
    found, _ = clamp_loop.margins(FREQUENCIES, poles(1e4, 1e6, 1e7, 3e7))
    assert -180 < found[0][0] < 0


def test_a_lead_that_carries_the_phase_past_180_is_read_as_a_lag():
    """A right-half-plane pole turns the phase up: +150 degrees at the crossover is a margin of -30."""
    gains = [1e8 / f * cmath.exp(1j * math.radians(150)) for f in FREQUENCIES]
    found, _ = clamp_loop.margins(FREQUENCIES, gains)
    assert found[0][0] == pytest.approx(-30, abs=0.01)
    assert found[0][1] == pytest.approx(1e8, rel=1e-6)


@pytest.mark.parametrize("degrees, expected", [(333.8, -26.2), (-80, -80), (180, 180), (-180, 180), (181, -179),
                                               (-181, 179), (540, 180)])
def test_angles_are_read_within_180_degrees(degrees, expected):
    assert clamp_loop.wrapped(degrees) == pytest.approx(expected)


def test_a_loop_below_one_has_no_crossover_and_one_still_above_one_fails():
    found, gain = clamp_loop.margins(FREQUENCIES, poles(0.9, 1e6, 1e8))
    assert found == [] and gain < 0
    with pytest.raises(ClampLoopError, match="top of the sweep"):
        clamp_loop.margins(FREQUENCIES, poles(1e3, 1e12, 1e13))


def test_bad_sweeps_fail():
    with pytest.raises(ClampLoopError, match="twice"):
        clamp_loop.margins([1.0, 1.0, 2.0], [10, 5, 0.5])
    with pytest.raises(ClampLoopError, match="two or more"):
        clamp_loop.margins([1.0], [10])
    with pytest.raises(ClampLoopError, match="not finite"):
        clamp_loop.margins([1.0, 2.0, 3.0], [10, float("nan"), 0.5])


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_margin_is_found_in_either_order(order):
    results = {30e-6: [(40.0, 1e9)], 125e-6: [(-20.0, 2e9), (60.0, 3e9)], 0: []}
    results = dict(list(results.items())[::order])
    assert clamp_loop.least(results) == (125e-6, -20.0, 2e9)
    assert clamp_loop.least({0: [], 5e-6: []}) is None


def test_a_tie_goes_to_the_first_level():
    assert clamp_loop.least({20e-6: [(41.0, 1e9)], 30e-6: [(41.0, 2e9)]})[0] == 20e-6


def test_the_loop_is_broken_between_q2_and_every_gate_on_it():
    text = channel.channel_spice()
    opened = clamp_loop.opened(text)
    detector = re.search(r"^\.subckt gw_conveyor_detector .*?^\.ends", opened, re.M | re.S)[0]
    for name in ("XMC D", "XMB k", "XMP k", "XMBX x", "XMPX x"):
        assert f"\n{name} gl " in detector
    for name in ("XQ2_0", "XQ2_1", "XML"):
        assert f"\n{name} g " in detector
    assert "VZ gl g dc 0 ac 0" in detector and "IZ VSS g dc 0 ac 0" in detector
    reference = re.search(r"^\.subckt gw_conveyor_reference .*?^\.ends", opened, re.M | re.S)[0]
    assert " gl " not in reference and "VZ" not in reference


def test_a_mos_diode_on_g_stays_on_the_driven_side():
    text = channel.channel_spice().replace("XMB k g VSS VSS", "XMB g g VSS VSS")
    detector = re.search(r"^\.subckt gw_conveyor_detector .*?^\.ends", clamp_loop.opened(text), re.M | re.S)[0]
    assert "\nXMB g g VSS VSS " in detector
    assert "\nXMC D gl " in detector and "\nXMP k gl " in detector


def test_a_netlist_without_the_conveyor_or_with_a_gate_on_g_and_its_source_fails():
    text = channel.channel_spice()
    with pytest.raises(ClampLoopError, match="no gw_conveyor_detector"):
        clamp_loop.opened(text.replace(".subckt gw_conveyor_detector ", ".subckt other "))
    with pytest.raises(ClampLoopError, match="has its gate and another terminal"):
        clamp_loop.opened(text.replace("XMB k g VSS", "XMB k g g"))
    with pytest.raises(ClampLoopError, match="gate, drain and another terminal"):
        clamp_loop.opened(text.replace("XMB k g VSS", "XMB g g g"))
    with pytest.raises(ClampLoopError, match="nothing of"):
        clamp_loop.opened(re.sub(r"^(XQ2_\d|XML) g ", r"\1 h ", text, flags=re.M))


def test_two_files_of_other_frequencies_or_columns_fail(tmp_path):
    (tmp_path / "v.txt").write_text(" frequency tv_re tv_im\n 1 2 0\n 2 1 0\n")
    (tmp_path / "i.txt").write_text(" frequency ti_re ti_im\n 1 2 0\n 3 1 0\n")
    with pytest.raises(ClampLoopError, match="different frequencies"):
        clamp_loop.loop_gain(tmp_path / "v.txt", tmp_path / "i.txt")
    (tmp_path / "i.txt").write_text(" frequency tv_re tv_im\n 1 2 0\n 2 1 0\n")
    with pytest.raises(ClampLoopError, match="not frequency, ti_re and ti_im"):
        clamp_loop.loop_gain(tmp_path / "v.txt", tmp_path / "i.txt")
    with pytest.raises(WaveformError, match="missing"):
        clamp_loop.loop_gain(tmp_path / "v.txt", tmp_path / "none.txt")


# a loop of known gain: a transconductance of 10 mS from the return r into g, 10 kohm and 0.1 pF there; the load
# side gl has 2 kohm and 1 pF, so neither injection alone gives the loop, and r follows gl through a 159 MHz pole
TOY = """toy loop of known gain
Iin in 0 dc 0
Rin in 0 1k
XDUT 0 toy
.subckt toy VSS
XCD VSS detector
.ends toy
.subckt detector VSS
Rl gl VSS 2k
Cl gl VSS 1p
E1 a VSS gl VSS 1
R1 a b 1k
C1 b VSS 1p
E2 r VSS b VSS 1
Gd g VSS r VSS 10m
Rd g VSS 10k
Cd g VSS 0.1p
VZ gl g dc 0 ac 0
IZ VSS g dc 0 ac 0
.ends detector
"""


def toy_margin():
    """Phase margin of TOY from its own formula, gm / (yd + yl) times the follower's pole, by bisection."""
    def loop(f):
        s = 2j * math.pi * f
        return 10e-3 / ((1e-4 + s * 0.1e-12) + (5e-4 + s * 1e-12)) / (1 + s * 1e3 * 1e-12)
    low, high = 1e3, 1e11
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(loop(low))), low


def test_the_deck_s_injections_give_the_hand_calculated_loop(tmp_path):
    """The control lines of the channel's deck on a loop of known gain in ngspice: a second calculation of the
    same margin, close enough to tell a swapped injection or sign."""
    text = TOY + "\n".join(clamp_loop.control(levels=(0,), sweep="dec 40 1e3 1e11")) + "\n.end\n"
    found = clamp_loop.simulate(tmp_path, text, (0,))
    margin, crossover = toy_margin()
    (measured, measured_crossover), = found[0][0]
    assert measured == pytest.approx(margin, abs=0.5)
    assert measured_crossover == pytest.approx(crossover, rel=0.01)
    assert found[0][1] == pytest.approx(20 * math.log10(10e-3 / 6e-4), abs=0.05)


def test_a_deck_that_writes_nothing_fails_even_with_an_earlier_run_s_files_left(tmp_path):
    (tmp_path / "v_0.txt").write_text(" frequency tv_re tv_im\n 1 2 0\n 2 0.5 0\n")
    (tmp_path / "i_0.txt").write_text(" frequency ti_re ti_im\n 1 1e9 0\n 2 1e9 0\n")
    text = TOY + ".control\nop\n.endc\n.end\n"
    with pytest.raises(WaveformError, match="missing"):
        clamp_loop.simulate(tmp_path, text, (0,))
