import pytest

from gumwood import counting, stimulus
from gumwood.counting import CountingError
from gumwood.stimulus import Pulse, Sequence, Train, tailed

PS = 1e-12
VDD = 1.2
EDGE = 10 * PS
STOP = 60e-9


def waveform(pulses, stop=STOP):
    """OUT from (rise, fall, top) pulses: ramps of 2 EDGE centred on rise and fall, top * VDD between."""
    times, values = [0.0], [0.0]
    for rise, fall, top in pulses:
        times += [rise - EDGE, rise + EDGE, fall - EDGE, fall + EDGE]
        values += [0.0, top * VDD, top * VDD, 0.0]
    return times + [stop], values + [0.0]


def write_waveform(path, times, values):
    rows = "".join(f" {time:.8e}  {value:.8e} \n" for time, value in zip(times, values))
    path.write_text(" time            v(out)          \n" + rows)
    return path


def run(capsys, *argv):
    """Exit code, the figure lines (the pulse listing left out) and standard error."""
    code = counting.main([str(word) for word in argv])
    captured = capsys.readouterr()
    return code, [line for line in captured.out.splitlines() if " = " in line], captured.err


def peaks(pulses):
    return [pulse.peak for pulse, _ in pulses]


# edges

def test_rising_and_falling_interpolate():
    times, values = [0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 0.0, 1.0]
    assert counting.rising(times, values, 0.25) == [0.25, 2.25]
    assert counting.falling(times, values, 0.25) == [1.75]


# counts against the stimulus list

def test_a_large_pulse_counted_before_its_peak_matches_it():
    pulses = stimulus.alt125.listed()
    counts = [peak - 100 * PS for peak in peaks(pulses)]
    found = counting.match(pulses, counts)
    assert (found.missed, found.extra, found.quiet) == (0, 0, 0)
    assert found.owned == counts
    assert found.delay_ps == pytest.approx(-100)


def test_a_count_just_before_a_crossing_goes_to_the_pulse_before():
    pulses = stimulus.alt125.listed()
    counts = peaks(pulses)
    counts[1] = pulses[1][1] - 1 * PS
    found = counting.match(pulses, counts)
    assert found.owned[0] == pulses[0][0].peak
    assert found.owned[1] is None
    assert (found.missed, found.extra) == (1, 1)


def test_a_missed_pulse():
    pulses = stimulus.pulse5u.listed()
    counts = peaks(pulses)
    del counts[5]
    found = counting.match(pulses, counts)
    assert (found.missed, found.extra, found.quiet) == (1, 0, 0)
    assert found.owned[5] is None


def test_an_extra_count():
    pulses = stimulus.pulse5u.listed()
    found = counting.match(pulses, peaks(pulses) + [pulses[5][0].peak + 400 * PS])
    assert (found.missed, found.extra, found.quiet) == (0, 1, 0)


def test_two_pulses_merged_into_one_count():
    pulses = stimulus.pulse5u.listed()
    out = [(peak + 200 * PS, peak + 500 * PS, 1.0) for peak in peaks(pulses)]
    out[3:5] = [(out[3][0], out[4][1], 1.0)]
    found = counting.figures(pulses, *waveform(out), VDD)
    assert (found["missed"], found["extra"], found["errors"], found["counts"]) == (1, 0, 1, 15)


@pytest.mark.parametrize("delays, largest", [((300, 200), 300), ((200, 300), 300), ((100, -300), 100)])
def test_the_largest_signed_delay_is_taken(delays, largest):
    pulses = Train("pair", (125e-6, 125e-6)).listed()
    counts = [peak + delay * PS for peak, delay in zip(peaks(pulses), delays)]
    assert counting.match(pulses, counts).delay_ps == pytest.approx(largest)


def test_a_quiet_count():
    pulses = stimulus.pulse5u.listed()
    found = counting.match(pulses, [5e-9] + peaks(pulses))
    assert (found.quiet, found.missed, found.extra) == (1, 0, 0)


def test_no_count_has_no_delay():
    found = counting.match(stimulus.pulse5u.listed(), [])
    assert (found.missed, found.delay_ps) == (16, None)


# tails and sequences

def tail_pair():
    """A 1.25 mA pulse with a 1 ns tail, then a 5 uA pulse 2 ns after the tail falls back below the reference."""
    first = tailed(10e-9, 1.25e-3, 1e-9)
    return Sequence("tail pair", (first, Pulse(first.release() + 2e-9, 5e-6))).listed()


def test_a_late_count_in_a_tail_is_the_tails_own():
    pulses = tail_pair()
    (first, _), (second, crossing) = pulses
    late = first.release() + 1e-9
    assert late < crossing
    found = counting.match(pulses, [late, second.peak + 500 * PS])
    assert (found.missed, found.extra, found.quiet) == (0, 0, 0)
    assert found.delay_ps == pytest.approx((late - first.peak) * 1e12)


def test_a_second_count_in_a_tails_window_is_extra():
    pulses = tail_pair()
    (first, _), (second, _) = pulses
    out = [(first.peak + 100 * PS, first.peak + 1e-9, 1.0), (first.peak + 2e-9, first.peak + 3e-9, 1.0),
           (second.peak + 500 * PS, second.peak + 800 * PS, 1.0)]
    found = counting.figures(pulses, *waveform(out), VDD)
    assert (found["missed"], found["extra"], found["errors"], found["counts"]) == (0, 1, 1, 3)


@pytest.mark.parametrize("gaps", [(2e-9, 8e-9), (8e-9, 2e-9)])
def test_unequal_gaps_in_either_order(gaps):
    peaks = [10e-9, 10e-9 + gaps[0], 10e-9 + gaps[0] + gaps[1]]
    pulses = Sequence("gaps", tuple(Pulse(peak, 5e-6) for peak in peaks)).listed()

    # a count just before the next crossing is the earlier pulse's; the last pulse has no count
    counts = [peaks[0] + 300 * PS, pulses[2][1] - 1 * PS]
    found = counting.match(pulses, counts)
    assert found.owned == [counts[0], counts[1], None]
    assert (found.missed, found.extra) == (1, 0)


def test_the_command_line_counts_a_sequence_list(tmp_path, capsys):
    sequence = Sequence("pair", tuple(pulse for pulse, _ in tail_pair()))
    first, second = sequence.pulses()
    path = write_waveform(tmp_path / "out.txt", *waveform([(first.peak + 100 * PS, first.release(), 1.0),
                                                           (second.peak + 400 * PS, second.peak + 700 * PS, 1.0)]))
    code, lines, _ = run(capsys, sequence.write(tmp_path), path, "--vdd", VDD)
    assert code == 0
    assert lines == ["missed = 0", "extra = 0", "errors = 0", "quiet_counts = 0", "delay_ps = 400.0",
                     "weak_counts = 0", "counts = 2"]


def test_a_garbled_stimulus_list_fails(tmp_path, capsys):
    listed = stimulus.recovery.write(tmp_path)
    listed.write_text(listed.read_text().replace("e-06", "e-O6", 1))
    path = write_waveform(tmp_path / "out.txt", *waveform([]))
    code, lines, error = run(capsys, listed, path, "--vdd", VDD)
    assert (code, lines) == (2, [])
    assert "line 2" in error


# weak counts

@pytest.mark.parametrize("top, weak", [(0.79, 1), (0.81, 0)])
def test_a_count_must_reach_the_high_level(top, weak):
    assert len(counting.weak(*waveform([(21e-9, 21.3e-9, top)]), VDD)) == weak


@pytest.mark.parametrize("high, weak", [(90 * PS, 1), (110 * PS, 0)])
def test_a_count_must_stay_high_for_the_minimum_width(high, weak):
    # above 0.8 VDD from 0.6 EDGE after the rise to 0.6 EDGE before the fall
    rise = 21e-9
    assert len(counting.weak(*waveform([(rise, rise + high + 1.2 * EDGE, 1.0)]), VDD)) == weak


@pytest.mark.parametrize("floor, weak", [(0.25, 1), (0.15, 0)])
def test_a_count_must_fall_below_the_low_level_before_the_next(floor, weak):
    times = [0.0, 21e-9, 21.02e-9, 21.3e-9, 21.32e-9, 23e-9, 23.02e-9, 23.3e-9, 23.32e-9, STOP]
    values = [0.0, 0.0, VDD, VDD, floor * VDD, floor * VDD, VDD, VDD, 0.0, 0.0]
    found = counting.weak(times, values, VDD)
    assert len(found) == weak
    assert found == [] or found[0] == pytest.approx(21.01e-9)


def test_a_last_count_that_never_falls_is_weak():
    times, values = [0.0, 21e-9, 21.02e-9, STOP], [0.0, 0.0, VDD, VDD]
    assert counting.weak(times, values, VDD) == [pytest.approx(21.01e-9)]


# command line

def test_delay_of_a_hand_ramp(tmp_path, capsys):
    train = Train("ramp", (5e-6,))
    peak = train.pulses()[0].peak
    start, end = peak + 137 * PS, peak + 337 * PS
    times = [0.0, start, end, end + 300 * PS, end + 320 * PS, STOP]
    values = [0.0, 0.0, VDD, VDD, 0.0, 0.0]
    path = write_waveform(tmp_path / "out.txt", times, values)
    code, lines, _ = run(capsys, train.write(tmp_path), path, "--vdd", VDD)
    assert code == 0
    assert lines == ["missed = 0", "extra = 0", "errors = 0", "quiet_counts = 0", "delay_ps = 237.0",
                     "weak_counts = 0", "counts = 1"]


def test_no_count_prints_no_delay(tmp_path, capsys):
    path = write_waveform(tmp_path / "out.txt", [0.0, STOP], [0.0, 0.0])
    code, lines, _ = run(capsys, stimulus.pulse5u.write(tmp_path), path, "--vdd", VDD)
    assert code == 0
    assert lines == ["missed = 16", "extra = 0", "errors = 16", "quiet_counts = 0", "weak_counts = 0", "counts = 0"]


def test_supply_from_the_environment(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    path = write_waveform(tmp_path / "out.txt", *waveform([(21e-9 + 200 * PS, 21e-9 + 500 * PS, 0.7)]))
    code, lines, _ = run(capsys, stimulus.pulse5u.write(tmp_path), path)
    assert code == 0
    assert "weak_counts = 1" in lines and "counts = 1" in lines


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(out)\n", "no data rows"),
    (" time v(out)\n 0.0 0.0\n", "single sample"),
    (" time v(out)\n 0.0 0.0\n 1e-9 O.5\n", "not two numbers"),
    (" time v(out)\n 0.0 0.0 0.0\n 1e-9 0.5 0.0\n", "not two numbers"),
    (" time v(out)\n 1e-9 0.0\n 1e-9 0.5\n", "does not follow"),
    (" 0.0 0.0\n 1e-9 0.5\n", "no header"),
])
def test_a_bad_waveform_fails(tmp_path, capsys, text, message):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(CountingError, match=message):
        counting.read_waveform(path)
    code, lines, error = run(capsys, stimulus.pulse5u.write(tmp_path), path, "--vdd", VDD)
    assert (code, lines) == (2, [])
    assert message in error


def test_a_missing_stimulus_list_fails(tmp_path, capsys):
    path = write_waveform(tmp_path / "out.txt", *waveform([]))
    code, lines, error = run(capsys, tmp_path / "pulse5u.stimulus.csv", path, "--vdd", VDD)
    assert (code, lines) == (2, [])
    assert "missing" in error


def test_a_missing_supply_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    path = write_waveform(tmp_path / "out.txt", *waveform([]))
    code, lines, error = run(capsys, stimulus.pulse5u.write(tmp_path), path)
    assert (code, lines) == (2, [])
    assert "SIGNOFF_VDD" in error


def test_the_listing_gives_each_count_against_its_peak():
    pulses = stimulus.Train("two", (125e-6, 5e-6)).listed()
    lines = counting.listing(pulses, [pulses[0][0].peak - 100e-12, pulses[0][0].peak + 300e-12])
    assert lines == ["pulse 1 of 2, 125 uA: peak 21.000 ns, count 20.900 ns, -100 ps",
                     "pulse 2 of 2, 5 uA: peak 23.000 ns, no count", "count 21.300 ns taken by no pulse"]
