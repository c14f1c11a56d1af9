import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from studies import decision  # noqa: E402


def test_statistics_count_the_samples_that_never_switch():
    mean, sigma, least, greatest, never = decision.statistics([1.0, 3.0, 2.0], 5)
    assert (mean, least, greatest, never) == (2.0, 1.0, 3.0, 2)
    assert sigma == pytest.approx(1.0)


@pytest.mark.parametrize("values, expected, message", [([1.0, 2.0, 3.0], 2, "3 samples for 2 runs"),
                                                         ([1.0], 40, "1 of 40 samples")])
def test_statistics_refuse_too_many_or_too_few(values, expected, message):
    with pytest.raises(decision.StudyError, match=message):
        decision.statistics(values, expected)


@pytest.mark.parametrize("order", [1, -1])
def test_budget_stages_split_at_the_d_nodes(order):
    stages = dict(list({"sinks": 0.3, "decision pair": 0.4, "buffer 1": 0.6, "buffer 2": 0.8}.items())[::order])
    parts = decision.split(stages)
    assert parts["ahead"] == pytest.approx(0.3)
    assert parts["comparing"] == pytest.approx(0.4)
    assert parts["later"] == pytest.approx(1.0)


def test_read_runs_fails_without_a_bench_folder(tmp_path):
    with pytest.raises(decision.StudyError, match="no runs of threshold"):
        decision.read_runs(tmp_path, ("threshold",))


def test_read_runs_takes_figures_from_both_logs(tmp_path):
    folder = tmp_path / "spec" / "delay" / "ss_hot"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("iref_ua = 2.5\nnot a figure = x\n")
    (folder / "post.log").write_text("delay_total_ps = 756.7\n")
    assert decision.read_runs(tmp_path, ("delay",)) == {("delay", "ss_hot"): {"iref_ua": 2.5, "delay_total_ps": 756.7}}


def test_listed():
    assert decision.listed(["tt"]) == "tt"
    assert decision.listed(["tt", "ss_hot", "ff_cold"]) == "tt, ss_hot and ff_cold"


def test_variants_are_named_in_lower_case_with_underscores():
    assert decision.variant_named("diode_loaded_1").name == "diode loaded 1"
    assert decision.variant_named("self_biased_3").route == "self-biased buffers"
    with pytest.raises(decision.StudyError, match="no variant nokit"):
        decision.variant_named("nokit")


def study(threshold=0.9, delay=400.0, lone=0, pulse=0, alternating=0, corners=decision.LOCKED):
    """A whole study's saved results with every figure that the side-by-side table reads."""
    def trains(errors):
        return {corner: {"values": {"missed": errors if corner == "tt" else 0, "extra": 0, "delay_ps": 300.0}}
                for corner in corners}

    locked = {corner: {"mean": 0.0, "sigma": threshold / 3, "never": 0} for corner in decision.LOCKED}
    vbc = {corner: {"vbc_max_v": 0.2} for corner in decision.LOCKED}
    return {
        "commit": "abc1234", "jobs": 8, "crossings": [corner for corner in corners if corner not in decision.LOCKED],
        "trains": {"results": {"pulse5u": trains(pulse), "alt125": trains(alternating), "lone": trains(lone),
                               **{bench: trains(0) for bench in decision.RANDOM}},
                   "minutes": {bench: 1.0 for bench in decision.TRAINS + decision.RANDOM}},
        "threshold": locked, "margin": {corner: {"margin": 0.5} for corner in decision.LOCKED},
        "budget": {corner: {"total": threshold / 3, "devices": [["XB1.XM1", "buffer 1", threshold / 3, {}]]}
                   for corner in decision.LOCKED},
        "probes": {"values": {"delay_wired": {"ss_hot": {} if delay is None else {"delay_total_ps": delay}},
                              **{bench: vbc for bench in ("vbc_rest", "vbc_recovery", "vbc_tail", "vbc_lone")}}},
    }


def standings(**studies):
    return {name: decision.standing(results) for name, results in studies.items()}


def test_standing_sums_the_count_errors_of_every_corner():
    found = decision.standing(study(lone=2, pulse=1, corners=decision.LOCKED))
    assert found["counts"] == {"pulse5u": 1, "alt125": 0, "lone": 2}
    assert found["lone_missed"] == 2 and found["threshold"] == pytest.approx(0.9)


def test_standing_fails_on_a_train_without_a_figure():
    results = study()
    results["trains"]["results"]["alt125"]["tt"]["values"]["extra"] = None
    with pytest.raises(decision.StudyError, match="alt125 at tt has no figure extra"):
        decision.standing(results)


@pytest.mark.parametrize("threshold, delay, met", [(1.0, 450.0, True), (1.01, 450.0, False), (1.0, 450.1, False),
                                                  (0.5, None, False)])
def test_budgets_are_met_up_to_their_limits(threshold, delay, met):
    assert decision.meets({"threshold": threshold, "delay": delay}) is met


def test_meeting_the_budgets_wants_both_figures():
    with pytest.raises(decision.StudyError, match="no delay figure"):
        decision.meets({"threshold": 0.5})


@pytest.mark.parametrize("order", [1, -1])
def test_choice_takes_a_study_that_meets_both_budgets_before_fewer_counts(order):
    found = standings(met=study(threshold=1.0, delay=450.0, lone=3), missed=study(threshold=1.2, delay=300.0))
    assert decision.choose(dict(list(found.items())[::order])) == ("met", True)


@pytest.mark.parametrize("order", [1, -1])
def test_choice_without_a_study_that_meets_the_budgets_is_the_fewest_count_errors(order):
    found = standings(noisy=study(threshold=2.0, delay=700.0, lone=4), quiet=study(threshold=3.0, delay=None, lone=1))
    assert decision.choose(dict(list(found.items())[::order])) == ("quiet", False)


@pytest.mark.parametrize("order", [1, -1])
def test_choice_between_equal_counts_is_the_least_threshold_error(order):
    found = standings(wide=study(threshold=2.0, delay=500.0, pulse=1), narrow=study(threshold=1.9, delay=900.0, lone=1))
    assert decision.choose(dict(list(found.items())[::order])) == ("narrow", False)


def test_choice_refuses_no_study_or_a_study_without_counts():
    with pytest.raises(decision.StudyError, match="no study"):
        decision.choose({})
    found = standings(one=study())
    del found["one"]["counts"]["lone"]
    with pytest.raises(decision.StudyError, match="one has no count figure"):
        decision.choose(found)


def test_ci_minutes_price_the_added_rows_from_the_train_minutes():
    # ten runs of each bench in one wall minute on eight jobs: 0.8 one-core minutes a run; 13 + 12 runs on two cores
    results = study(corners=decision.LOCKED + ("ff_wcs_hot",) * 6)
    assert decision.ci_minutes(results) == pytest.approx((10 + 12) * 0.8 / 2)


def sample_runs(missed, extra):
    return {("pulse5u", f"ss_hot_sample_{index}"): {"missed": m, "extra": e}
            for index, (m, e) in enumerate(zip(missed, extra))}


def test_pulse_samples_count_the_samples_that_miss_or_add():
    missed = [0.0] * (decision.PULSE_SAMPLES - 2) + [3.0, 0.0]
    extra = [0.0] * (decision.PULSE_SAMPLES - 1) + [1.0]
    found = decision.sample_counts(sample_runs(missed, extra))
    assert found == {"samples": decision.PULSE_SAMPLES, "missing": 1, "adding": 1, "most_missed": 3.0,
                     "most_extra": 1.0}
    nominal = {("pulse5u", "ss_hot"): {"missed": 16.0, "extra": 0.0}}
    assert decision.sample_counts(sample_runs(missed, extra) | nominal) == found
    found = decision.sample_counts(sample_runs(missed[::-1], extra[::-1]))
    assert (found["missing"], found["most_missed"]) == (1, 3.0)


def test_pulse_samples_fail_on_a_missing_sample_or_count():
    runs = sample_runs([0.0] * decision.PULSE_SAMPLES, [0.0] * decision.PULSE_SAMPLES)
    with pytest.raises(decision.StudyError, match="39 sample runs"):
        decision.sample_counts(dict(list(runs.items())[1:]))
    del runs["pulse5u", "ss_hot_sample_3"]["extra"]
    with pytest.raises(decision.StudyError, match="no count printed by ss_hot_sample_3"):
        decision.sample_counts(runs)


def test_power_fails_without_the_alternating_train_s_figure(tmp_path, monkeypatch):
    monkeypatch.setattr(decision, "ROOT", tmp_path)
    folder = tmp_path / "out" / "trains" / "alt125" / "spec" / "alt125" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("power_w = 1.5e-03\n")
    with pytest.raises(decision.StudyError, match="printed no power_mw"):
        decision.power("out")
    (folder / "run.log").write_text("power_mw = 1.4979\n")
    assert decision.power("out")["power_mw"] == pytest.approx(1.4979)


def test_changes_name_what_an_attempt_differs_in():
    from gumwood.blocks import variants
    assert decision.changes(variants.named("diode_loaded_1")) == (
        "diode_load 6/0.5; cross 4.5/0.5; decision diode_loaded")
    assert "deep_clamp removed" in decision.changes(variants.named("bounded_1"))


def test_headings_are_demoted():
    lines = decision.demote(["Count margin", "------------", "", "a - b", "-"], "~")
    assert lines == ["Count margin", "~~~~~~~~~~~~", "", "a - b", "-"]


def test_figures_that_could_not_be_measured_are_listed():
    results = {"probes": {"failures": ["delay at ss_hot: B3 never crosses"]},
               "margin": {"tt": {"largest": 3.1, "reason": ""}, "ss_hot": {"largest": None, "reason": "start misses"},
                          "minutes": 1.0}}
    assert decision.failures(results) == ["delay at ss_hot: B3 never crosses", "count margin at ss_hot: start misses"]
    assert decision.failures({}) == []


@pytest.mark.parametrize("order", [1, -1])
def test_the_dominant_device_is_the_largest_whatever_the_order(order):
    devices = [["XB1.XM1", "buffer 1", 0.3, {}], ["XDEC.XMP1", "decision pair", 0.4, {}]][::order]
    assert decision.dominant_device({"total": 0.5, "devices": devices}) == (
        "XDEC.XMP1 (decision pair), 0.40 uA, 64 % of the variance")


def test_a_budget_without_devices_fails():
    with pytest.raises(decision.StudyError, match="lists no device"):
        decision.dominant_device({"total": 0.5, "devices": []})


@pytest.mark.parametrize("order", [1, -1])
def test_the_slowest_stage_is_the_longest_whatever_the_order(order):
    found = dict(list({"delay_collector_ps": 180.0, "delay_buffer1_ps": 181.0, "delay_total_ps": 900.0}.items())[::order])
    assert decision.slowest_stage(found) == "buffer 1, 181 ps"
    assert decision.slowest_stage({"delay_total_ps": 900.0}) == "no stage measured"


def test_rest_text_gives_each_difference_in_its_sense():
    volts = {"xdut.op": 0.345, "xdut.om": 0.362, "xdut.b1p": 0.505, "xdut.b1m": 0.746, "xdut.b2p": 1.162,
             "xdut.b2m": 0.039, "xdut.b3": 0.0}
    assert decision.rest_text({"volts": volts}) == "-0.017, -0.241, +1.123, 0.000"


@pytest.mark.parametrize("worst", ["tt", "ff_cold"])
def test_standing_takes_the_worst_corner_wherever_it_is(worst):
    results = study()
    results["threshold"][worst] = {"mean": -0.2, "sigma": 0.5, "never": 2}
    results["margin"][worst] = {"margin": -0.1}
    results["probes"]["values"]["vbc_lone"] = {corner: {"vbc_max_v": 0.41 if corner == worst else 0.2}
                                               for corner in decision.LOCKED}
    found = decision.standing(results)
    assert (found["threshold"], found["threshold_corner"], found["never"]) == (pytest.approx(1.7), worst, 2)
    assert found["margin"] == pytest.approx(-0.1) and found["vbc_peak"] == pytest.approx(0.41)


def test_an_undecided_margin_leaves_the_least_margin_unmeasured():
    results = study()
    results["margin"]["ss_hot"] = {"margin": None}
    assert decision.standing(results)["margin"] is None


def test_threshold_statistics_count_never_and_undecided_apart():
    from gumwood.budget import MonteCarlo
    samples = MonteCarlo({1: 1.0, 2: 3.0}, [3], [4])
    found = decision.threshold_statistics(samples, 4, "ff_cold")
    assert (found["mean"], found["never"], found["undecided"]) == (2.0, 1, 1)
    with pytest.raises(decision.StudyError, match="2 values, 1 that never switch and 1 undecided, for 5 samples"):
        decision.threshold_statistics(samples, 5, "ff_cold")


def test_undecided_samples_are_figures_not_measured():
    results = {"threshold": {"tt": {"undecided": 0}, "ff_cold": {"undecided": 3}}}
    assert decision.failures(results) == [
        f"threshold at ff_cold: 3 of {decision.SAMPLES} samples put the switch point outside the sweep"]


def test_a_draw_that_stops_the_switch_is_a_figure_not_measured():
    results = {"budget": {"ss_hot": {"stopped": ["XCD.XMCL l"]}, "tt": {"stopped": []}}}
    assert decision.failures(results) == [
        "budget at ss_hot: the +1 sigma draw XCD.XMCL l stops the output from switching, so its shift is not measured"]


def test_parts_want_saved_results(tmp_path, monkeypatch):
    monkeypatch.setattr(decision, "ROOT", tmp_path)
    monkeypatch.setattr(decision, "commit", lambda: "abc1234")
    monkeypatch.chdir(tmp_path)  # main() moves to ROOT; the fixture moves back after the test
    with pytest.raises(decision.StudyError, match="--parts runs on saved results"):
        decision.main(["--parts", "power", "--out", "nowhere"])


# the chosen route in the channel

def placed(op, tail_node, delay=412.3):
    trains = {"missed": 0, "extra": 0, "delay_ps": delay}
    return {"name": "a route", "commit": "abc1234",
            "benches": {"pulse5u": {corner: trains | {"weak_counts": 0} for corner in decision.LOCKED},
                        "alt125": {corner: dict(trains) for corner in decision.LOCKED},
                        "pulse5u_wired": {corner: {"missed": 16, "extra": 0, "delay_ps": "no count"}
                                          for corner in decision.LOCKED}},
            "rest": {corner: {"xdut.op": op, "xdut.om": op + 0.02, "xdut.xb1.p": tail_node, "xdut.b1p": 0.1,
                              "xdut.b1m": 0.12} for corner in decision.LOCKED}}


def test_the_room_of_the_first_buffer_s_tail_is_the_locked_supply_less_its_node():
    lines = decision.in_channel_section({"today": placed(0.317, 0.910), "route": placed(0.534, 1.041)})
    text = "\n".join(lines)
    assert "abc1234" in text
    # ss_hot runs at 1.14 V: 1.14 - 1.041 and 1.14 - 0.910; tt at 1.2 V
    assert "     - 0.099\n" in text and "     - 0.230\n" in text and "     - 0.290\n" in text
    assert "0 / 0 / 412.3, 0 weak" in text and "16 / 0 / no count" in text


def test_a_train_with_no_figure_reads_as_failed():
    assert decision.train_text({"missed": None, "extra": 0}) == "failed / 0 / no count"
    assert decision.train_text({"missed": 2, "extra": 1, "delay_ps": 700.04}, weak=True) == "2 / 1 / 700.0, failed weak"


def with_delay(entry, bench, corner, delay):
    entry["benches"][bench][corner]["delay_ps"] = delay
    return entry


@pytest.mark.parametrize("delay, lost", [(600.0, []), (600.1, [("delay_alternating", ["ss_hot"])]),
                                         ("no count", [("delay_alternating", ["ss_hot"])])])
def test_a_row_is_lost_just_past_its_limit_or_with_no_count(delay, lost):
    today = placed(0.3, 0.9)
    assert decision.lost_rows(today, with_delay(placed(0.5, 1.0), "alt125", "ss_hot", delay)) == lost


def test_only_rows_that_today_s_channel_meets_can_be_lost():
    today = with_delay(placed(0.3, 0.9), "alt125", "ss_hot", 700.0)
    route = with_delay(placed(0.5, 1.0), "alt125", "ss_hot", 800.0)
    assert decision.lost_rows(today, route) == []
    # the other way round, the route meets what today's channel misses, and loses nothing either
    assert decision.lost_rows(route, today) == []
    # today's channel misses the wired train at every corner in placed(), so a route can't lose it
    assert all(row != "wired_missed_5u" for row, _ in decision.lost_rows(today, route))


def test_the_section_names_what_each_route_loses():
    today = placed(0.3, 0.9)
    route = with_delay(placed(0.5, 1.0), "pulse5u", "ss_cold", 701.5)
    text = "\n".join(decision.in_channel_section({"today": today, "diode_loaded_4": route}))
    assert "a route loses delay_5u at ss_cold." in text
    text = "\n".join(decision.in_channel_section({"diode_loaded_4": route}))
    assert "Today's channel was not run" in text


def test_the_kept_rows_are_read_from_the_configuration_with_their_limits():
    rows = {name: (bench, figure, limit) for name, bench, figure, limit in decision.kept_rows()}
    assert rows["delay_alternating"] == ("alt125", "delay_ps", 600)
    assert rows["out_levels"] == ("pulse5u", "weak_counts", 0)
    assert rows["wired_missed_5u"] == ("pulse5u_wired", "missed", 0)
    assert list(rows) == list(decision.KEPT_ROWS)


def test_a_configuration_without_a_kept_row_fails(tmp_path):
    config = tmp_path / "channel.toml"
    config.write_text('[[spec]]\nname = "count_5u"\nfigure = "pulse5u.missed"\nmax = 0\n')
    with pytest.raises(decision.StudyError, match="extra_5u"):
        decision.kept_rows(config)
