import math
import re

import pytest

from gumwood import loop, sizing
from gumwood.blocks import bandgap
from gumwood.kit import Kit
from gumwood.loop import LoopError
from gumwood.wrdata import WaveformError

FREQUENCIES = [10 ** (exponent / 20) for exponent in range(0, 181)]


def two_poles(gain, first, second, frequencies=FREQUENCIES):
    return [gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequencies]


def hand_margin(gain, first, second):
    """Phase margin of the two-pole loop by bisection on its magnitude, worked apart from gumwood.loop."""
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        size = gain / math.sqrt((1 + (middle / first) ** 2) * (1 + (middle / second) ** 2))
        low, high = (middle, high) if size > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second)), low


@pytest.mark.parametrize("second, expected", [(2e6, 66), (0.5e6, 39), (20e6, 87)])
def test_the_margin_of_a_two_pole_loop_against_a_hand_calculation(second, expected):
    phase, crossover, gain = loop.margin(FREQUENCIES, two_poles(1000, 1e3, second))
    hand, hand_crossover = hand_margin(1000, 1e3, second)
    assert phase == pytest.approx(hand, abs=0.5)
    assert phase == pytest.approx(expected, abs=3)
    assert crossover == pytest.approx(hand_crossover, rel=0.01)
    assert gain == pytest.approx(60, abs=0.01)


def test_the_frequencies_may_come_in_either_order():
    gains = two_poles(300, 1e4, 3e6)
    assert loop.margin(FREQUENCIES[::-1], gains[::-1]) == pytest.approx(loop.margin(FREQUENCIES, gains))


def test_a_loop_that_wraps_its_phase_keeps_counting():
    """Three poles take the phase past -180 degrees below the crossover; the margin comes out negative."""
    gains = [gain / (1 + 1j * f / 1e5) for gain, f in zip(two_poles(1e4, 1e3, 1e5), FREQUENCIES)]
    phase, _, _ = loop.margin(FREQUENCIES, gains)
    assert phase < 0


@pytest.mark.parametrize("gains, words", [
    (two_poles(0.9, 1e3, 1e6), "no crossover"),
    (two_poles(1e3, 1e9, 1e10), "stays above one"),
])
def test_a_loop_with_no_crossover_in_the_sweep_fails(gains, words):
    with pytest.raises(LoopError, match=words):
        loop.margin(FREQUENCIES, gains)


def test_a_frequency_given_twice_or_a_short_sweep_fails():
    with pytest.raises(LoopError, match="twice"):
        loop.margin([1.0, 1.0, 2.0], [10, 5, 0.5])
    with pytest.raises(LoopError, match="two or more"):
        loop.margin([1.0], [10])


def test_a_missing_or_garbled_loop_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="missing"):
        loop.read_loop(tmp_path / "loop.txt")
    (tmp_path / "loop.txt").write_text(" frequency loop_mag\n 1 2\n 2 3\n")
    with pytest.raises(LoopError, match="not frequency, loop_re and loop_im"):
        loop.read_loop(tmp_path / "loop.txt")
    (tmp_path / "loop.txt").write_text(" frequency loop_re loop_im\n 1 2 x\n")
    with pytest.raises(WaveformError, match="not 3 numbers"):
        loop.read_loop(tmp_path / "loop.txt")


def test_the_loop_is_opened_at_the_amplifier_s_input_only():
    text = bandgap.bandgap_spice()
    opened = loop.opened(text)
    assert "XMV2 O1 IN1 VT" in opened and "XMV2 O1 ER VT" not in opened
    assert opened.count("LBREAK IN1 ER 1G") == 1
    assert "XMV1 E1 TAP VT" in opened
    with pytest.raises(LoopError, match="no gw_bandgap"):
        loop.opened(text.replace(".subckt gw_bandgap ", ".subckt other "))
    with pytest.raises(LoopError, match="2 VREF amplifier inputs"):
        loop.opened(re.sub(r"^(XMV2 O1 ER VT .*)$", r"\1\n\1", text, flags=re.M))


def test_both_openings_give_the_same_margin_at_tt(tmp_path):
    """The choke and injection capacitor against a series source at the same point: a second simulation of the
    same loop, close enough to tell 30 degrees from 60."""
    models = Kit().models
    header = tmp_path / "header.spice"
    header.write_text("\n".join([f".lib {models}/cornerMOSlv.lib mos_tt", f".lib {models}/cornerRES.lib res_typ",
                                 f".lib {models}/cornerCAP.lib cap_typ", f".lib {models}/cornerHBT.lib hbt_typ",
                                 ".option rshunt=1e12 gmin=1e-14", ".temp 27", ".param vdd=1.2", ""]))
    cells = tmp_path / "cells.spice"
    cells.write_text(bandgap.bandgap_spice())
    found = {}
    for method in ("inductor", "series"):
        folder = tmp_path / method
        folder.mkdir()
        osdi = Kit().root / "libs.tech" / "ngspice" / "osdi"
        (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {osdi / name}\n"
                                                                          for name in sizing.OSDI))
        found[method] = loop.run(folder, header, cells, 1.2, "2p", "20u", method)
    assert found["inductor"][0] == pytest.approx(found["series"][0], abs=2)
    assert 30 < found["inductor"][0] < 90
    assert found["inductor"][1] == pytest.approx(found["series"][1], rel=0.05)
