import importlib.util
import math
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("link_study", ROOT / "studies" / "link.py")
link = importlib.util.module_from_spec(SPEC)
sys.modules["link_study"] = link
SPEC.loader.exec_module(link)

PS = 1e-12


def five_microamp_train():
    return link.train((5e-6,) * 4)


# counts against the stimulus list

def test_crossing_of_a_5u_pulse_by_hand():
    # 127.4 ps * sqrt(2 ln 2) = 150.0 ps before the peak
    pulse = link.Pulse(2e-9, 5e-6)
    assert pulse.crossing() == pytest.approx(2e-9 - 150.0 * PS, abs=0.05 * PS)


def test_a_pulse_below_the_reference_has_no_crossing():
    with pytest.raises(link.StudyError, match="never reaches"):
        link.Pulse(2e-9, 2.5e-6).crossing()


def test_count_just_after_a_crossing_matches_that_pulse():
    pulses = five_microamp_train()
    counts = [pulse.crossing() + 1 * PS for pulse in pulses]
    found = link.match_counts(pulses, counts)
    assert (found.missed, found.extra, found.quiet) == (0, 0, 0)
    assert found.matched == counts
    assert found.delay_ps == pytest.approx(-149.0, abs=0.1)


def test_count_just_before_a_crossing_goes_to_the_previous_pulse():
    pulses = five_microamp_train()
    late = pulses[1].crossing() - 1 * PS
    found = link.match_counts(pulses, [late, pulses[2].crossing() + 50 * PS, pulses[3].crossing() + 50 * PS])
    assert found.matched[0] == late
    assert found.matched[1] is None
    assert (found.missed, found.extra) == (1, 0)
    assert found.delay_ps == pytest.approx((late - pulses[0].peak) / PS)


def test_count_just_before_a_crossing_is_extra_when_the_previous_pulse_has_one():
    pulses = five_microamp_train()
    counts = [pulses[0].peak, pulses[1].crossing() - 1 * PS, pulses[1].peak, pulses[2].peak, pulses[3].peak]
    found = link.match_counts(pulses, counts)
    assert (found.missed, found.extra) == (0, 1)


def test_a_large_pulse_counted_before_its_peak_matches_it():
    pulses = link.train((5e-6, 125e-6))
    counts = [pulses[0].peak + 100 * PS, pulses[1].peak - 100 * PS]
    found = link.match_counts(pulses, counts)
    assert (found.missed, found.extra) == (0, 0)
    assert found.matched[1] == counts[1]


def test_a_missed_pulse():
    pulses = five_microamp_train()
    found = link.match_counts(pulses, [pulses[k].peak for k in (0, 1, 3)])
    assert (found.missed, found.extra) == (1, 0)
    assert found.matched[2] is None


def test_an_extra_count():
    pulses = five_microamp_train()
    counts = [pulse.peak for pulse in pulses] + [pulses[2].peak + 300 * PS]
    found = link.match_counts(pulses, counts)
    assert (found.missed, found.extra) == (0, 1)


def test_two_pulses_merged_into_one_count():
    pulses = five_microamp_train()
    merged = pulses[2].peak + 400 * PS
    found = link.match_counts(pulses, [pulses[0].peak, pulses[1].peak, merged])
    assert (found.missed, found.extra) == (1, 0)
    assert found.matched[2] == merged and found.matched[3] is None


@pytest.mark.parametrize("delays", [(100, 300, 200, 150), (300, 100, 150, 200)])
def test_largest_delay_is_taken_in_either_order(delays):
    pulses = five_microamp_train()
    counts = [pulse.peak + delay * PS for pulse, delay in zip(pulses, delays)]
    assert link.match_counts(pulses, counts).delay_ps == pytest.approx(300)


def test_counts_before_the_first_crossing_are_quiet():
    pulses = five_microamp_train()
    counts = [0.5e-9, pulses[0].crossing() - 1 * PS] + [pulse.peak for pulse in pulses]
    found = link.match_counts(pulses, counts)
    assert (found.quiet, found.missed, found.extra) == (2, 0, 0)


def test_no_count_at_all_has_no_delay():
    found = link.match_counts(five_microamp_train(), [])
    assert (found.missed, found.delay_ps) == (4, None)


def test_an_empty_waveform_fails():
    with pytest.raises(link.StudyError, match="empty"):
        link.rising_crossings([], [])
    with pytest.raises(link.StudyError, match="empty"):
        link.counted(link.Result({"cd_swing_mv": 1.0}, {"train": ([], [])}, 0), five_microamp_train())


def test_a_garbled_waveform_fails():
    with pytest.raises(link.StudyError, match="differ"):
        link.rising_crossings([0.0, 1.0, 2.0], [-1.0, 1.0])


# crossing search

def test_rising_crossing_is_interpolated():
    assert link.rising_crossings([0.0, 1.0, 2.0, 3.0], [-1.0, -1.0, 1.0, -1.0]) == [1.5]


def test_no_crossing_gives_no_value_never_zero():
    assert link.first_rising([0.0, 1.0, 2.0], [-3.0, -2.0, -1.0]) is None
    # already above zero at the start of the sweep: it never rises through zero
    assert link.first_rising([0.0, 1.0, 2.0], [1.0, 2.0, 3.0]) is None
    assert link.first_rising([0.0, 1.0, 2.0], [1.0, -1.0, -2.0]) is None


def test_threshold_from_a_sweep():
    sweep = ([0.0, 2e-6, 4e-6], [-1.0, -0.5, 0.5])
    assert link.threshold(link.Result({}, {"sweep": sweep}, 0)) == pytest.approx(3.0)
    assert link.threshold(link.Result({}, {"sweep": ([0.0, 12e-6], [-1.0, -0.1])}, 0)) is None


# statistics

def test_three_sigma_by_hand():
    # mean 3, sample sigma sqrt(10 / 4) = 1.5811, so 3 -/+ 4.7434
    found = link.spread([1.0, 2.0, 3.0, 4.0, 5.0])
    assert found.mean == pytest.approx(3.0)
    assert found.sigma == pytest.approx(math.sqrt(2.5))
    assert found.low == pytest.approx(-1.7434, abs=1e-4)
    assert found.high == pytest.approx(7.7434, abs=1e-4)
    assert found.error_low == pytest.approx(-4.2434, abs=1e-4)
    assert found.error_high == pytest.approx(5.2434, abs=1e-4)


def test_failing_samples_are_counted_not_averaged():
    found = link.spread([2.0, None, 3.0])
    assert (found.samples, found.failed, found.mean) == (3, 1, 2.5)
    assert link.verdict(found) == "unmet"


def test_no_statistic_without_two_values():
    found = link.spread([None, 2.5])
    assert found.mean is None and found.low is None and found.error_high is None
    assert link.verdict(found) == "unmet"
    with pytest.raises(link.StudyError):
        link.spread([])


@pytest.mark.parametrize("centre, met", [(2.5 + 1.49 - 0.3, "met"), (2.5 + 1.51 - 0.3, "unmet"),
                                         (2.5 - 1.49 + 0.3, "met"), (2.5 - 1.51 + 0.3, "unmet")])
def test_threshold_row_just_inside_and_past_each_limit(centre, met):
    # sigma 0.1, so mean -/+ 3 sigma lies 0.3 uA either side of the centre
    found = link.Spread(samples=40, failed=0, mean=centre, sigma=0.1)
    assert link.verdict(found) == met


# decks

def test_corners_come_from_the_limits_file():
    corners = link.corners()
    assert [corner["name"] for corner in corners] == ["tt", "ss_cold", "ss_hot", "ff_cold"]
    assert corners[0]["hbt"] == "typ" and corners[1]["hbt"] == "wcs"


def test_a_missing_deck_fails():
    route = replace(link.ROUTES["clamped"], name="nodeck", template="nodeck")
    with pytest.raises(link.StudyError, match="no deck"):
        link.render(route, link.corners()[0], 1.0)


@pytest.mark.parametrize("name", list(link.ROUTES))
def test_every_route_deck_carries_the_required_names(name):
    route = link.ROUTES[name]
    for corner in link.corners():
        text = link.render(route, corner, 1.0)
        assert link.missing_names(text) == []
        assert "ideal bias" in text.splitlines()[0]
        assert link.missing_names(link.render(route, corner, 1.0, bare=True), bare=True) == []
    drain, gate, source, bulk, other = link.sink_nodes(route, text)
    assert (drain, source) == ("sinkd", "0")
    model = link.instance_fields(text, "XMSD")[-1 if route.sink_other is not None else 4]
    assert model == ("gw_link_sinks" if route.sink_other is not None else "sg13_lv_nmos")


def test_a_deck_lacking_a_required_name_fails(tmp_path, monkeypatch):
    text = (link.DECKS / "clamped.sp.j2").read_text().replace("{{ parts.decision(size) }}", "")
    (tmp_path / "clamped.sp.j2").write_text(text)
    (tmp_path / "parts.j2").write_text((link.DECKS / "parts.j2").read_text())
    monkeypatch.setattr(link, "DECKS", tmp_path)
    with pytest.raises(link.StudyError, match="lacks op, om"):
        link.render(link.ROUTES["clamped"], link.corners()[0], 1.0)


def test_a_deck_without_the_sink_source_is_caught():
    text = link.render(link.ROUTES["clamped"], link.corners()[0], 1.0).replace("Vsink in sinkd 0", "")
    assert link.missing_names(text) == ["Vsink"]


def test_every_sizing_renders():
    for route in link.ROUTES.values():
        for index in range(1, len(route.sizings) + 1):
            assert link.missing_names(link.render(replace(route, chosen=index), link.corners()[0], 1.0)) == []


def test_the_train_source_holds_every_pulse():
    pulses = link.train(link.ALTERNATING)
    text = link.source(pulses)
    assert text.startswith("Bin in 0 I = ")
    assert [f"(time-{pulse.peak:g})" in text for pulse in pulses] == [True] * 4
    assert "0.000125*exp" in text and "5e-06*exp" in text


# ngspice

def test_a_failed_run_raises():
    with pytest.raises(link.StudyError, match="ngspice failed"):
        link.run("* broken\nR1 a 0 nonsense\n.control\nop\nprint v(b)\n.endc\n.end\n")


def test_a_run_without_its_table_raises():
    with pytest.raises(link.StudyError, match="wrote no sweep"):
        link.run("* no table\nR1 a 0 1k\nI1 0 a 1m\n.control\nop\nprint v(a)\n.endc\n.end\n", ("sweep",))


def test_a_missing_printed_value_raises():
    result = link.run("* one value\nR1 a 0 1k\nI1 0 a 1m\n.control\nop\nlet va = v(a)\nprint va\n.endc\n.end\n")
    assert link.need(result, "va") == [pytest.approx(1.0)]
    with pytest.raises(link.StudyError, match="printed no vb"):
        link.need(result, "vb")
