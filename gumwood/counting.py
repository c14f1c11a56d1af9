import argparse
import bisect
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from .stimulus import StimulusError, read_list
from .wrdata import finite as _number

MIDDLE = 0.5
HIGH = 0.8
LOW = 0.2
MINIMUM_WIDTH = 100e-12


class CountingError(ValueError):
    pass


# edges

def _edges(times, values, level, upward):
    if len(times) != len(values):
        raise CountingError(f"waveform has {len(times)} times and {len(values)} values")
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if upward else (before >= level > after):
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def rising(times, values, level):
    """Every time the waveform goes from below level to at or above it, interpolated between samples."""
    return _edges(times, values, level, upward=True)


def falling(times, values, level):
    """Every time the waveform goes from at or above level to below it, interpolated between samples."""
    return _edges(times, values, level, upward=False)


# counts against the stimulus list

@dataclass
class Counted:
    """owned holds the count each pulse took, None where it took none."""
    missed: int
    extra: int
    quiet: int
    delay_ps: float | None
    owned: list


def match(pulses, counts):
    """Counts against [(pulse, crossing)] in crossing order: pulse k owns counts from its crossing to pulse k+1's."""
    crossings = [crossing for _, crossing in pulses]
    owned = [None] * len(pulses)
    quiet = extra = 0
    for count in sorted(counts):
        index = bisect.bisect_right(crossings, count) - 1
        if index < 0:
            quiet += 1
        elif owned[index] is None:
            owned[index] = count
        else:
            extra += 1

    delays = [(count - pulse.peak) * 1e12 for (pulse, _), count in zip(pulses, owned) if count is not None]
    return Counted(missed=owned.count(None), extra=extra, quiet=quiet, delay_ps=max(delays) if delays else None,
                   owned=owned)


def weak(times, values, vdd, width=MINIMUM_WIDTH):
    """Counts whose OUT pulse does not hold 80 % of vdd for width, or does not fall below 20 % before the next count."""
    counts = rising(times, values, MIDDLE * vdd)
    falls = falling(times, values, MIDDLE * vdd)
    lows = falling(times, values, LOW * vdd)

    # spans at or above the high level, open at either end of the waveform
    starts = rising(times, values, HIGH * vdd)
    ends = falling(times, values, HIGH * vdd)
    if values[0] >= HIGH * vdd:
        starts.insert(0, times[0])
    if len(ends) < len(starts):
        ends.append(times[-1])
    spans = list(zip(starts, ends))

    found = []
    for index, count in enumerate(counts):
        fall = next((time for time in falls if time > count), times[-1])
        following = counts[index + 1] if index + 1 < len(counts) else times[-1]
        held = any(min(end, fall) - max(start, count) >= width for start, end in spans)
        released = any(count < time <= following for time in lows)
        if not held or not released:
            found.append(count)
    return found


def figures(pulses, times, values, vdd, width=MINIMUM_WIDTH):
    """The printed figures by name; delay_ps is left out when no pulse took a count."""
    counts = rising(times, values, MIDDLE * vdd)
    counted = match(pulses, counts)
    found = {"missed": counted.missed, "extra": counted.extra, "errors": counted.missed + counted.extra,
             "quiet_counts": counted.quiet}
    if counted.delay_ps is not None:
        found["delay_ps"] = counted.delay_ps
    found["weak_counts"] = len(weak(times, values, vdd, width))
    found["counts"] = len(counts)
    return found


def listing(pulses, counts):
    """A line for each pulse with its count against its peak, and one for each count that no pulse took."""
    counted = match(pulses, counts)
    lines = []
    for index, ((pulse, _), count) in enumerate(zip(pulses, counted.owned), 1):
        where = "no count" if count is None else f"count {count * 1e9:.3f} ns, {(count - pulse.peak) * 1e12:+.0f} ps"
        lines.append(f"pulse {index} of {len(pulses)}, {pulse.amplitude * 1e6:g} uA: peak {pulse.peak * 1e9:.3f} ns, {where}")
    taken = {count for count in counted.owned if count is not None}
    lines += [f"count {count * 1e9:.3f} ns taken by no pulse" for count in counts if count not in taken]
    return lines


# files

def read_waveform(path):
    """(times, values) from an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise CountingError(f"waveform {path} is missing")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1)
             if line.strip()]
    if not lines:
        raise CountingError(f"waveform {path} is empty")
    if _number(lines[0][1][0]) is not None:
        raise CountingError(f"waveform {path} has no header line; the bench needs set wr_vecnames")
    if len(lines) == 1:
        raise CountingError(f"waveform {path} has no data rows")

    times, values = [], []
    for number, words in lines[1:]:
        row = [_number(word) for word in words]
        if len(row) != 2 or None in row:
            raise CountingError(f"waveform {path} line {number} is not two numbers: {' '.join(words)[:80]}")
        if times and row[0] <= times[-1]:
            raise CountingError(f"waveform {path} line {number}: time {row[0]:g} does not follow {times[-1]:g}")
        times.append(row[0])
        values.append(row[1])
    if len(times) < 2:
        raise CountingError(f"waveform {path} has a single sample")
    return times, values


def supply(given):
    if given is None:
        given = os.environ.get("SIGNOFF_VDD")
        if given is None:
            raise CountingError("no supply: give --vdd or set SIGNOFF_VDD")
        try:
            given = float(given)
        except ValueError as error:
            raise CountingError(f"SIGNOFF_VDD={os.environ['SIGNOFF_VDD']!r} is not a number") from error
    if not given > 0:
        raise CountingError(f"supply {given:g} V is not above zero")
    return given


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gumwood.counting",
                                     description="Counts on OUT against a train's stimulus list.")
    parser.add_argument("stimulus", type=Path, help="the train's stimulus list, <train>.stimulus.csv")
    parser.add_argument("waveform", type=Path, help="wrdata file of OUT")
    parser.add_argument("--vdd", type=float, default=None, help="supply in V; SIGNOFF_VDD when not given")
    args = parser.parse_args(argv)

    try:
        vdd = supply(args.vdd)
        pulses = read_list(args.stimulus)
        times, values = read_waveform(args.waveform)
    except (CountingError, StimulusError) as error:
        print(f"counting: {error}", file=sys.stderr)
        return 2

    for line in listing(pulses, rising(times, values, MIDDLE * vdd)):
        print(line)
    for name, value in figures(pulses, times, values, vdd).items():
        print(f"{name} = {value:.1f}" if name == "delay_ps" else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
