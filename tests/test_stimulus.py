import math
import re

import pytest

from gumwood import stimulus
from gumwood.stimulus import Pulse, Sequence, StimulusError, Train, random_train, tailed, undershooting

PS = 1e-12


def pwl_points(text):
    body = text[text.index("PWL(") + 4:text.rindex(")")]
    numbers = [float(word) for word in re.sub(r"^\+", " ", body, flags=re.M).split()]
    return list(zip(numbers[0::2], numbers[1::2]))


# crossings

def test_crossing_of_a_5u_pulse_by_hand():
    # sigma * sqrt(2 ln 2) is half the FWHM
    assert Pulse(21e-9, 5e-6).crossing() == pytest.approx(21e-9 - 150.0 * PS, abs=0.01 * PS)


def test_crossing_of_a_125u_pulse_by_hand():
    # 127.40 ps * sqrt(2 ln 50) = 127.40 ps * 2.7971 = 356.4 ps
    assert Pulse(21e-9, 125e-6).crossing() == pytest.approx(21e-9 - 356.4 * PS, abs=0.1 * PS)


@pytest.mark.parametrize("amplitude", [2.5e-6, 1e-6])
def test_a_pulse_not_above_the_reference_has_no_crossing(amplitude):
    with pytest.raises(StimulusError, match="never rises above"):
        Pulse(21e-9, amplitude).crossing()


# trains

def test_trains_of_the_specification():
    assert set(stimulus.TRAINS) == {"pulse5u", "alt125", "alt1m25"}
    for train in stimulus.TRAINS.values():
        pulses = train.pulses()
        assert len(pulses) == 16
        assert pulses[0].peak == pytest.approx(21e-9)
        assert pulses[1].peak - pulses[0].peak == pytest.approx(2e-9)
        assert train.stop() == pytest.approx(53e-9)
    assert stimulus.alt125.amplitudes[:3] == (125e-6, 5e-6, 125e-6)
    assert stimulus.alt1m25.amplitudes[:3] == (1.25e-3, 50e-6, 1.25e-3)


def test_pwl_peaks_and_quiet_window():
    train = stimulus.alt1m25
    text = train.pwl()
    assert text.startswith("Iin IN 0 PWL(")
    points = pwl_points(text)
    assert points[0] == (0.0, 0.0)
    assert all(later > earlier for (earlier, _), (later, _) in zip(points, points[1:]))

    values = dict(points)
    for pulse in train.pulses():
        assert values[round(pulse.peak, 14)] == pytest.approx(pulse.amplitude, rel=1e-5)
    assert all(value == 0 for time, value in points if time < train.quiet)

    # the points either side of halfway between two peaks are zero
    peaks = [pulse.peak for pulse in train.pulses()]
    halfway = (peaks[0] + peaks[1]) / 2
    before = [value for time, value in points if time < halfway][-1]
    after = next(value for time, value in points if time > halfway)
    assert (before, after) == (0, 0)


def test_pwl_node_and_name():
    assert Train("one", (5e-6,)).pwl(node="X", name="Ix").startswith("Ix X 0 PWL(")


# stimulus list

def test_list_written_and_read_back(tmp_path):
    train = stimulus.alt125
    path = train.write(tmp_path)
    assert path == tmp_path / "alt125.stimulus.csv"
    assert path.read_text().splitlines()[0] == "peak_s,amplitude_a,sigma_s,fall_s,crossing_s,release_s"
    assert stimulus.read_list(path) == train.listed()


HEADER = "peak_s,amplitude_a,sigma_s,fall_s,crossing_s,release_s\n"
ROW_1 = "2.1e-08,5e-06,1.274e-10,0.0,2.085e-08,2.115e-08\n"
ROW_2 = "2.3e-08,5e-06,1.274e-10,0.0,2.285e-08,2.315e-08\n"


@pytest.mark.parametrize("text, message", [
    (HEADER + ROW_1 + ROW_2.replace("5e-06", "5e-O6"), "line 3"),
    (ROW_1, "header"),
    ("peak_s,amplitude_a,crossing_s\n" + ROW_1, "header"),
    (HEADER, "no pulses"),
    (HEADER + ROW_2 + ROW_1, "out of order"),
    (HEADER + ROW_1 + "2.3e-08,5e-06,1.274e-10,0.0,2.285e-08\n", "5 fields"),
    (HEADER + ROW_1 + ROW_2.replace("1.274e-10,0.0", "1.274e-10,-4e-10"), "no width"),
    (HEADER + ROW_1 + ROW_2.replace("1.274e-10", "nan"), "not a finite number"),
    (HEADER + ROW_1 + ROW_2.replace("2.315e-08", "inf"), "not a finite number"),
])
def test_a_bad_list_fails(tmp_path, text, message):
    path = tmp_path / "bad.stimulus.csv"
    path.write_text(text)
    with pytest.raises(StimulusError, match=message):
        stimulus.read_list(path)


def test_a_missing_list_fails(tmp_path):
    with pytest.raises(StimulusError, match="missing"):
        stimulus.read_list(tmp_path / "pulse5u.stimulus.csv")


# pulses with tails

def test_a_tailed_pulse_rises_in_its_rise_time_and_falls_by_e_in_its_fall_time():
    pulse = tailed(10e-9, 125e-6, 400e-12, rise=150e-12)
    times = [10e-9 - 500 * PS + index * 0.01 * PS for index in range(50001)]
    values = [pulse.current(time) for time in times]
    ten = next(time for time, value in zip(times, values) if value >= 0.1 * 125e-6)
    ninety = next(time for time, value in zip(times, values) if value >= 0.9 * 125e-6)
    assert ninety - ten == pytest.approx(150 * PS, abs=0.05 * PS)
    assert pulse.current(10e-9 + 400 * PS) == pytest.approx(125e-6 / math.e, rel=1e-9)


def test_crossing_and_release_of_a_tailed_pulse_by_hand():
    # sigma = 150 ps / 1.6867 = 88.93 ps; sqrt(2 ln 50) = 2.7971; 400 ps * ln 50 = 1564.8 ps
    pulse = tailed(10e-9, 125e-6, 400e-12)
    assert pulse.crossing() == pytest.approx(10e-9 - 248.7 * PS, abs=0.1 * PS)
    assert pulse.release() == pytest.approx(10e-9 + 1564.8 * PS, abs=0.1 * PS)


def test_a_gaussian_releases_as_it_crosses():
    pulse = Pulse(21e-9, 125e-6)
    assert pulse.release() - pulse.peak == pytest.approx(pulse.peak - pulse.crossing())


@pytest.mark.parametrize("after, fails", [(-1 * PS, True), (1 * PS, False)])
def test_a_pulse_must_cross_after_the_one_before_falls_back(after, fails):
    first = tailed(5e-9, 125e-6, 400e-12)
    second = Pulse(0, 5e-6)
    second = Pulse(first.release() + (second.peak - second.crossing()) + after, 5e-6)
    sequence = Sequence("pair", (first, second))
    if fails:
        with pytest.raises(StimulusError, match="pulse 2 crosses the reference before pulse 1"):
            sequence.check()
    else:
        assert sequence.check() is sequence


def test_the_pwl_of_a_sequence_sums_overlapping_tails():
    sequence = stimulus.tail_sequence(falls=(), pairs=1)
    first, second = sequence.pulses()
    points = dict(pwl_points(sequence.pwl()))
    tail_left = first.current(second.peak)
    assert tail_left > 0
    assert points[round(second.peak, 14)] == pytest.approx(5e-6 + tail_left, rel=1e-5)
    assert all(value == pytest.approx(sequence.current(time), rel=1e-5, abs=1e-15) for time, value in points.items())


def test_a_tail_is_sampled_to_the_floor_and_zero_after():
    sequence = Sequence("one", (tailed(5e-9, 1.25e-3, 1e-9),))
    points = pwl_points(sequence.pwl())
    last = [value for time, value in points if value > 0][-1]
    assert stimulus.FLOOR * 0.9 < last < stimulus.FLOOR * 1.2
    assert points[-1][1] == 0


def test_the_list_keeps_the_shape(tmp_path):
    sequence = stimulus.tail
    assert stimulus.read_list(sequence.write(tmp_path)) == sequence.listed()


# the project's sequences

def test_recovery_pairs_each_amplitude_with_a_5u_pulse_2ns_later():
    pulses = stimulus.recovery.pulses()
    firsts, seconds = pulses[0::2], pulses[1::2]
    amplitudes = [pulse.amplitude for pulse in firsts]
    assert len(amplitudes) >= 10 and amplitudes[0] == 5e-6 and amplitudes[-1] == 1.25e-3
    assert all(later > earlier for earlier, later in zip(amplitudes, amplitudes[1:]))
    # a log grid: no step between neighbours above a factor of 2.5
    assert max(later / earlier for earlier, later in zip(amplitudes, amplitudes[1:])) <= 2.5
    assert all(second.amplitude == 5e-6 for second in seconds)
    assert all(second.peak - first.peak == pytest.approx(2e-9) for first, second in zip(firsts, seconds))
    assert all(pulse.fall == 0 for pulse in pulses)


def test_tail_covers_two_fall_times_and_three_amplitudes():
    pulses = stimulus.tail.pulses()
    assert {pulse.fall for pulse in pulses} == {200e-12, 400e-12, 1e-9}
    assert {pulse.amplitude for pulse in pulses} == {5e-6, 125e-6, 1.25e-3}
    assert all(pulse.sigma == pytest.approx(150e-12 / stimulus.EDGE_10_90) for pulse in pulses)

    # the alternating part at the specification's spacing, 125 uA first
    alternating = pulses[-16:]
    assert [pulse.amplitude for pulse in alternating[:2]] == [125e-6, 5e-6]
    assert all(later.peak - earlier.peak == pytest.approx(2e-9) for earlier, later in zip(alternating, alternating[1:]))

    # each lone pulse's successor peaks 2 ns after it falls back below the reference
    lone = pulses[:-16]
    assert all(later.peak - earlier.release() == pytest.approx(2e-9) for earlier, later in zip(lone, lone[1:]))


def test_every_stimulus_is_written(tmp_path):
    assert set(stimulus.STIMULI) == {"pulse5u", "alt125", "alt1m25", "recovery", "tail", "lone", "random_1", "random_2",
                                     "random_3", "random_4", "random_5", "pulse5u_48"}
    for name, listed in stimulus.STIMULI.items():
        assert listed.write(tmp_path).name == f"{name}.stimulus.csv"


# undershooting pulses

def integral(points):
    return sum((later - earlier) * (low + high) / 2 for (earlier, low), (later, high) in zip(points, points[1:]))


def test_the_lobe_depth_and_time_by_hand():
    # sigma = 300 ps / 2.35482 = 127.40 ps; the lobe is centred 6 sigma = 764.4 ps after the peak, 254.8 ps wide
    pulse = undershooting(10e-9, 1e-3)
    centre = 10e-9 + 764.4 * PS
    assert pulse.lobe()[0] == pytest.approx(centre, abs=0.1 * PS)
    assert pulse.lobe()[1] == pytest.approx(254.8 * PS, abs=0.1 * PS)
    assert pulse.current(pulse.lobe()[0]) == pytest.approx(-100e-6, rel=1e-9)

    # two lobe sigmas after the centre the lobe is 100 uA * exp(-2) = 13.53 uA deep; two before, it is the peak's two
    # sigmas, where the main lobe's 1 mA * exp(-2) = 135.34 uA less 13.53 uA leaves 121.81 uA
    assert pulse.current(centre + 509.6 * PS) == pytest.approx(-13.53e-6, rel=1e-3)
    assert pulse.current(centre - 509.6 * PS) == pytest.approx(121.81e-6, rel=1e-3)


def test_the_lobe_charge_against_the_closed_form():
    plain = Sequence("plain", (Pulse(5e-9, 1e-3),))
    shaped = Sequence("shaped", (undershooting(5e-9, 1e-3),))
    charge = integral(pwl_points(plain.pwl())) - integral(pwl_points(shaped.pwl()))
    assert charge == pytest.approx(0.1 * 1e-3 * 2 * stimulus.SIGMA * math.sqrt(2 * math.pi), rel=0.02)


def test_the_pwl_covers_the_lobe_at_the_step():
    pulse = undershooting(5e-9, 125e-6)
    points = pwl_points(Sequence("one", (pulse,)).pwl())
    centre, sigma = pulse.lobe()
    inside = [time for time, _ in points if abs(time - centre) <= stimulus.REACH * sigma]
    assert inside[0] - (centre - stimulus.REACH * sigma) < stimulus.STEP
    assert (centre + stimulus.REACH * sigma) - inside[-1] < stimulus.STEP
    assert max(later - earlier for earlier, later in zip(inside, inside[1:])) == pytest.approx(stimulus.STEP, rel=1e-3)
    assert pulse.end() == pytest.approx(centre + stimulus.REACH * sigma)
    assert points[-1][1] == 0 and min(value for _, value in points) == pytest.approx(-12.5e-6, rel=1e-3)


def test_crossing_and_release_stay_those_of_the_main_lobe():
    plain, shaped = Pulse(5e-9, 125e-6), undershooting(5e-9, 125e-6)
    assert (shaped.crossing(), shaped.release(), shaped.start()) == (plain.crossing(), plain.release(), plain.start())


def test_no_undershoot_renders_as_before():
    before = Sequence("one", (Pulse(5e-9, 125e-6),))
    after = Sequence("one", (Pulse(5e-9, 125e-6, undershoot=0.0),))
    assert after.pwl() == before.pwl()
    assert undershooting(5e-9, 125e-6, 0).times() == Pulse(5e-9, 125e-6).times()


@pytest.mark.parametrize("undershoot", [-0.01, 1.0, 1.5, float("nan")])
def test_an_undershoot_out_of_range_is_refused(undershoot):
    with pytest.raises(StimulusError, match="undershoot"):
        undershooting(5e-9, 125e-6, undershoot)


def test_an_undershoot_just_below_one_is_taken():
    assert undershooting(5e-9, 125e-6, 0.99).undershoot == 0.99


def test_the_undershoot_is_listed_and_read_back(tmp_path):
    path = stimulus.lone.write(tmp_path)
    assert path.read_text().splitlines()[0].endswith(",release_s,undershoot")
    assert stimulus.read_list(path) == stimulus.lone.listed()


@pytest.mark.parametrize("second, message", [
    (ROW_2, "line 3 has 6 fields, not 7"),
    (ROW_2.replace("\n", ",1.0\n"), "line 3: an undershoot of 1"),
    (ROW_2.replace("\n", ",-0.1\n"), "line 3: an undershoot of -0.1"),
    (ROW_2.replace("\n", ",O.1\n"), "line 3"),
])
def test_a_bad_undershoot_column_fails(tmp_path, second, message):
    path = tmp_path / "bad.stimulus.csv"
    path.write_text(HEADER.replace("release_s", "release_s,undershoot") + ROW_1.replace("\n", ",0.1\n") + second)
    with pytest.raises(StimulusError, match=message):
        stimulus.read_list(path)


def test_an_undershoot_column_of_another_name_fails(tmp_path):
    path = tmp_path / "bad.stimulus.csv"
    path.write_text(HEADER.replace("release_s", "release_s,lobe") + ROW_1.replace("\n", ",0.1\n"))
    with pytest.raises(StimulusError, match="header"):
        stimulus.read_list(path)


# lone pulses

def test_lone_amplitudes_are_a_log_grid_from_5u_to_1m25():
    expected = [5e-6 * 250 ** (index / 9) for index in range(10)]
    pulses = stimulus.lone.pulses()
    assert len(pulses) == 30
    for part in range(3):
        amplitudes = [pulse.amplitude for pulse in pulses[10 * part:10 * part + 10]]
        assert amplitudes == pytest.approx(expected, rel=1e-12)
    assert expected[0] == 5e-6 and expected[-1] == pytest.approx(1.25e-3, rel=1e-12)
    ratios = [later / earlier for earlier, later in zip(expected, expected[1:])]
    assert ratios == pytest.approx([250 ** (1 / 9)] * 9, rel=1e-12)


def test_lone_peaks_are_10ns_apart_after_the_quiet_input():
    peaks = [pulse.peak for pulse in stimulus.lone.pulses()]
    assert peaks[0] == pytest.approx(stimulus.SEQUENCE_QUIET)
    assert all(later - earlier == pytest.approx(10e-9) for earlier, later in zip(peaks, peaks[1:]))
    assert stimulus.lone.stop() - peaks[-1] > 10e-9


def test_lone_shapes_gaussian_tailed_undershooting():
    pulses = stimulus.lone.pulses()
    assert all(pulse.sigma == stimulus.SIGMA for pulse in pulses)
    assert [(pulse.fall, pulse.undershoot) for pulse in pulses] == [(0, 0)] * 10 + [(600e-12, 0)] * 10 + [(0, 0.1)] * 10


# random trains

def test_the_same_seed_gives_the_same_train():
    assert random_train(7) == random_train(7)
    assert random_train(7).name == "random_7" and random_train(7, name="mine").name == "mine"


def test_two_seeds_differ():
    assert random_train(1).pulses() != random_train(2).pulses()


def test_random_trains_keep_their_spacing_and_range_over_a_thousand_seeds():
    for seed in range(1000):
        pulses = random_train(seed).pulses()
        assert len(pulses) == 16 and pulses[0].peak == stimulus.SEQUENCE_QUIET
        assert all(later.peak - earlier.peak >= 1.2e-9 for earlier, later in zip(pulses, pulses[1:]))
        assert all(5e-6 <= pulse.amplitude <= 1.25e-3 for pulse in pulses)


def test_random_amplitudes_are_log_uniform():
    # the mean of log amplitude sits halfway between log 5 uA and log 1.25 mA; its standard error here is 0.018
    logs = [math.log(pulse.amplitude) for seed in range(100) for pulse in random_train(seed).pulses()]
    middle = (math.log(5e-6) + math.log(1.25e-3)) / 2
    assert sum(logs) / len(logs) == pytest.approx(middle, abs=0.1)
    below = sum(value < middle for value in logs) / len(logs)
    assert 0.45 < below < 0.55


def test_random_gaps_average_the_spacing_plus_the_mean_gap():
    gaps = [later.peak - earlier.peak for seed in range(100)
            for earlier, later in zip(random_train(seed).pulses(), random_train(seed).pulses()[1:])]
    assert sum(gaps) / len(gaps) == pytest.approx(2.0e-9, rel=0.05)


def test_the_random_trains_are_in_the_stimuli():
    assert stimulus.RANDOM_SEEDS == (1, 2, 3, 4, 5)
    for seed in stimulus.RANDOM_SEEDS:
        assert stimulus.STIMULI[f"random_{seed}"] == random_train(seed)
