import os
import re
import stat

import pytest

from gumwood import margin
from gumwood.margin import MarginError
from test_delay import listed, waveform, write

HEADER = "row,where,value,unit,netlist\n"


def run(capsys, *argv):
    code = margin.main([str(word) for word in argv])
    captured = capsys.readouterr()
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", captured.out, re.M)}
    return code, figures, captured.err


# (c) the margin

@pytest.mark.parametrize("mean", [0.3, -0.3])
@pytest.mark.parametrize("past", [0.002, -0.002])
def test_the_margin_just_past_zero_keeps_its_sign(mean, past):
    largest = 2.5 + 0.3 + 3 * 0.1 + past
    assert margin.margin(largest, mean, 0.1) == pytest.approx(past, abs=1e-9)
    assert (margin.margin(largest, mean, 0.1) > 0) == (past > 0)


def test_a_negative_sigma_fails():
    with pytest.raises(MarginError):
        margin.margin(3.0, 0.0, -0.1)


def values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


@pytest.mark.parametrize("pair", [(1.1, -0.7), (-0.7, 1.1)])
def test_the_monte_carlo_pair_gives_mean_and_sigma(tmp_path, capsys, pair):
    # mean +0.2 uA and sigma 0.3 uA at ss_hot, beside another corner
    text = HEADER + "".join([
        *(f'threshold,"ss_hot, 3sigma of 40 samples",{value},uA,schematic\n' for value in pair),
        'threshold,"tt, 3sigma of 40 samples",-3.0,uA,schematic\n',
        'threshold,"tt, 3sigma of 40 samples",3.0,uA,schematic\n'])
    code, figures, _ = run(capsys, "margin", "--largest", 3.9, "--values", values(tmp_path, text))
    assert code == 0
    assert figures["margin_ua"] == pytest.approx(3.9 - 2.5 - 0.2 - 0.9)


@pytest.mark.parametrize("text", [None, "", "row,where\n", HEADER + 'threshold,"ss_hot, 3sigma of 40 samples",x,uA,s\n',
                                  HEADER + 'threshold,"ss_hot, 3sigma of 40 samples",1.1,uA,schematic\n',
                                  HEADER + "threshold,ss_hot,0.2,uA,schematic\n",
                                  HEADER + 'threshold,"tt, 3sigma of 40 samples",1.1,uA,schematic\n'
                                           'threshold,"tt, 3sigma of 40 samples",-0.7,uA,schematic\n'])
def test_missing_or_garbled_monte_carlo_values_fail(tmp_path, capsys, text):
    path = tmp_path / "values.csv" if text is None else values(tmp_path, text)
    code, figures, error = run(capsys, "margin", "--largest", 3.9, "--values", path)
    assert code == 2
    assert not figures
    assert error.startswith("margin:")


@pytest.mark.parametrize("argv", [["--mean", "0.1"], ["--sigma", "0.1"], []])
def test_a_half_given_statistic_fails(capsys, argv):
    code, figures, _ = run(capsys, "margin", "--largest", 3.9, *argv)
    assert code == 2
    assert not figures


# (b) the search

class Counter:
    def __init__(self, last_counted):
        self.last_counted = last_counted
        self.asked = []

    def __call__(self, iref):
        self.asked.append(iref)
        return iref <= self.last_counted


@pytest.mark.parametrize("bounds", [(2.5, 4.5), (4.5, 2.5)])
def test_the_bisection_brackets_the_last_counted_iref(bounds):
    counter = Counter(3.1234)
    counted, missed = margin.largest_counted(counter, bounds, 0.01)
    assert counted <= 3.1234 < missed
    assert missed - counted <= 0.01
    assert len(counter.asked) == 2 + margin.iterations(2.5, 4.5, 0.01) == 10


def test_the_iteration_count_is_fixed_by_the_bounds():
    counts = []
    for last in (2.51, 3.0, 4.49):
        counter = Counter(last)
        margin.largest_counted(counter, (2.5, 4.5), 0.01)
        counts.append(len(counter.asked))
    assert counts == [10, 10, 10]


@pytest.mark.parametrize("bounds", [(2.5, 4.5), (4.5, 2.5)])
def test_a_start_that_already_misses_fails(bounds):
    with pytest.raises(MarginError, match="fails at its start"):
        margin.largest_counted(Counter(2.4), bounds)


def test_an_upper_bound_that_still_counts_fails():
    with pytest.raises(MarginError, match="must miss"):
        margin.largest_counted(Counter(5.0), (2.5, 4.5))


def test_equal_bounds_fail():
    with pytest.raises(MarginError):
        margin.largest_counted(Counter(3.0), (3.0, 3.0))


@pytest.mark.parametrize("figures, counted", [({"iref_ua": 2.8, "missed": 0, "extra": 0, "quiet_counts": 0}, True),
                                              ({"iref_ua": 2.8, "missed": 1, "extra": 0, "quiet_counts": 0}, False),
                                              ({"iref_ua": 2.8, "missed": 0, "extra": 1, "quiet_counts": 0}, False),
                                              ({"iref_ua": 2.8, "missed": 0, "extra": 0, "quiet_counts": 1}, False)])
def test_a_run_counts_only_with_no_miss_and_no_other_count(figures, counted):
    assert margin.judged(figures, 2.8) is counted


@pytest.mark.parametrize("figures", [{"iref_ua": 2.5, "missed": 0, "extra": 0, "quiet_counts": 0},
                                     {"iref_ua": 2.8, "extra": 0, "quiet_counts": 0},
                                     {"missed": 0, "extra": 0, "quiet_counts": 0}])
def test_a_run_at_another_iref_or_without_its_figures_fails(figures):
    with pytest.raises(MarginError):
        margin.judged(figures, 2.8)


FAKE = """#!/bin/sh
# a stand-in for signoff sim: writes a run folder whose run.log shows the IREF it was given
while [ $# -gt 0 ]; do
  case "$1" in --at) at="$2"; shift;; --out) out="$2"; shift;; esac
  shift
done
value=${at#iref=}; value=${value%u}
mkdir -p "$out/spec/pulse5u_iref/ss_hot"
echo "iref_ua = $value" > "$out/spec/pulse5u_iref/ss_hot/run.log"
missed=$(awk -v value="$value" 'BEGIN { print (value > 3.05) ? 16 : 0 }')
printf 'missed = %s\\nextra = 0\\nquiet_counts = 0\\n' "$missed" > "$out/spec/pulse5u_iref/ss_hot/post.log"
"""


def test_the_search_reads_each_run_of_signoff_sim(tmp_path, capsys, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "signoff").write_text(FAKE)
    (folder / "signoff").chmod(stat.S_IRWXU)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    code, figures, error = run(capsys, "search", "--out", tmp_path / "runs", "--bounds", 4.5, 2.5)
    assert code == 0, error
    assert 3.04 <= figures["largest_counted_iref_ua"] <= 3.05
    assert len(list((tmp_path / "runs").iterdir())) == 10


def test_a_search_whose_runs_fail_fails(tmp_path, capsys, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "signoff").write_text("#!/bin/sh\nexit 1\n")
    (folder / "signoff").chmod(stat.S_IRWXU)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    code, figures, error = run(capsys, "search", "--out", tmp_path / "runs")
    assert code == 2
    assert not figures
    assert "failed" in error


# (a) the weakest collector peak

def test_the_least_collector_peak_of_a_train(tmp_path, capsys, listed):
    code, figures, _ = run(capsys, "peak", listed, write(tmp_path, waveform(amplitudes=(3.5e-6, 3.3e-6))))
    assert code == 0
    assert figures["collector_peak_ua"] == pytest.approx(3.3, abs=1e-3)


@pytest.mark.parametrize("case", ["missing", "garbled", "no collector"])
def test_missing_or_garbled_waveforms_fail(tmp_path, capsys, listed, case):
    path = tmp_path / "path.txt"
    if case == "garbled":
        write(tmp_path, waveform())
        path.write_text(path.read_text()[:-200] + "garbage\n")
    elif case == "no collector":
        table = waveform()
        del table["collector"]
        write(tmp_path, table)
    code, figures, error = run(capsys, "peak", listed, path)
    assert code == 2
    assert not figures
    assert error.startswith("margin:")


# (d) the reference current of the margin_5u row

RAISED = 'corner = "ss_hot"\nrun = "a run"\nsamples = 200\nmean_ua = {mean}\nsigma_ua = {sigma}\n'


@pytest.mark.parametrize("mean", [0.3, -0.3])
def test_the_reference_is_raised_by_abs_mean_and_three_sigma(tmp_path, mean):
    path = tmp_path / "margin.toml"
    path.write_text(RAISED.format(mean=mean, sigma=0.5))
    assert margin.raised_reference(path) == ("ss_hot", pytest.approx(2.5 + 0.3 + 1.5))


def test_a_sigma_just_below_zero_fails_and_zero_gives_the_mean_alone(tmp_path):
    path = tmp_path / "margin.toml"
    path.write_text(RAISED.format(mean=0.1, sigma=0.0))
    assert margin.raised_reference(path)[1] == pytest.approx(2.6)
    path.write_text(RAISED.format(mean=0.1, sigma=-0.001))
    with pytest.raises(MarginError, match="negative"):
        margin.raised_reference(path)


@pytest.mark.parametrize("text, words", [
    (None, "missing"),
    ("corner = \n", "not TOML"),
    (RAISED.format(mean=0.1, sigma=0.5).replace("samples = 200\n", ""), "no samples"),
    (RAISED.format(mean='"low"', sigma=0.5), "mean_ua = 'low' is not a number"),
    (RAISED.format(mean="nan", sigma=0.5), "not a number"),
    (RAISED.format(mean=0.1, sigma=0.5).replace("samples = 200", "samples = 1"), "two or more"),
])
def test_a_missing_or_garbled_figure_file_fails(tmp_path, text, words):
    path = tmp_path / "margin.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MarginError, match=words):
        margin.raised_reference(path)


def test_the_margin_bench_takes_the_monte_carlo_of_the_channel_document():
    """The rendered bench's IREF against the channel's 200-sample threshold Monte Carlo at ss_hot as the channel's
    document gives it: 2.5 uA + abs(mean) + 3 sigma, within the document's rounding, from the run that the figure file
    names."""
    import tomllib
    from pathlib import Path

    from gumwood.cli import render_bench

    path = Path("benches/margin_5u.toml")
    corner, iref_ua = margin.raised_reference(path)
    run = tomllib.loads(path.read_text())["run"]
    document = Path("doc/gw_channel.rst").read_text()
    caption = re.search(r"^\.\. list-table:: Threshold Monte Carlo at ss_hot, 200 samples, (.*)$", document, re.M)
    assert caption and caption[1] == run
    table = document[caption.end():document.index("\n\n", document.index(f"   * - {corner}\n", caption.end()))]
    cells = re.search(rf"^   \* - {corner}\n((?:     - .*\n?){{4}})", table, re.M)[1]
    mean, sigma, total = [float(value.split()[0]) for value in re.findall(r"- (.*)", cells)][:3]
    assert corner == "ss_hot"
    assert iref_ua == pytest.approx(2.5 + abs(mean) + 3 * sigma, abs=0.005)
    assert iref_ua == pytest.approx(2.5 + total, abs=0.006)
    deck = render_bench("pulse5u_margin", corner=corner, iref_ua=iref_ua)
    assert re.search(r"^Iref iref 0 (\S+)u$", deck, re.M)[1] == f"{iref_ua:.4f}"
