import math
import re
from pathlib import Path

import pytest

from gumwood import delay
from gumwood.cli import render_bench
from gumwood.stimulus import Train, read_list
from gumwood.wrdata import read_table

PS = 1e-12
VDD = 1.2
REST = 100e-6
STEP = 1 * PS
SWING = 0.02
CASE = Path(__file__).parent / "cases" / "pole_ss_hot"

# each stage's event after the input peak, in ps, for a pulse of the default waveform
EVENTS = {"collector": 150, "D": 300, "decision": 380, "buffer 1": 450, "buffer 2": 530, "output stage": 700,
          "OUT": 760}


def train():
    return Train("two", (5e-6, 5e-6), quiet=2e-9)


def ramp(times, centre, low, high, edge=20 * PS):
    """low before centre - edge, high after centre + edge, linear between; centre is the crossing of the mean."""
    values = []
    for time in times:
        share = min(max((time - centre + edge) / (2 * edge), 0.0), 1.0)
        values.append(low + share * (high - low))
    return values


def pulses_of(times, events, low, high, width=300 * PS):
    """A pulse from low to high for each event time, crossing the mean of low and high at the event."""
    values = [low] * len(times)
    for event in events:
        up, down = ramp(times, event, low, high), ramp(times, event + width, high, low)
        values = [value + min(a, b) - low for value, a, b in zip(values, up, down)]
    return values


def waveform(later=None, never=None, amplitudes=(3.4e-6, 3.4e-6)):
    """The delay bench's columns for train(); later = {label: (pulse index, extra ps)}; never = a label that stays
    put."""
    stimulus = train()
    pulses = stimulus.pulses()
    stop = stimulus.stop()
    times = [index * STEP for index in range(round(stop / STEP) + 1)]
    later = later or {}

    def events(label):
        found = []
        for index, pulse in enumerate(pulses):
            extra = later.get(label, (None, 0))
            found.append(pulse.peak + (EVENTS[label] + (extra[1] if extra[0] == index else 0)) * PS)
        return found

    table = {"time": times, "input": [stimulus.current(time) for time in times]}
    table["collector"] = [REST] * len(times)
    for pulse, peak, amplitude in zip(pulses, events("collector"), amplitudes):
        shifted = Train("one", (amplitude,), quiet=peak - 0.5 * stimulus.spacing).pulses()[0]
        table["collector"] = [value + shifted.current(time) for value, time in zip(table["collector"], times)]

    for stage in delay.STAGES:
        if stage.label == never:
            high = [-SWING] * len(times)
        else:
            high = pulses_of(times, events(stage.label), -SWING, SWING)
        if stage.falling:
            table[stage.rising] = [0.3 + value / 2 for value in high]
            table[stage.falling] = [0.3 - value / 2 for value in high]
        else:
            table[stage.rising] = [VDD / 2 + value * VDD / (2 * SWING) * 0.9 for value in high]
    return table


def write(folder, table, name="path.txt"):
    names = list(table)
    lines = [" " + " ".join(f"{name:<16}" for name in names)]
    lines += [" " + " ".join(f"{table[name][row]: .10e}" for name in names) for row in range(len(table["time"]))]
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def run(capsys, *argv):
    code = delay.main([str(word) for word in argv] + ["--vdd", str(VDD)])
    captured = capsys.readouterr()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", captured.out, re.M))
    return code, {name: float(value) for name, value in figures.items()}, captured.err


@pytest.fixture
def listed(tmp_path):
    return train().write(tmp_path)


def test_known_crossings_give_each_stage_its_delay(tmp_path, capsys, listed):
    code, figures, _ = run(capsys, listed, write(tmp_path, waveform()))
    assert code == 0
    expected = {"delay_collector_ps": 150, "delay_d_ps": 150, "delay_decision_ps": 80, "delay_buffer1_ps": 70,
                "delay_buffer2_ps": 80, "delay_output_ps": 170, "delay_out_ps": 60, "delay_total_ps": 760,
                "input_pole_ps": 150, "collector_peak_ua": 3.4}
    assert figures == pytest.approx(expected, abs=0.6)


@pytest.mark.parametrize("slower", [0, 1])
def test_the_slowest_pulse_is_reported_in_either_order(tmp_path, capsys, listed, slower):
    table = waveform(later={"OUT": (slower, 10), "buffer 2": (1 - slower, 25)})
    code, figures, _ = run(capsys, listed, write(tmp_path, table))
    assert code == 0
    assert figures["delay_total_ps"] == pytest.approx(770, abs=0.6)
    assert figures["delay_out_ps"] == pytest.approx(70, abs=0.6)
    assert figures["delay_buffer2_ps"] == pytest.approx(80, abs=0.6)


@pytest.mark.parametrize("amplitudes", [(3.2e-6, 3.5e-6), (3.5e-6, 3.2e-6)])
def test_the_least_collector_peak_is_reported_in_either_order(tmp_path, capsys, listed, amplitudes):
    code, figures, _ = run(capsys, listed, write(tmp_path, waveform(amplitudes=amplitudes)))
    assert code == 0
    assert figures["collector_peak_ua"] == pytest.approx(3.2, abs=1e-3)


@pytest.mark.parametrize("label", [stage.label for stage in delay.STAGES])
def test_a_node_that_never_crosses_fails(tmp_path, capsys, listed, label):
    code, figures, error = run(capsys, listed, write(tmp_path, waveform(never=label)))
    assert code == 2
    assert not figures
    assert f"{label} never crosses" in error


def test_d_can_be_left_out_by_name_only(tmp_path, capsys, listed):
    path = write(tmp_path, waveform(never="D"))
    code, figures, _ = run(capsys, listed, path, "--leave-out-d")
    assert code == 0
    assert "delay_d_ps" not in figures
    assert figures["delay_decision_ps"] == pytest.approx(230, abs=0.6)
    assert figures["delay_total_ps"] == pytest.approx(760, abs=0.6)


def test_a_node_crossing_the_wrong_way_does_not_count(tmp_path, capsys, listed):
    table = waveform()
    table["v(xdut.op)"], table["v(xdut.om)"] = table["v(xdut.om)"], table["v(xdut.op)"]
    code, _, error = run(capsys, listed, write(tmp_path, table))
    assert code == 2
    assert "decision is already on the counting side" in error


def test_a_single_pole_shows_its_time_constant_at_the_centroid():
    stimulus = train()
    tau = 180 * PS
    times = [index * STEP for index in range(round(stimulus.stop() / STEP) + 1)]
    source = [stimulus.current(time) for time in times]
    decay = math.exp(-STEP / tau)
    output = [0.0]
    for before, after in zip(source, source[1:]):
        slope = (after - before) / STEP
        output.append(after - slope * tau + (output[-1] - before + slope * tau) * decay)
    table = {"time": times, "input": source, "collector": [REST + value for value in output]}
    measured = delay.measure_collector(stimulus.listed(), table)
    # the next pulse's start cuts the first pulse's tail, which costs about 1 ps at this spacing
    assert [entry.pole_ps for entry in measured] == pytest.approx([180, 180], abs=1.5)


@pytest.mark.parametrize("name", ["empty", "garbled", "header only", "missing column", "missing file"])
def test_an_unusable_waveform_fails(tmp_path, capsys, listed, name):
    path = tmp_path / "path.txt"
    if name == "garbled":
        write(tmp_path, waveform())
        lines = path.read_text().splitlines()
        lines[500] = lines[500].replace("e", "x", 3)
        path.write_text("\n".join(lines) + "\n")
    elif name == "empty":
        path.write_text("")
    elif name == "header only":
        path.write_text(" time input collector\n")
    elif name == "missing column":
        table = waveform()
        del table["v(xdut.b2m)"]
        write(tmp_path, table)
    code, figures, error = run(capsys, listed, path)
    assert code == 2
    assert not figures
    assert error.startswith("delay:")


def test_a_waveform_that_ends_before_the_last_pulse_fails(tmp_path, capsys, listed):
    table = waveform()
    keep = sum(time < train().pulses()[-1].peak for time in table["time"])
    code, _, error = run(capsys, listed, write(tmp_path, {name: values[:keep] for name, values in table.items()}))
    assert code == 2
    assert "does not cover" in error


def test_the_bench_writes_every_column_the_script_reads():
    for name in ("delay", "delay_wired"):
        deck = render_bench(name)
        written = re.search(r"^wrdata path\.txt (.*)$", deck, re.M)[1].split()
        assert sorted(written) == sorted(delay.COLUMNS)
        assert ("Cwire_dd" in deck) == (name == "delay_wired")


def recorded():
    """{name: value} of the figures that the recorded run printed."""
    text = (CASE / "figures.txt").read_text()
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_the_recorded_input_pole_agrees_with_rin_times_c():
    figures = recorded()
    measured = delay.measure_collector(read_list(CASE / "pulses.csv"), read_table(CASE / "path.txt"))
    poles = [entry.pole_ps for entry in measured]
    centroid = figures["input_pole_ps"]
    operating_point = figures["rin_vt_ohm"] * figures["cin_ff"] * 1e-3

    # the case's pulses against the whole run's figure, then the two estimates within 10 %, so that a factor of 2
    # either way fails
    assert poles == pytest.approx([centroid] * len(poles), abs=2.0)
    assert operating_point == pytest.approx(figures["input_pole_op_ps"], rel=1e-5)
    assert centroid / operating_point == pytest.approx(1, abs=0.10)
    assert not 2 * centroid / operating_point == pytest.approx(1, abs=0.10)
    assert not 0.5 * centroid / operating_point == pytest.approx(1, abs=0.10)
