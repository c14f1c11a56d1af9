import importlib.util
import sys
from pathlib import Path

import pytest

from gumwood import stimulus
from gumwood.blocks import channel, link

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("channel_repair", ROOT / "studies" / "channel_repair.py")
repair = importlib.util.module_from_spec(SPEC)
sys.modules["channel_repair"] = repair
SPEC.loader.exec_module(repair)


def test_the_first_attempt_is_the_channel_before_the_repair():
    sizes = repair.first_sizes()
    assert not set(repair.NEW_PARTS) & set(sizes)
    assert sizes["clamp"] == link.CHOSEN["clamp"] and sizes["clamp_driver"] == link.CHOSEN["clamp_driver"]
    assert sizes["peaking"] == channel.SIZES["peaking"]


def test_the_chosen_attempt_is_the_product():
    chosen = next(attempt for attempt in repair.attempts() if attempt.name == "chosen")
    assert chosen.netlist() == channel.channel_spice()


def test_the_bound_replaces_only_the_detectors_clamp():
    text = repair.proportional_clamp(channel.channel_spice(repair.first_sizes()))
    assert text.count("*XMCL C k VDD VDD") == 1
    assert text.index("*XMCL C k VDD VDD") < text.index(".subckt gw_conveyor_reference")
    assert "BCLAMP VDD CD I = max(0, v(CR) - 0.06 - v(CD)) * 5m" in text


@pytest.mark.parametrize("counts, found", [
    ([1e-9, 2.5e-9, 2.6e-9], [1, 2]),
    ([2.5e-9, 1e-9], [1, 1]),
    ([0.1e-9, 1e-9], [1, 0]),
])
def test_windows_count_from_each_crossing_to_the_next(counts, found):
    pulses = [(stimulus.Pulse(1.2e-9, 5e-6), 1e-9), (stimulus.Pulse(2.2e-9, 5e-6), 2e-9)]
    assert repair.windows(pulses, counts) == found


def test_the_header_follows_the_corner():
    corner = next(corner for corner in repair.corners() if corner["name"] == "ss_hot")
    text = repair.header(corner)
    assert "mos_ss" in text and "res_wcs" in text and "hbt_wcs" in text and "dio_ss" in text
    assert ".temp 125" in text and ".param vdd=1.14" in text and "rshunt=1e12 gmin=1e-14" in text


def test_a_missing_figure_is_an_error(monkeypatch):
    attempt = repair.attempts()[0]
    monkeypatch.setattr(repair, "run", lambda cells, bench, corner, **context: ({}, None))
    with pytest.raises(repair.StudyError, match="printed no nonlinearity_pct|wrote no out.txt"):
        repair.study([attempt], jobs=1)


def test_a_failing_git_is_an_error(monkeypatch):
    class Done:
        returncode, stdout, stderr = 128, "", "not a git repository"

    monkeypatch.setattr(repair.subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(repair.StudyError, match="not a git repository"):
        repair.commit()
