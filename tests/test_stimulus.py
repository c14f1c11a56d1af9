import re

import pytest

from gumwood import stimulus
from gumwood.stimulus import Pulse, StimulusError, Train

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
    assert path.read_text().splitlines()[0] == "peak_s,amplitude_a,crossing_s"
    assert stimulus.read_list(path) == train.listed()


@pytest.mark.parametrize("text, message", [
    ("peak_s,amplitude_a,crossing_s\n2.1e-08,5e-06,2.085e-08\n2.3e-08,5e-O6,2.285e-08\n", "line 3"),
    ("2.1e-08,5e-06,2.085e-08\n", "header"),
    ("peak,amplitude,crossing\n2.1e-08,5e-06,2.085e-08\n", "header"),
    ("peak_s,amplitude_a,crossing_s\n", "no pulses"),
    ("peak_s,amplitude_a,crossing_s\n2.3e-08,5e-06,2.285e-08\n2.1e-08,5e-06,2.085e-08\n", "out of order"),
])
def test_a_bad_list_fails(tmp_path, text, message):
    path = tmp_path / "bad.stimulus.csv"
    path.write_text(text)
    with pytest.raises(StimulusError, match=message):
        stimulus.read_list(path)


def test_a_missing_list_fails(tmp_path):
    with pytest.raises(StimulusError, match="missing"):
        stimulus.read_list(tmp_path / "pulse5u.stimulus.csv")
