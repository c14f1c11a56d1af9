import argparse
import bisect
import sys
from dataclasses import dataclass
from pathlib import Path

from .counting import CountingError, rising, supply
from .stimulus import StimulusError, read_list
from .wrdata import WaveformError, read_table

INPUT = "input"
COLLECTOR = "collector"
HALF = 0.5


@dataclass(frozen=True)
class Stage:
    """The stage's event is the first rise of rising - falling through zero, or of rising alone through half the
    supply where falling is None."""
    figure: str
    label: str
    rising: str
    falling: str | None = None


# in the counting sense: DD falls below DR, then each positive output rises through its negative one
STAGES = (
    Stage("delay_d_ps", "D", "v(xdut.dr)", "v(xdut.dd)"),
    Stage("delay_decision_ps", "decision", "v(xdut.op)", "v(xdut.om)"),
    Stage("delay_buffer1_ps", "buffer 1", "v(xdut.b1p)", "v(xdut.b1m)"),
    Stage("delay_buffer2_ps", "buffer 2", "v(xdut.b2p)", "v(xdut.b2m)"),
    Stage("delay_output_ps", "output stage", "v(xdut.b3)"),
    Stage("delay_out_ps", "OUT", "v(out)"),
)
COLUMNS = (INPUT, COLLECTOR) + tuple(dict.fromkeys(name for stage in STAGES
                                                   for name in (stage.rising, stage.falling) if name))


class DelayError(ValueError):
    pass


@dataclass
class Measured:
    """Times in s of one pulse's events, the collector's peak above rest in A, and the two centroids in s; stages
    holds (Stage, time) in the order of the path."""
    index: int
    input_peak: float
    collector_peak: float
    collector_amplitude: float
    stages: list
    input_centroid: float
    collector_centroid: float

    @property
    def delays_ps(self):
        """{figure: delay in ps} from each event to the next, the total last."""
        found = {"delay_collector_ps": (self.collector_peak - self.input_peak) * 1e12}
        before = self.collector_peak
        for stage, time in self.stages:
            found[stage.figure] = (time - before) * 1e12
            before = time
        found["delay_total_ps"] = (before - self.input_peak) * 1e12
        return found

    @property
    def pole_ps(self):
        return (self.collector_centroid - self.input_centroid) * 1e12


# window arithmetic

def span(times, start, end):
    """Indices of the samples at or after start and before end."""
    return bisect.bisect_left(times, start), bisect.bisect_left(times, end)


def peak(times, values, start, end):
    """(time, value) of the largest sample in the window; the first one on a tie."""
    first, last = span(times, start, end)
    if first >= last:
        raise DelayError(f"no sample between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    index = max(range(first, last), key=lambda index: values[index])
    return times[index], values[index]


def centroid(times, values, rest, start, end):
    """First moment in time of values above rest over the window, by the trapezoid rule."""
    first, last = span(times, start, end)
    area = moment = 0.0
    for index in range(first + 1, last):
        step = times[index] - times[index - 1]
        before, after = values[index - 1] - rest, values[index] - rest
        area += step * (before + after) / 2
        moment += step * (times[index - 1] * before + times[index] * after) / 2
    if not area > 0:
        raise DelayError(f"nothing above rest between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    return moment / area


def rest(times, values, until):
    """Mean of the samples over the second half of the quiet input before until."""
    first, last = span(times, until / 2, until)
    if until <= 0 or first >= last:
        raise DelayError(f"no quiet input before {until * 1e9:.3f} ns to take the rest value from")
    return sum(values[first:last]) / (last - first)


def crossing(times, values, level, start, end):
    """The first rise through level in the window."""
    first, last = span(times, start, end)
    found = rising(times[max(first - 1, 0):last], values[max(first - 1, 0):last], level)
    found = [time for time in found if time >= start]
    return found[0] if found else None


# the whole train

def columns(table, names=COLUMNS):
    """The scale, once every named column is there."""
    missing = [name for name in names if name not in table]
    if missing:
        raise DelayError(f"the waveform has no column {', '.join(missing)}")
    return list(table.values())[0]


def windows(pulses, times):
    """(start, end) of each pulse of the stimulus list [(pulse, crossing)]: its own start to the next pulse's start,
    the last one to the end of the waveform."""
    if not pulses:
        raise DelayError("the stimulus list has no pulses")
    starts = [pulse.start() for pulse, _ in pulses]
    if times[0] > starts[0] or times[-1] <= pulses[-1][0].peak:
        raise DelayError(f"the waveform from {times[0] * 1e9:.3f} to {times[-1] * 1e9:.3f} ns does not cover the "
                         "pulses")
    return list(zip(starts, starts[1:] + [times[-1]]))


def measure_collector(pulses, table):
    """[Measured] with the input and collector figures of every pulse, and no stage yet."""
    times = columns(table, (INPUT, COLLECTOR))
    spans = windows(pulses, times)
    input_current, collector = table[INPUT], table[COLLECTOR]
    collector_rest = rest(times, collector, spans[0][0])

    found = []
    for index, (start, end) in enumerate(spans, 1):
        input_peak, input_top = peak(times, input_current, start, end)
        if not input_top > 0:
            raise DelayError(f"pulse {index}: no input current in its window")
        collector_peak, collector_top = peak(times, collector, start, end)
        if not collector_top > collector_rest:
            raise DelayError(f"pulse {index}: the collector current never rises above its rest value")
        found.append(Measured(index, input_peak, collector_peak, collector_top - collector_rest, [],
                              centroid(times, input_current, 0.0, start, end),
                              centroid(times, collector, collector_rest, start, end)))
    return found


def closest(times, values, level, start, end):
    """(time, distance) of the sample that comes closest to level from below in the window."""
    first, last = span(times, start, end)
    index = max(range(first, last), key=lambda index: values[index])
    return times[index], level - values[index]


def measure(pulses, table, vdd, stages=STAGES):
    """[Measured] for every pulse, each stage's event searched in the pulse's window."""
    times = columns(table)
    found = measure_collector(pulses, table)
    for stage in stages:
        if stage.falling:
            values, level = [high - low for high, low in zip(table[stage.rising], table[stage.falling])], 0.0
        else:
            values, level = table[stage.rising], HALF * vdd
        for entry, (start, end) in zip(found, windows(pulses, times)):
            first, _ = span(times, start, end)
            if values[first] >= level:
                raise DelayError(f"pulse {entry.index}: {stage.label} is already on the counting side at "
                                 f"{times[first] * 1e9:.3f} ns, the start of the pulse's window")
            time = crossing(times, values, level, start, end)
            if time is None:
                near, distance = closest(times, values, level, start, end)
                raise DelayError(f"pulse {entry.index}: {stage.label} never crosses in the counting sense between "
                                 f"{start * 1e9:.3f} and {end * 1e9:.3f} ns; it comes within "
                                 f"{distance * 1e3:.3f} mV at {near * 1e9:.3f} ns")
            entry.stages.append((stage, time))
    return found


def slowest(measured):
    """The pulse with the largest total delay; the first one on a tie."""
    return max(measured, key=lambda entry: entry.delays_ps["delay_total_ps"])


def weakest(measured):
    """The pulse with the least collector peak above rest; the first one on a tie."""
    return min(measured, key=lambda entry: entry.collector_amplitude)


def listing(measured):
    lines = []
    for entry in measured:
        delays = entry.delays_ps
        steps = ", ".join(f"{stage.label} {delays[stage.figure]:+.0f}" for stage, _ in entry.stages)
        lines.append(f"pulse {entry.index}: peak {entry.input_peak * 1e9:.3f} ns, collector "
                     f"{delays['delay_collector_ps']:+.0f} ({entry.collector_amplitude * 1e6:.3f} uA), {steps}, "
                     f"total {delays['delay_total_ps']:.0f} ps, pole {entry.pole_ps:.0f} ps")
    return lines


def figures(measured):
    worst = slowest(measured)
    found = dict(worst.delays_ps)
    found["input_pole_ps"] = worst.pole_ps
    found["collector_peak_ua"] = weakest(measured).collector_amplitude * 1e6
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gumwood.delay",
                                     description="Delay of each stage of the decision path, pulse by pulse.")
    parser.add_argument("stimulus", type=Path, help="the train's stimulus list, <train>.stimulus.csv")
    parser.add_argument("waveform", type=Path, help="wrdata file of the delay bench")
    parser.add_argument("--vdd", type=float, default=None, help="supply in V; SIGNOFF_VDD when not given")
    parser.add_argument("--leave-out-d", action="store_true",
                        help="no D crossing; the decision stage's delay then runs from the collector peak")
    args = parser.parse_args(argv)

    try:
        vdd = supply(args.vdd)
        stages = STAGES[1:] if args.leave_out_d else STAGES
        measured = measure(read_list(args.stimulus), read_table(args.waveform), vdd, stages)
    except (CountingError, StimulusError, WaveformError, DelayError) as error:
        print(f"delay: {error}", file=sys.stderr)
        return 2

    for line in listing(measured):
        print(line)
    worst = slowest(measured)
    if args.leave_out_d:
        print("D left out: the decision stage's delay runs from the collector peak")
    print(f"slowest pulse {worst.index}, weakest collector peak pulse {weakest(measured).index}")
    for name, value in figures(measured).items():
        print(f"{name} = {value:.3f}" if name == "collector_peak_ua" else f"{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
