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
    assert decision.variant_named("diode_loaded").name == "diode loaded"
    assert decision.slug("diode loaded, self-biased buffers") == "diode_loaded_self_biased_buffers"
    with pytest.raises(decision.StudyError, match="no variant nokit"):
        decision.variant_named("nokit")


def test_figures_that_could_not_be_measured_are_listed():
    results = {"probes": {"failures": ["delay at ss_hot: B3 never crosses"]},
               "margin": {"tt": {"largest": 3.1, "reason": ""}, "ss_hot": {"largest": None, "reason": "start misses"},
                          "minutes": 1.0}}
    assert decision.failures(results) == ["delay at ss_hot: B3 never crosses", "count margin at ss_hot: start misses"]
    assert decision.failures({}) == []
