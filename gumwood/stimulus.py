import csv
import math
import random
from dataclasses import dataclass
from pathlib import Path

REFERENCE = 2.5e-6
FWHM = 300e-12
SIGMA = FWHM / (2 * math.sqrt(2 * math.log(2)))
QUIET = 20e-9
SPACING = 2e-9
PULSES = 16
STEP = 10e-12
REACH = 5
FLOOR = 1e-9
TAIL_POINTS = 20
POINTS_PER_LINE = 5
HEADER = ["peak_s", "amplitude_a", "sigma_s", "fall_s", "crossing_s", "release_s"]
UNDERSHOOT_HEADER = HEADER + ["undershoot"]

# the undershoot lobe, in the pulse's sigma
LOBE_WIDTH = 2
LOBE_DELAY = 6

# 10 to 90 % of a Gaussian edge, in sigma
EDGE_10_90 = math.sqrt(2 * math.log(10)) - math.sqrt(2 * math.log(1 / 0.9))


class StimulusError(ValueError):
    pass


@dataclass(frozen=True)
class Pulse:
    """A Gaussian edge of sigma up to the peak, then the same Gaussian, or an exponential fall of time constant fall.
    An undershoot adds a negative Gaussian lobe of undershoot times the amplitude after the pulse."""
    peak: float
    amplitude: float
    sigma: float = SIGMA
    fall: float = 0.0
    undershoot: float = 0.0

    def __post_init__(self):
        if not 0 <= self.undershoot < 1:
            raise StimulusError(f"an undershoot of {self.undershoot:g} must be at least 0 and below 1")

    def _above(self, reference):
        if self.amplitude <= reference:
            raise StimulusError(f"a {self.amplitude * 1e6:g} uA pulse never rises above {reference * 1e6:g} uA")
        return math.log(self.amplitude / reference)

    def crossing(self, reference=REFERENCE):
        """The time the rising edge passes the reference current."""
        return self.peak - self.sigma * math.sqrt(2 * self._above(reference))

    def release(self, reference=REFERENCE):
        """The time the falling edge passes the reference current, without the undershoot."""
        if self.fall:
            return self.peak + self.fall * self._above(reference)
        return self.peak + self.sigma * math.sqrt(2 * self._above(reference))

    def lobe(self):
        """(centre, sigma) of the undershoot lobe."""
        return self.peak + LOBE_DELAY * self.sigma, LOBE_WIDTH * self.sigma

    def start(self):
        return self.peak - REACH * self.sigma

    def _main_end(self):
        if self.fall:
            return self.peak + self.fall * math.log(max(self.amplitude / FLOOR, 1.0))
        return self.peak + REACH * self.sigma

    def end(self):
        if self.undershoot:
            centre, sigma = self.lobe()
            return max(self._main_end(), centre + REACH * sigma)
        return self._main_end()

    def _main(self, time):
        if not self.start() <= time <= self._main_end():
            return 0.0
        if time > self.peak and self.fall:
            return self.amplitude * math.exp(-(time - self.peak) / self.fall)
        return self.amplitude * math.exp(-((time - self.peak) / self.sigma) ** 2 / 2)

    def current(self, time):
        """The pulse at time, zero before start() and after end()."""
        if not self.undershoot:
            return self._main(time)
        centre, sigma = self.lobe()
        if abs(time - centre) > REACH * sigma:
            return self._main(time)
        return self._main(time) - self.undershoot * self.amplitude * math.exp(-((time - centre) / sigma) ** 2 / 2)

    def times(self):
        """PWL times over the pulse: STEP on a Gaussian part, TAIL_POINTS a time constant on a tail."""
        before = math.floor(REACH * self.sigma / STEP)
        found = [self.peak + index * STEP for index in range(-before - 1, 1)]
        if self.fall:
            step = max(STEP, self.fall / TAIL_POINTS)
            count = math.ceil((self._main_end() - self.peak) / step)
            found += [self.peak + index * step for index in range(1, count + 2)]
        else:
            found += [self.peak + index * STEP for index in range(1, before + 2)]
        if self.undershoot:
            centre, sigma = self.lobe()
            first = math.floor((centre - REACH * sigma - self.peak) / STEP) - 1
            last = math.ceil((centre + REACH * sigma - self.peak) / STEP) + 1
            found += [self.peak + index * STEP for index in range(first, last + 1)]
        return found


def tailed(peak, amplitude, fall, rise=150e-12):
    """A detector pulse with a 10 to 90 % rise of rise and an exponential fall of time constant fall."""
    return Pulse(peak, amplitude, sigma=rise / EDGE_10_90, fall=fall)


def undershooting(peak, amplitude, undershoot=0.1):
    """A Gaussian pulse followed by a negative lobe of undershoot times its amplitude."""
    return Pulse(peak, amplitude, undershoot=undershoot)


class Stimulus:
    """What the benches and the counter share: the input current as a PWL source and the list of its pulses."""

    def pulses(self):
        raise NotImplementedError

    def stop(self):
        raise NotImplementedError

    def listed(self):
        """(pulse, crossing) for every pulse, as the stimulus list holds them."""
        return [(pulse, pulse.crossing(self.reference)) for pulse in self.pulses()]

    def current(self, time):
        return sum(pulse.current(time) for pulse in self.pulses())

    def check(self):
        """Each pulse must cross the reference after the one before has fallen back below it."""
        pulses = self.pulses()
        for index, (earlier, later) in enumerate(zip(pulses, pulses[1:]), 2):
            if later.crossing(self.reference) <= earlier.release(self.reference):
                raise StimulusError(f"{self.name}: pulse {index} crosses the reference before pulse {index - 1} "
                                    "falls back below it")
        return self

    def pwl(self, node="IN", name="Iin"):
        """A current source drawing the stimulus out of node, zero between pulses."""
        times = {0.0}
        for pulse in self.pulses():
            times.update(round(time, 14) for time in pulse.times())
        points = [(time, self.current(time)) for time in sorted(times) if time >= 0]

        words = [f"{time:.10g} {current:.6g}" for time, current in points]
        lines = [" ".join(words[start:start + POINTS_PER_LINE]) for start in range(0, len(words), POINTS_PER_LINE)]
        return f"{name} {node} 0 PWL(\n+ " + "\n+ ".join(lines) + ")\n"

    def write(self, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{self.name}.stimulus.csv"
        listed = self.listed()

        # the undershoot column only where a pulse has one, so the older lists stay as they were
        shaped = any(pulse.undershoot for pulse, _ in listed)
        with path.open("w", newline="") as file:
            writer = csv.writer(file)
            writer.writerow(UNDERSHOOT_HEADER if shaped else HEADER)
            for pulse, crossing in listed:
                row = [repr(pulse.peak), repr(pulse.amplitude), repr(pulse.sigma), repr(pulse.fall), repr(crossing),
                       repr(pulse.release(self.reference))]
                writer.writerow(row + [repr(pulse.undershoot)] if shaped else row)
        return path


@dataclass(frozen=True)
class Train(Stimulus):
    """Gaussian pulses at a fixed spacing after a quiet input, as the specification gives them."""
    name: str
    amplitudes: tuple
    quiet: float = QUIET
    spacing: float = SPACING
    reference: float = REFERENCE

    def pulses(self):
        return [Pulse(self.quiet + (index + 0.5) * self.spacing, amplitude)
                for index, amplitude in enumerate(self.amplitudes)]

    def stop(self):
        return self.pulses()[-1].peak + self.spacing


@dataclass(frozen=True)
class Sequence(Stimulus):
    """Pulses of any shape, amplitude and spacing, in time order."""
    name: str
    events: tuple
    reference: float = REFERENCE
    settle: float = SPACING

    def pulses(self):
        return list(self.events)

    def stop(self):
        return max(pulse.release(self.reference) for pulse in self.events) + self.settle


def read_list(path):
    """[(pulse, crossing)] from a stimulus list, in the order of the file."""
    path = Path(path)
    if not path.is_file():
        raise StimulusError(f"stimulus list {path} is missing")
    with path.open(newline="", errors="replace") as file:
        rows = [row for row in csv.reader(file) if row]
    header = [word.strip() for word in rows[0]] if rows else None
    if header not in (HEADER, UNDERSHOOT_HEADER):
        raise StimulusError(f"stimulus list {path} does not begin with the header {','.join(HEADER)}, "
                            "with or without undershoot after it")
    if len(rows) == 1:
        raise StimulusError(f"stimulus list {path} has no pulses")

    listed = []
    for line, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise StimulusError(f"stimulus list {path} line {line} has {len(row)} fields, not {len(header)}")
        try:
            values = [float(word) for word in row]
        except ValueError as error:
            raise StimulusError(f"stimulus list {path} line {line}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise StimulusError(f"stimulus list {path} line {line} has a value that is not a finite number")
        peak, amplitude, sigma, fall, crossing, release = values[:6]
        undershoot = values[6] if len(values) > 6 else 0.0
        if sigma <= 0 or fall < 0:
            raise StimulusError(f"stimulus list {path} line {line} has a pulse of no width")
        try:
            listed.append((Pulse(peak, amplitude, sigma, fall, undershoot), crossing))
        except StimulusError as error:
            raise StimulusError(f"stimulus list {path} line {line}: {error}") from error

    crossings = [crossing for _, crossing in listed]
    if any(later <= earlier for earlier, later in zip(crossings, crossings[1:])):
        raise StimulusError(f"stimulus list {path} has crossings out of order")
    return listed


# the specification's trains
pulse5u = Train("pulse5u", (5e-6,) * PULSES)
alt125 = Train("alt125", (125e-6, 5e-6) * (PULSES // 2))
alt1m25 = Train("alt1m25", (1.25e-3, 50e-6) * (PULSES // 2))
TRAINS = {train.name: train for train in (pulse5u, alt125, alt1m25)}


# the project's sequences
RECOVERY_FIRST = (5e-6, 10e-6, 20e-6, 30e-6, 50e-6, 80e-6, 125e-6, 250e-6, 500e-6, 1.25e-3)
RECOVERY_PERIOD = 8e-9
TAIL_FIRST = (125e-6, 1.25e-3)
TAIL_FALLS = (200e-12, 400e-12, 1e-9)
SEQUENCE_QUIET = 5e-9
LONE_AMPLITUDES = tuple(5e-6 * 250 ** (index / 9) for index in range(10))
LONE_PERIOD = 10e-9
LONE_FALL = 600e-12
LONE_UNDERSHOOT = 0.1


def recovery_sequence(name="recovery", firsts=RECOVERY_FIRST, second=5e-6, gap=SPACING, period=RECOVERY_PERIOD,
                      quiet=SEQUENCE_QUIET):
    """Each first amplitude followed gap later by a second pulse, a pair every period."""
    events = []
    for index, first in enumerate(firsts):
        peak = quiet + index * period
        events += [Pulse(peak, first), Pulse(peak + gap, second)]
    return Sequence(name, tuple(events)).check()


def tail_sequence(name="tail", firsts=TAIL_FIRST, second=5e-6, falls=TAIL_FALLS, gap=SPACING, quiet=SEQUENCE_QUIET,
                  alternating=(125e-6, 5e-6), alternating_fall=400e-12, pairs=PULSES // 2):
    """For each fall time, each first amplitude followed by a second pulse, each pulse's successor peaking gap after
    it falls back below the reference; then the alternating train with tails at the specification's spacing."""
    events = []
    peak = quiet
    for fall in falls:
        for first in firsts:
            for amplitude in (first, second):
                pulse = tailed(peak, amplitude, fall)
                events.append(pulse)
                peak = pulse.release() + gap
    for index in range(2 * pairs):
        events.append(tailed(peak + index * SPACING, alternating[index % 2], alternating_fall))
    return Sequence(name, tuple(events)).check()


def lone_sequence(name="lone", amplitudes=LONE_AMPLITUDES, period=LONE_PERIOD, fall=LONE_FALL,
                  undershoot=LONE_UNDERSHOOT, quiet=SEQUENCE_QUIET):
    """Each amplitude alone, a peak every period: Gaussian, then with an exponential fall, then undershooting."""
    events = []
    for shape in ({}, {"fall": fall}, {"undershoot": undershoot}):
        for amplitude in amplitudes:
            events.append(Pulse(quiet + len(events) * period, amplitude, **shape))

    # the last pulse is watched for a period too, as every other one is
    return Sequence(name, tuple(events), settle=period).check()


def random_train(seed, name=None, pulses=16, low=5e-6, high=1.25e-3, spacing=1.2e-9, mean_gap=0.8e-9):
    """Gaussian pulses of log-uniform amplitude, each peak spacing plus an exponential draw of mean mean_gap after the
    one before."""
    draw = random.Random(seed)
    events = []
    peak = SEQUENCE_QUIET
    for index in range(pulses):
        if index:
            # random() alone, whose sequence for a seed Python keeps from release to release
            peak += spacing - mean_gap * math.log(1.0 - draw.random())
        events.append(Pulse(peak, low * (high / low) ** draw.random()))
    return Sequence(name or f"random_{seed}", tuple(events)).check()


recovery = recovery_sequence()
tail = tail_sequence()
lone = lone_sequence()
SEQUENCES = {sequence.name: sequence for sequence in (recovery, tail, lone)}
RANDOM_SEEDS = (1, 2, 3, 4, 5)
RANDOM_TRAINS = {train.name: train for train in map(random_train, RANDOM_SEEDS)}

# the 5 uA train, long enough to show misses under the channel's own noise (gumwood.noise)
pulse5u_48 = Train("pulse5u_48", (5e-6,) * 48)
STIMULI = TRAINS | SEQUENCES | RANDOM_TRAINS | {pulse5u_48.name: pulse5u_48}
